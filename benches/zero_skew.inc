* Body of zero_skew_high and zero_skew_low: the whole detector with a pair error
* of skew, zero input after READY, then full scale.
.include $ROOT/benches/harness.inc
* PAIR ERROR
* A sink on dpair adds to the pair's current as a mismatch of the floating-gate
* pair against MR would, and rises with en as the pair's bias does.
Bskew xdut.dpair 0 I = {skew}*min(max(v(en)/{vdd}, 0), 1)

Ven en 0 pwl(0 0 1u 0 1.0002u {vdd})
Vtest test 0 0
Vamp_hf amp_hf 0 pwl(0 0 45u 0 45.01u 0.6)
Vamp_lf amp_lf 0 0
Vdc_bus dc_bus 0 0
Bcm_pin cm_pin 0 V = v(vdd)/2
Bcm_bus cm_bus 0 V = v(vdd)/2

.control
save out outref ready xdut.az xdut.xzero.a_gate xdut.xzero.b_gate
tran 1n 60u 0 10n
let vo = v(out) - v(outref)
meas tran tzero when v(xdut.az)=0.9 fall=1
meas tran a_end find v(xdut.xzero.a_gate) at=tzero
meas tran b_end find v(xdut.xzero.b_gate) at=tzero
meas tran a_long find v(xdut.xzero.a_gate) at=40u
meas tran b_long find v(xdut.xzero.b_gate) at=40u
meas tran ozero avg vo from=40u to=45u
meas tran ofs avg vo from=58u to=60u
let zero_pct = 100*ozero/ofs
let first_mv = 1000*(a_end - a_long)
let twin_mv = 1000*(b_end - b_long)
print zero_pct first_mv twin_mv
.endc
