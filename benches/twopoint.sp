twopoint: test mode +300 mV DC, zero for 30 us, -300 mV DC, each read at atout - atref 20 us after its step from zero, then normal mode with a 10 MHz 300 mV peak tone read at out - outref, idle pins at 0 V in test mode, 125 us simulated
.include $ROOT/benches/harness.inc

Ven en 0 pwl(0 0 1u 0 1.0002u {vdd})
Vtest test 0 pwl(0 {vdd} 90u {vdd} 90.0002u 0)
Vamp_hf amp_hf 0 pwl(0 0 90u 0 90.01u 0.3)
Vamp_lf amp_lf 0 0
Vdc_bus dc_bus 0 pwl(0 0 20u 0 20.2u 0.3 40u 0.3 40.2u 0 70u 0 70.2u -0.3 90u -0.3 90.2u 0)
Bcm_pin cm_pin 0 V = v(vdd)/2*pwl(time, 0, 0, 90u, 0, 90.2u, 1, 1, 1)
Bcm_bus cm_bus 0 V = v(vdd)/2

.control
save out outref atout atref ready en
* trap at reltol 3e-5: the 10 MHz level moves with the integrator's error, and gear at 1e-4 read it
* 0.21 dB low at ss_hot (doc/accuracy.rst)
option reltol=3e-5 method=trap
tran 1n 125u 0 10n
let vtester = v(atout) - v(atref)
let vo = v(out) - v(outref)
meas tran o_plus_v avg vtester from=39.8u to=40u
meas tran o_minus_v avg vtester from=89.8u to=90u
meas tran o_tone_v avg vo from=120u to=125u
meas tran ten when v(en)=0.7 rise=1
meas tran tready when v(ready)=0.7 rise=1
let ready_us = 1e6*(tready - ten)
print ready_us
let dc_mv = 300
let tone_mv = 300
print dc_mv tone_mv
.endc
.end
