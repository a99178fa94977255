typ: whole detector at typical with a 600 mV peak 10 MHz tone present from power-up, 45 us simulated
.include $ROOT/benches/harness.inc

Ven en 0 pwl(0 0 1u 0 1.0002u {vdd})
Vtest test 0 0
Vamp_hf amp_hf 0 0.6
Vamp_lf amp_lf 0 0
Vdc_bus dc_bus 0 0
Bcm_pin cm_pin 0 V = v(vdd)/2
Bcm_bus cm_bus 0 V = v(vdd)/2

.control
save out outref ready en vdd#branch
* trap at reltol 3e-5: the 10 MHz level moves with the integrator's error, and gear at 1e-4 read it
* 4.4 mV low at full scale at tt (doc/accuracy.rst)
option reltol=3e-5 method=trap
tran 1n 45u 0 10n
let vo = v(out) - v(outref)
meas tran ten when v(en)=0.9 rise=1
meas tran tready when v(ready)=0.9 rise=1
meas tran oout avg vo from=40u to=45u
meas tran idd avg i(vdd) from=40u to=45u
let ready_us = 1e6*(tready - ten)
let out_mv = 1000*oout
let idd_ua = -1e6*idd
print ready_us out_mv idd_ua
.endc
.end
