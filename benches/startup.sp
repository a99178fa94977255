startup: vdd ramp, enable with zero input, READY time, settling over 30 us after READY, gates against their returns at reset release, then a 600 mV peak 10 MHz tone for full scale, 75 us simulated
.include $ROOT/benches/harness.inc

.param tramp=5u
Ven en 0 pwl(0 0 7u 0 7.0002u {vdd})
Vtest test 0 0
Vamp_hf amp_hf 0 pwl(0 0 57u 0 57.01u 0.6)
Vamp_lf amp_lf 0 0
Vdc_bus dc_bus 0 0
Bcm_pin cm_pin 0 V = v(vdd)/2
Bcm_bus cm_bus 0 V = v(vdd)/2

.control
save out outref ready en xdut.rst xdut.vb xdut.vba xdut.xcore.fg1 xdut.xcore.fg2 xdut.xcore.fgr xdut.xcore.fga xdut.xcore.fgb xdut.xcore.fgs
tran 1n 75u 0 10n
let vo = v(out) - v(outref)
meas tran ten when v(en)=0.9 rise=1
meas tran tready when v(ready)=0.9 rise=1
let ready_us = 1e6*(tready - ten)
print ready_us

* gates against their returns just before and 300 ns after rst falls
meas tran trelease when v(xdut.rst)=0.9 fall=last
let tbefore = trelease - 10n
let tafter = trelease + 300n
let d1 = v(xdut.xcore.fg1) - v(xdut.vb)
let d2 = v(xdut.xcore.fg2) - v(xdut.vb)
let dr = v(xdut.xcore.fgr) - v(xdut.vb)
let da = v(xdut.xcore.fga) - v(xdut.vba)
let db = v(xdut.xcore.fgb) - v(xdut.vba)
let ds = v(xdut.xcore.fgs) - v(xdut.vba)
meas tran fg1_mv find d1 at=$&tbefore
meas tran fg2_mv find d2 at=$&tbefore
meas tran fgr_mv find dr at=$&tbefore
meas tran fga_mv find da at=$&tbefore
meas tran fgb_mv find db at=$&tbefore
meas tran fgs_mv find ds at=$&tbefore
let gates = vector(6)
let gates[0] = fg1_mv
let gates[1] = fg2_mv
let gates[2] = fgr_mv
let gates[3] = fga_mv
let gates[4] = fgb_mv
let gates[5] = fgs_mv
let fg_worst_mv = 1000*vecmax(abs(gates))
meas tran step1 find d1 at=$&tafter
meas tran stepa find da at=$&tafter
let step_pair_mv = 1000*step1
let step_follower_mv = 1000*stepa
print fg_worst_mv step_pair_mv step_follower_mv

* settling: the output at READY against 30 us later
let t1 = tready + 1u
let t2 = tready + 30u
let t3 = tready + 31u
meas tran oready avg vo from=$&tready to=$&t1
meas tran olater avg vo from=$&t2 to=$&t3
* full scale 15 us (3.8 tau at ss_cold) after its step: at most 3% low, which only raises settle_pct
meas tran ofs avg vo from=72u to=75u
let settle_pct = 100*(oready - olater)/ofs
print settle_pct
.endc
.end
