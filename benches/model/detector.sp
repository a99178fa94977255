model agreement run: whole detector, zero input after READY, then a 300 mV peak 10 MHz tone, 50 us simulated
.include $ROOT/benches/harness.inc

Ven en 0 pwl(0 0 1u 0 1.0002u {vdd})
Vtest test 0 0
Vamp_hf amp_hf 0 pwl(0 0 21u 0 21.01u 0.3)
Vamp_lf amp_lf 0 0
Vdc_bus dc_bus 0 0
Bcm_pin cm_pin 0 V = v(vdd)/2
Bcm_bus cm_bus 0 V = v(vdd)/2

.control
set num_threads=1
save out outref ready
* trap at reltol 1e-5: the 10 MHz level moves with the integrator's error, and gear at 1e-4 read it
* high enough to move agree_db by 0.2 dB at ss_hot (doc/accuracy.rst)
option reltol=1e-5 method=trap
tran 1n 50u 0 10n
let vo = v(out) - v(outref)
* READY at 19.32 us
meas tran ozero_v avg vo from=19.5u to=20.9u
* 24 us after the tone's step, 5.7 tau at ss_hot
meas tran otone_v avg vo from=45u to=50u
print ozero_v otone_v
.endc
.end
