hold_record: zero input for 3 ms after READY with the refresh running or stopped (stopped also with a pair error of skew), each gate's droop and the residual at 0.1, 1 and 3 ms, then a 600 mV peak 10 MHz tone for full scale, 3.05 ms simulated
* Run through etaquad.hold record, which picks the sequencer and the skew for each case.
.param skew=0
.include $ROOT/benches/harness.inc

* PAIR ERROR
* As in zero_skew_high and zero_skew_low: a sink on dpair adds skew to the pair's current and
* rises with en as the pair's bias does.
Bskew xdut.dpair 0 I = {skew}*min(max(v(en)/{vdd}, 0), 1)

Ven en 0 pwl(0 0 1u 0 1.0002u {vdd})
Vtest test 0 0
* The tone starts 5 us after the last reading window (READY + 3000 us) ends.
Vamp_hf amp_hf 0 pwl(0 0 3.025m 0 3.02501m 0.6)
Vamp_lf amp_lf 0 0
Vdc_bus dc_bus 0 0
Bcm_pin cm_pin 0 V = v(vdd)/2
Bcm_bus cm_bus 0 V = v(vdd)/2

.control
set num_threads=1
save out outref xdut.vb xdut.vba xdut.xcore.fg1 xdut.xcore.fg2 xdut.xcore.fgr xdut.xcore.fga xdut.xcore.fgb xdut.xcore.fgs xdut.xzero.a_gate xdut.xzero.b_gate
tran 5n 3.05m 0 20n
let vo = v(out) - v(outref)
meas tran ofs avg vo from=3.045m to=3.05m
let fs_mv = 1000*ofs
print fs_mv

* READINGS AFTER READY
* each reading is named by its time after READY in us
foreach when 100 1000 3000
  let t_a = 19.35u + $when*1u
  let t_b = t_a + 1u
  meas tran residual avg vo from=$&t_a to=$&t_b
  let residual_pct = 100*residual/ofs
  echo "residual_pct_$when = $&residual_pct"
  foreach gate fg1 fg2 fgr fga fgb fgs
    meas tran gate_ready avg v(xdut.xcore.$gate) from=19.35u to=20.35u
    meas tran gate_then avg v(xdut.xcore.$gate) from=$&t_a to=$&t_b
    let droop_mv = 1000*(gate_then - gate_ready)
    echo "droop_$when$gate = $&droop_mv"
  end
end
.endc
.end
