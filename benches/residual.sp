residual: whole detector, zero input after READY, then a 600 mV peak 10 MHz tone for full scale, 60 us simulated
.include $ROOT/benches/harness.inc

Ven en 0 pwl(0 0 1u 0 1.0002u {vdd})
Vtest test 0 0
Vamp_hf amp_hf 0 pwl(0 0 45u 0 45.01u 0.6)
Vamp_lf amp_lf 0 0
Vdc_bus dc_bus 0 0
Bcm_pin cm_pin 0 V = v(vdd)/2
Bcm_bus cm_bus 0 V = v(vdd)/2

.control
save out outref ready
tran 1n 60u 0 10n
let vo = v(out) - v(outref)
meas tran ozero avg vo from=40u to=45u
* full scale 13 us (3.3 tau at ss_cold) after its step: at most 4% low, which only raises zero_pct
meas tran ofs avg vo from=58u to=60u
let zero_pct = 100*ozero/ofs
print zero_pct
.endc
.end
