bandwidth: 10 MHz then 100 kHz tones of 600 and 300 mV peak, each read at least 7 tau of ss_cold after its step, 160 us simulated
.include $ROOT/benches/harness.inc

Ven en 0 pwl(0 0 1u 0 1.0002u {vdd})
Vtest test 0 0
Vamp_hf amp_hf 0 pwl(0 0 20u 0 20.01u 0.6 50u 0.6 50.01u 0.3 80u 0.3 80.01u 0)
Vamp_lf amp_lf 0 pwl(0 0 80u 0 80.01u 0.6 120u 0.6 120.01u 0.3)
Vdc_bus dc_bus 0 0
Bcm_pin cm_pin 0 V = v(vdd)/2
Bcm_bus cm_bus 0 V = v(vdd)/2

.control
save out outref
* trap at reltol 1e-5: the 10 MHz level moves with the integrator's error, and gear at 1e-4 read it
* 0.21 dB low at ss_hot (doc/accuracy.rst)
option reltol=1e-5 method=trap
tran 1n 160u 0 10n
let vo = v(out) - v(outref)

* tau is 3.84 us at ss_cold (blk_averager), so every window opens at least 28 us after its step
meas tran hf600 avg vo from=48u to=50u
meas tran hf300 avg vo from=78u to=80u
meas tran lf600 avg vo from=110u to=120u
meas tran lf300 avg vo from=150u to=160u
let ratio_db = 20*log10(hf600/lf600)
print ratio_db
let ratio_db = 20*log10(hf300/lf300)
print ratio_db
.endc
.end
