restart: test mode with +300 mV on the test bus and a full-scale 10 MHz tone on the pins, then a change to normal mode, READY time from the change, output at READY against 40 us later, 85 us simulated
.include $ROOT/benches/harness.inc

Ven en 0 pwl(0 0 1u 0 1.0002u {vdd})
Vtest test 0 pwl(0 {vdd} 25u {vdd} 25.0002u 0)
Vamp_hf amp_hf 0 0.6
Vamp_lf amp_lf 0 0
Vdc_bus dc_bus 0 0.3
Bcm_pin cm_pin 0 V = v(vdd)/2
Bcm_bus cm_bus 0 V = v(vdd)/2

.control
save out outref ready test
* The floating gates keep the Newton error of every step under a full-scale 10 MHz tone, and it
* grows with reltol, not with the step: trap at 3e-5 read -0.35% at ff_hot and 1e-5 -0.07%.
* xtrtol 21 keeps the time steps of reltol 3e-5, so the run costs no more (doc/accuracy.rst).
set xtrtol=21
option reltol=1e-5 method=trap
tran 1n 85u 0 10n
let vo = v(out) - v(outref)
meas tran tchange when v(test)=0.9 fall=1
meas tran tready when v(ready)=0.9 rise=2
let restart_us = 1e6*(tready - tchange)
let t1 = tready + 1u
let t2 = tready + 40u
let t3 = tready + 41u
meas tran oready avg vo from=$&tready to=$&t1
meas tran olater avg vo from=$&t2 to=$&t3
let settle_pct = 100*(oready - olater)/olater
print restart_us settle_pct
.endc
.end
