fg_core block bench, 12 us transient: reset, zero input, 1 MHz tone at 600 and 150 mV peak
.param ith=100n

* SUPPLY
Vdd vdd 0 {vdd}

* VBA STAND-IN
* A diode copy of MA at 20 uA on 17.5 kOhm puts the follower outputs near 0.35 V.
Ifollow vdd vbag 20u
XMD vbag vbag rsn 0 sky130_fd_pr__nfet_01v8 L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Rs rsn 0 17.5k
Eba vba 0 vbag 0 1

* SERVO STAND-IN
* Integrates the replica current error onto vb, so MR carries 2*Ith at every corner.
Bservo 0 vb I = 20*(2*{ith} + i(Vdr))
Cservo vb 0 10p
Rservo vb 0 1e12

* FOLLOWER SINKS
Isa sa 0 20u
Isb sb 0 20u
Isr sr 0 20u

* DRAIN LOADS
Vdp dpair 0 1.25
Vdr dr 0 1.25

* RESET GATES
* Boosted to the return level plus vdd while reset, released at 2 us with a 200 ps edge.
Vrst rston 0 PWL(0 1 2u 1 2.0002u 0)
Brgb rgb 0 V = v(rston)*(v(vb) + {vdd})
Brga rga 0 V = v(rston)*(v(vba) + {vdd})

* TONE
* 600 mV peak from 4 to 8 us, 150 mV peak from 8 to 12 us, each side half of it.
Vunit unit 0 SIN(0 1 1meg 0)
Venv env 0 PWL(0 0 4u 0 4.0001u 0.3 8u 0.3 8.0001u 0.075 12u 0.075)
Bsp sp 0 V = {vdd/2} + v(env)*v(unit)
Bsn sn 0 V = {vdd/2} - v(env)*v(unit)
Rp sp in_p 1k
Rn sn in_n 1k

Xcore vdd 0 in_p in_n vba vb rgb rga sa sb sr dpair dr fg_core

.save i(Vdp) i(Vdr) v(vb) v(vba) v(xcore.fg1) v(xcore.fg2) v(xcore.fgr) v(xcore.fga) v(xcore.fgb) v(xcore.fgs)

.control
tran 2n 12u 0 5n

* FLOATING-GATE STEP AT RELEASE
meas tran fg1 find v(xcore.fg1) at=2.02u
meas tran fg2 find v(xcore.fg2) at=2.02u
meas tran fgr find v(xcore.fgr) at=2.02u
meas tran fga find v(xcore.fga) at=2.02u
meas tran fgb find v(xcore.fgb) at=2.02u
meas tran fgs find v(xcore.fgs) at=2.02u
meas tran vbrel find v(vb) at=2.02u
meas tran vbarel find v(vba) at=2.02u
let fg_step_m1_mv = 1000*(fg1 - vbrel)
let fg_step_m2_mv = 1000*(fg2 - vbrel)
let fg_step_mr_mv = 1000*(fgr - vbrel)
let fg_step_ma_mv = 1000*(fga - vbarel)
let fg_step_mb_mv = 1000*(fgb - vbarel)
let fg_step_ms_mv = 1000*(fgs - vbarel)
let steps = vector(6)
let steps[0] = fg_step_m1_mv
let steps[1] = fg_step_m2_mv
let steps[2] = fg_step_mr_mv
let steps[3] = fg_step_ma_mv
let steps[4] = fg_step_mb_mv
let steps[5] = fg_step_ms_mv
let fg_step_mv = vecmax(abs(steps))
print fg_step_m1_mv fg_step_m2_mv fg_step_mr_mv fg_step_ma_mv fg_step_mb_mv fg_step_ms_mv
print fg_step_mv

* PAIR CURRENT
meas tran izero avg i(Vdp) from=3u to=4u
meas tran ifull avg i(Vdp) from=6u to=8u
meas tran iquarter avg i(Vdp) from=10u to=12u
meas tran ireplica avg i(Vdr) from=3u to=4u
meas tran vbzero avg v(vb) from=3u to=4u
let ipair_zero_na = -1e9*izero
let ireplica_na = -1e9*ireplica
let vb_v = vbzero
let ipair_fs_ua = -1e6*ifull
let exponent = ln((ifull - izero)/(iquarter - izero))/ln(4)
print ipair_zero_na ireplica_na vb_v
print ipair_fs_ua
print exponent
.endc
.end
