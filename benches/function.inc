* The 150 mV level comes first, from zero input, so that it never reads the tail of the 600 mV level.
.include $ROOT/benches/harness.inc

Ven en 0 pwl(0 0 1u 0 1.0002u {vdd})
Vtest test 0 0
Vamp_hf amp_hf 0 pwl(0 0 20u 0 20.01u 0.15 50u 0.15 50.01u 0.6)
Vamp_lf amp_lf 0 0
Vdc_bus dc_bus 0 0
Bcm_pin cm_pin 0 V = v(vdd)/2
Vcm_bus cm_bus 0 0

.control
save out outref vdd#branch ready
* trap at reltol 3e-5: the 10 MHz level moves with the integrator's error, and gear at 1e-4 read it
* 4.4 mV low at full scale at tt (doc/accuracy.rst)
option reltol=3e-5 method=trap
tran 1n 80u 0 10n
let vo = v(out) - v(outref)
meas tran o150 avg vo from=45u to=50u
meas tran o600 avg vo from=75u to=80u
meas tran idd avg i(vdd) from=75u to=80u
let fs_mv = 1000*o600
let exponent = log10(o600/o150)/log10(4)
let idd_ua = -1e6*idd
print fs_mv exponent idd_ua
.endc
