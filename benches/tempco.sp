tempco: whole detector, 300 mV peak 10 MHz tone, gain read 5 tau after READY, 45 us simulated at each of 0 and 85 C
.include $ROOT/benches/harness.inc

Ven en 0 pwl(0 0 1u 0 1.0002u {vdd})
Vtest test 0 0
Vamp_hf amp_hf 0 pwl(0 0 20u 0 20.01u 0.3)
Vamp_lf amp_lf 0 0
Vdc_bus dc_bus 0 0
Bcm_pin cm_pin 0 V = v(vdd)/2
Bcm_bus cm_bus 0 V = v(vdd)/2

.control
save out outref
* trap at reltol 1e-5: the 10 MHz level moves with the integrator's error, and gear at 1e-4 read the
* gain change 1.4 points smaller at tt (doc/accuracy.rst)
option reltol=1e-5 method=trap
tran 1n 45u 0 10n
let vo = v(out) - v(outref)
meas tran o300 avg vo from=40u to=45u
* V per V^2 of mean square input
let gain = o300/(0.3*0.3/2)
print gain
.endc
.end
