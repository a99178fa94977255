zero with a residual of either sign, mirror, averager and the test buffer's boot copy around it, behavioural pair and servo, supply ramp, the sequencer's start-up and REFRESH, drift, a 40 us and a 455 us transient for each sign
* PARAMETERS
.param ith2=160n               $ pair and replica current at zero input
.param mismatch=50n            $ pair error, 25 nA at iout (about 3 sigma, 3% of full scale)
.param sign=1                  $ sign of the pair error; the runs take +1, then -1
.param gservo=10u              $ servo stand-in, A/V from dr - dref
.param istart=2u               $ bias start-up on dref
.param ifs=1.8u                $ mean pair current at 600 mV peak, 0.9 uA at iout
.param zero_end=14.7u          $ end of the first ZERO (35 cycles); the tracking run moves it past 40 us

* SUPPLY AND HOST
* vdd ramps from 0 in 5 us and en follows it; en falls at 445 us for the standby reading.
Vdd vdd 0 PWL(0 0 5u {vdd})
Voutref outref 0 0.3
Vzero vdd vdd_zero 0            $ supply of the zero block alone

* SEQUENCE
* Levels are 0 and 1 here and scale with vdd below. The states have the
* sequencer's lengths at 10 MHz. It leaves OFF two clocks after en is up
* (5.2 us): RESET 5.2 to 9.2 us with rst low in its first cycle, EQUALIZE to
* 10.2 us, HOLD to 11.2 us, ZERO to 14.7 us, SETTLE with fast for its first
* 60 cycles. REFRESH enters at 70 us: RESET to 74 us, EQUALIZE to 75 us, HOLD
* to 76 us, ZERO to 79.5 us, PRECHARGE to 84.5 us, where the pass switch closes.
Ven_l en_l 0 PWL(0 1 445u 1 445.0002u 0)
Vrst_l rst_l 0 PWL(0 1 5.2u 1 5.2002u 0 5.3u 0 5.3002u 1 10.2u 1 10.2002u 0 70u 0 70.0002u 0 70.1u 0 70.1002u 1 75u 1 75.0002u 0 445u 0 445.0002u 1)
Vaz_l az_l 0 PWL(0 0 5.2u 0 5.2002u 1 {zero_end} 1 {zero_end+0.2n} 0 70u 0 70.0002u 1 79.5u 1 79.5002u 0)
Vhz_l hz_l 0 PWL(0 1 {zero_end} 1 {zero_end+0.2n} 0 70u 0 70.0002u 1 84.5u 1 84.5002u 0 445u 0 445.0002u 1)
Vpre_l pre_l 0 PWL(0 0 79.5u 0 79.5002u 1 84.5u 1 84.5002u 0)
Vclear_l clear_l 0 PWL(0 1 9.2u 1 9.2002u 0 445u 0 445.0002u 1)
Vhold_l hold_l 0 PWL(0 0 5.2u 0 5.2002u 1 {zero_end} 1 {zero_end+0.2n} 0 70u 0 70.0002u 1 84.5u 1 84.5002u 0)
Vfast_l fast_l 0 PWL(0 0 {zero_end} 0 {zero_end+0.2n} 1 {zero_end+6u} 1 {zero_end+6u+0.2n} 0)
Ben en 0 V = v(vdd)*v(en_l)
Brst rst 0 V = v(vdd)*v(rst_l)
Baz az 0 V = v(vdd)*v(az_l)
Bhz hold_zero 0 V = v(vdd)*v(hz_l)
Bpre precharge 0 V = v(vdd)*v(pre_l)
Bclear clear 0 V = v(vdd)*v(clear_l)
Bhold hold 0 V = v(vdd)*v(hold_l)
Bfast fast 0 V = v(vdd)*v(fast_l)

* PAIR CURRENT AND SERVO
* The pair and reference currents rise with the supply, and the residual
* before the zero is the pair's error. The servo, which holds dr at dref in
* the detector, stands in as 10 uA/V from dr - dref added to the replica's
* current and, since MR and the pair share their gates' drive, to the pair's
* as well. In the detector the bias block's start-up pulls dref to its level
* within about 1.5 us of en and the servo brings dr and dpair after it
* (zero_skew at ss_cold), so the reference source adds 2 uA for the first
* microsecond of RESET. Full scale is the mean
* pair current of a 600 mV tone, applied as DC from 40 to 105 us. As in the
* sequencer, it is cut from the first cycle of REFRESH to the end of ZERO and
* present through PRECHARGE, so the reading at the exit is the charge of iout
* and not the mirror's restart.
Vbias_l bias_l 0 PWL(0 0 5u 1 445u 1 445.0002u 0)
Vstart_l start_l 0 PWL(0 0 5.2u 0 5.2002u 1 6.2u 1 6.2002u 0)
Vfs_l fs_l 0 PWL(0 0 40u 0 40.0002u 1 70u 1 70.0002u 0 79.5u 0 79.5002u 1 105u 1 105.0002u 0)
Bpair dpair 0 I = max(v(bias_l)*{ith2+sign*mismatch} + v(fs_l)*{ifs} + {gservo}*(v(dr) - v(dref)), 0)
Breplica dr 0 I = max(v(bias_l)*{ith2} + {gservo}*(v(dr) - v(dref)), 0)
Breference dref 0 I = v(bias_l)*{ith2} + v(start_l)*{istart}
Cpair dpair 0 50f
Creplica dr 0 50f

* BIAS AND BOOT COPY
* The bias block sets nbias from the host's 10 uA while en is high. As in the
* detector, boot_en is en and sel_test is low, so the boot copy runs and the
* tester copies are parked on the tester's load.
Bibias vdd ibias I = 10u*min(max(v(en)/{vdd}, 0), 1)
Vsink sink 0 0.5
Xbias vdd 0 ibias en sink sink sink vba sink nbias bias
Xtestbuf vdd 0 out outref atout atref boot 0 en nbias testbuf
Catout atout 0 20p
Ratout atout 0 10meg
Catref atref 0 20p
Ratref atref 0 10meg

* ZERO AND AVERAGER
Xmirror vdd 0 dpair dr dref iout mirror
Xzero vdd_zero 0 iout out boot rst az hold_zero precharge en zero
Xaverager out outref boot 0 vdd hold clear fast averager
Ciout iout 0 10f

.control
set num_threads=1
save v(out) v(outref) i(Vzero) v(xzero.a_gate) v(xzero.b_gate)

* RUNS
* One half at a time, the pair's error at +3 sigma (pos), then -3 sigma (neg).
* With both halves in one circuit at reltol 1e-4 the positive half's tracked
* hold node wandered by 1 mV through ZERO, and its readings moved from one run
* to the next. Each half alone reads within 0.01% of full scale of its figures
* at reltol 1e-5 (tt, ss_hot, ff_hot).
foreach sign 1 -1
  if $sign > 0
    set half = pos
  else
    set half = neg
  end
  alterparam sign=$sign

* TRACKING RUN
* ZERO is held on to 40 us. The hold nodes at 14.69 us, where the sequence
* freezes them, are compared with where they end after 27 us more.
  alterparam zero_end=40u
  reset
  tran 10n 40u 0 10n
  meas tran a_end find v(xzero.a_gate) at=14.69u
  meas tran b_end find v(xzero.b_gate) at=14.69u
  meas tran a_long find v(xzero.a_gate) at=40u
  meas tran b_long find v(xzero.b_gate) at=40u
  let track_err_v = abs(a_end - a_long)
  if abs(b_end - b_long) > track_err_v
    let track_err_v = abs(b_end - b_long)
  end
  set track_err_$half = "$&track_err_v"
  destroy all

* SEQUENCE RUN
  alterparam zero_end=14.7u
  reset
  tran 10n 455u 0 50n
  let vo = v(out) - v(outref)
  meas tran zero_v avg vo from=38u to=40u
  meas tran fs_v avg vo from=68u to=70u
  meas tran refresh_v avg vo from=138u to=140u
  set zero_$half = "$&zero_v"
  set fs_$half = "$&fs_v"
  set refresh_$half = "$&refresh_v"

* STEP AT THE END OF REFRESH
* As in the hold row: out averaged over 200 ns windows for 20 us from the exit,
* against its level in the microsecond before the entry. The pass switch's kick
* at the exit lasts a few ns and is averaged out.
  meas tran held_v avg vo from=69u to=70u
  let t_a = 84.5u
  let t_end = 104.5u
  let step_v = 0
  while t_a lt t_end
    let t_b = t_a + 200n
    meas tran window_v avg vo from=$&t_a to=$&t_b
    if abs(window_v - held_v) > abs(step_v)
      let step_v = window_v - held_v
    end
    let t_a = t_b
  end
  set step_$half = "$&step_v"

* DRIFT
* Out at zero input from 140 us, 55 us after the exit of REFRESH: its change over
* one 200 us refresh period, and its slope from 140 to 440 us.
  meas tran d1 avg vo from=139u to=141u
  meas tran dp avg vo from=339u to=341u
  meas tran d2 avg vo from=439u to=441u
  set d1_$half = "$&d1"
  set dp_$half = "$&dp"
  set d2_$half = "$&d2"
  meas tran ga1 find v(xzero.a_gate) at=140u
  meas tran ga2 find v(xzero.a_gate) at=440u
  meas tran gb1 find v(xzero.b_gate) at=140u
  meas tran gb2 find v(xzero.b_gate) at=440u
  let droop_a_v = ga2 - ga1
  let droop_b_v = gb2 - gb1
  set droop_a_$half = "$&droop_a_v"
  set droop_b_$half = "$&droop_b_v"

* SUPPLY
  meas tran idd_on avg i(Vzero) from=30u to=40u
  meas tran idd_off avg i(Vzero) from=450u to=455u
  set idd_on_$half = "$&idd_on"
  set idd_off_$half = "$&idd_off"
end

* TRACKING
let hold_err_mv = 1000*$track_err_pos
if $track_err_neg > $track_err_pos
  let hold_err_mv = 1000*$track_err_neg
end
print hold_err_mv

* FULL SCALE
let fs_v = ($fs_pos - $zero_pos + $fs_neg - $zero_neg)/2
let fs_mv = 1000*fs_v
print fs_mv

* ZERO
let zero_pos_pct = 100*$zero_pos/fs_v
let zero_neg_pct = 100*$zero_neg/fs_v
print zero_pos_pct zero_neg_pct
let zero_refresh_pos_pct = 100*$refresh_pos/fs_v
let zero_refresh_neg_pct = 100*$refresh_neg/fs_v
print zero_refresh_pos_pct zero_refresh_neg_pct

* STEP
let step_pos_pct = 100*$step_pos/fs_v
let step_neg_pct = 100*$step_neg/fs_v
let step_pct = step_pos_pct
if abs(step_neg_pct) > abs(step_pct)
  let step_pct = step_neg_pct
end
print step_pos_pct step_neg_pct step_pct

* DRIFT
let drift_pos_pct = 100*($dp_pos - $d1_pos)/fs_v
let drift_neg_pct = 100*($dp_neg - $d1_neg)/fs_v
print drift_pos_pct drift_neg_pct
let drift_pos_pct_ms = 100*($d2_pos - $d1_pos)/fs_v/0.3
let drift_neg_pct_ms = 100*($d2_neg - $d1_neg)/fs_v/0.3
print drift_pos_pct_ms drift_neg_pct_ms
let droop_a_mv_ms = 1000*$droop_a_pos/0.3
let droop_b_mv_ms = 1000*$droop_b_pos/0.3
print droop_a_mv_ms droop_b_mv_ms

* SUPPLY
let idd_on_ua = 1e6*$idd_on_pos
print idd_on_ua
let idd_off_na = 1e9*$idd_off_pos
print idd_off_na
.endc
.end
