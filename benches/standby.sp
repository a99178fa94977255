standby: a run to READY, then en low with the host's ibias removed, current into the vdd pin, 40 us simulated
.include $ROOT/benches/harness.inc

Ven en 0 pwl(0 0 1u 0 1.0002u {vdd} 22u {vdd} 22.0002u 0)
Vtest test 0 0
Vamp_hf amp_hf 0 0
Vamp_lf amp_lf 0 0
Vdc_bus dc_bus 0 0
Bcm_pin cm_pin 0 V = v(vdd)/2
Bcm_bus cm_bus 0 V = v(vdd)/2

.control
save vdd#branch ready
tran 1n 40u 0 10n
meas tran idd avg i(vdd) from=35u to=40u
let idd_ua = -1e6*idd
print idd_ua
.endc
.end
