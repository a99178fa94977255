offset: test mode from enable, DC points 0, +300 and -300 mV each read 5 tau after its step, 60 us simulated
.include $ROOT/benches/harness.inc

Ven en 0 pwl(0 0 1u 0 1.0002u {vdd})
Vtest test 0 {vdd}
Vamp_hf amp_hf 0 0
Vamp_lf amp_lf 0 0
Vdc_bus dc_bus 0 pwl(0 0 26u 0 26.2u 0.3 43u 0.3 43.2u -0.3)
Bcm_pin cm_pin 0 V = v(vdd)/2
Bcm_bus cm_bus 0 V = v(vdd)/2

.control
save out outref
tran 20n 60u 0 50n
let vo = v(out) - v(outref)
meas tran ozero avg vo from=25u to=26u
meas tran oplus avg vo from=42u to=43u
meas tran ominus avg vo from=59u to=60u
* G in V per V^2 from the two DC points, less the zero
let gain = ((oplus - ozero) + (ominus - ozero))/2/0.09
let eq_mv = 1000*ozero/sqrt(abs(ozero)*gain)
print gain eq_mv
.endc
.end
