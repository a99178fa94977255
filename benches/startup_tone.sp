startup_tone: vdd ramp, a full-scale 10 MHz tone present from before enable, READY time, output at READY against 40 us later, 70 us simulated
.include $ROOT/benches/harness.inc

.param tramp=5u
Ven en 0 pwl(0 0 7u 0 7.0002u {vdd})
Vtest test 0 0
Vamp_hf amp_hf 0 0.6
Vamp_lf amp_lf 0 0
Vdc_bus dc_bus 0 0
Bcm_pin cm_pin 0 V = v(vdd)/2
Bcm_bus cm_bus 0 V = v(vdd)/2

.control
save out outref ready en
* The floating gates keep the Newton error of every step under a full-scale 10 MHz tone, and it
* grows with reltol, not with the step: trap at 3e-5 read -0.53% at ff_hot and 1e-5 -0.06%.
* xtrtol 21 keeps the time steps of reltol 3e-5, so the run costs no more (doc/accuracy.rst).
set xtrtol=21
option reltol=1e-5 method=trap
tran 1n 70u 0 10n
let vo = v(out) - v(outref)
meas tran ten when v(en)=0.9 rise=1
meas tran tready when v(ready)=0.9 rise=1
let ready_us = 1e6*(tready - ten)
let t1 = tready + 1u
let t2 = tready + 40u
let t3 = tready + 41u
meas tran oready avg vo from=$&tready to=$&t1
meas tran olater avg vo from=$&t2 to=$&t3
let settle_pct = 100*(oready - olater)/olater
print ready_us settle_pct
.endc
.end
