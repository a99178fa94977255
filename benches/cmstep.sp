cmstep: zero input stored at one common mode, then the pins step by +100 mV, then a 600 mV peak 10 MHz tone, 90 us simulated
.include $ROOT/benches/harness.inc

Ven en 0 pwl(0 0 1u 0 1.0002u {vdd})
Vtest test 0 0
Vamp_hf amp_hf 0 pwl(0 0 65u 0 65.01u 0.6)
Vamp_lf amp_lf 0 0
Vdc_bus dc_bus 0 0
Bcm_pin cm_pin 0 V = v(vdd)/2 + pwl(time, 0, -0.05, 40u, -0.05, 40.2u, 0.05, 1, 0.05)
Bcm_bus cm_bus 0 V = v(vdd)/2

.control
save out outref
tran 1n 90u 0 10n
let vo = v(out) - v(outref)
meas tran obefore avg vo from=39u to=40u
meas tran oafter avg vo from=64u to=65u
meas tran ofs avg vo from=85u to=90u
let zero_before_pct = 100*obefore/ofs
let zero_after_pct = 100*oafter/ofs
let shift_pct = zero_after_pct - zero_before_pct
print zero_before_pct zero_after_pct shift_pct
.endc
.end
