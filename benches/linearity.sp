linearity: 1 MHz tones of 60 to 600 mV peak, each read 5 tau after its step, output cascode V_SD at 600 mV, 160 us simulated
.include $ROOT/benches/harness.inc

.param fhf=1e6
Ven en 0 pwl(0 0 1u 0 1.0002u {vdd})
Vtest test 0 0
Vamp_hf amp_hf 0 pwl(0 0 20u 0 20.01u 0.06 40u 0.06 40.01u 0.1 60u 0.1 60.01u 0.15 80u 0.15 80.01u 0.225
+ 100u 0.225 100.01u 0.3 120u 0.3 120.01u 0.45 140u 0.45 140.01u 0.6)
Vamp_lf amp_lf 0 0
Vdc_bus dc_bus 0 0
Bcm_pin cm_pin 0 V = v(vdd)/2
Bcm_bus cm_bus 0 V = v(vdd)/2

.control
save out outref xdut.iout xdut.xmirror.out_mid
tran 5n 160u 0 10n
let vo = v(out) - v(outref)
meas tran out_v avg vo from=39u to=40u
let amp_mv = 60
print amp_mv
meas tran out_v avg vo from=59u to=60u
let amp_mv = 100
print amp_mv
meas tran out_v avg vo from=79u to=80u
let amp_mv = 150
print amp_mv
meas tran out_v avg vo from=99u to=100u
let amp_mv = 225
print amp_mv
meas tran out_v avg vo from=119u to=120u
let amp_mv = 300
print amp_mv
meas tran out_v avg vo from=139u to=140u
let amp_mv = 450
print amp_mv
meas tran out_v avg vo from=159u to=160u
let amp_mv = 600
print amp_mv

* output cascode's V_SD, least over the last 600 mV period
* The extracted mirror has no device names, so V_DSAT is not subtracted here.
let cascode_vsd = v(xdut.xmirror.out_mid) - v(xdut.iout)
meas tran cascode_vsd_min min cascode_vsd from=159u to=160u
let cascode_vsd_mv = 1000*cascode_vsd_min
print cascode_vsd_mv
.endc
.end
