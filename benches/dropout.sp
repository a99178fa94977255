dropout: a 50 ns low pulse on en after READY with zero input, whether READY fell, and READY time from en's return, 45 us simulated
.include $ROOT/benches/harness.inc

Ven en 0 pwl(0 0 1u 0 1.0002u {vdd} 22u {vdd} 22.0002u 0 22.05u 0 22.0502u {vdd})
Vtest test 0 0
Vamp_hf amp_hf 0 0
Vamp_lf amp_lf 0 0
Vdc_bus dc_bus 0 0
Bcm_pin cm_pin 0 V = v(vdd)/2
Bcm_bus cm_bus 0 V = v(vdd)/2

.control
save ready en
tran 1n 45u 0 10n
meas tran ready_low min v(ready) from=22u to=22.5u
let ready_fell = ready_low lt 0.9
meas tran treturn when v(en)=0.9 rise=2
meas tran tready when v(ready)=0.9 rise=2
let return_us = 1e6*(tready - treturn)
print ready_fell return_us
.endc
.end
