zero with residuals of both signs, mirror and averager around it, supply ramp, REFRESH and drift, 455 us transient
* PARAMETERS
.param ith2=160n               $ pair and replica current at zero input
.param mismatch=50n            $ pair error, 25 nA at iout (about 3 sigma, 3% of full scale)
.param gservo=10u              $ servo stand-in, A/V from dr - dref
.param istart=2u               $ bias start-up on dref
.param ifs=1.8u                $ mean pair current at 600 mV peak, 0.9 uA at iout
.param zero_end=14.7u          $ end of the first ZERO (35 cycles); the tracking run moves it past 40 us

* SUPPLY AND HOST
* vdd ramps from 0 in 5 us and en follows it; en falls at 445 us for the standby reading.
Vdd vdd 0 PWL(0 0 5u {vdd})
Voutref outref 0 0.3
Vzero_pos vdd vdd_pos 0         $ supply of the positive-residual zero block alone
Vzero_neg vdd vdd_neg 0         $ supply of the negative-residual zero block alone

* SEQUENCE
* Levels are 0 and 1 here and scale with vdd below. The sequencer leaves OFF
* two clocks after en is up (5.2 us). RESET 5.2 to 9.2 us with rst low in its
* first cycle, EQUALIZE to 10.2 us, HOLD to 11.2 us, ZERO to 14.7 us. REFRESH
* enters at 70 us, PRECHARGE runs from 78 to 79 us, and the pass switch closes
* again at 79 us; the refresh keeps the sequencer's earlier timing (ZERO 20
* cycles, PRECHARGE 10), which is shorter than the present one.
Ven_l en_l 0 PWL(0 1 445u 1 445.0002u 0)
Vrst_l rst_l 0 PWL(0 1 5.2u 1 5.2002u 0 5.3u 0 5.3002u 1 10.2u 1 10.2002u 0 70u 0 70.0002u 0 70.1u 0 70.1002u 1 75u 1 75.0002u 0 445u 0 445.0002u 1)
Vaz_l az_l 0 PWL(0 0 5.2u 0 5.2002u 1 {zero_end} 1 {zero_end+0.2n} 0 70u 0 70.0002u 1 78u 1 78.0002u 0)
Vhz_l hz_l 0 PWL(0 1 {zero_end} 1 {zero_end+0.2n} 0 70u 0 70.0002u 1 79u 1 79.0002u 0 445u 0 445.0002u 1)
Vpre_l pre_l 0 PWL(0 0 78u 0 78.0002u 1 79u 1 79.0002u 0)
Vclear_l clear_l 0 PWL(0 1 9.2u 1 9.2002u 0 445u 0 445.0002u 1)
Vhold_l hold_l 0 PWL(0 0 5.2u 0 5.2002u 1 {zero_end} 1 {zero_end+0.2n} 0 70u 0 70.0002u 1 79u 1 79.0002u 0)
Ben en 0 V = v(vdd)*v(en_l)
Brst rst 0 V = v(vdd)*v(rst_l)
Baz az 0 V = v(vdd)*v(az_l)
Bhz hold_zero 0 V = v(vdd)*v(hz_l)
Bpre precharge 0 V = v(vdd)*v(pre_l)
Bclear clear 0 V = v(vdd)*v(clear_l)
Bhold hold 0 V = v(vdd)*v(hold_l)

* PAIR CURRENT AND SERVO
* The pair and reference currents rise with the supply, and the residual
* before the zero is the pair's error. The servo, which holds dr at dref in
* the detector, stands in as 10 uA/V from dr - dref added to the replica's
* current and, since MR and the pair share their gates' drive, to the pair's
* as well. In the detector the bias block's start-up pulls dref to its level
* within about 1.5 us of en and the servo brings dr and dpair after it
* (zero_skew at ss_cold), so the reference source adds 2 uA for the first
* microsecond of RESET. Full scale is the mean
* pair current of a 600 mV tone, applied as DC from 40 to 100 us. It is cut
* from EQUALIZE to the end of ZERO in REFRESH, and present through PRECHARGE,
* so the reading at the exit is the charge of iout and not the mirror's restart.
Vbias_l bias_l 0 PWL(0 0 5u 1 445u 1 445.0002u 0)
Vstart_l start_l 0 PWL(0 0 5.2u 0 5.2002u 1 6.2u 1 6.2002u 0)
Vfs_l fs_l 0 PWL(0 0 40u 0 40.0002u 1 74u 1 74.0002u 0 78u 0 78.0002u 1 100u 1 100.0002u 0)

* BOOT BUFFER
* Stands in for the boot buffer of the test buffer block: a copy of V(out).
Bboot_pos boot_pos_src 0 V = v(out_pos)
Rboot_pos boot_pos_src boot_pos 1k
Bboot_neg boot_neg_src 0 V = v(out_neg)
Rboot_neg boot_neg_src boot_neg 1k

* POSITIVE RESIDUAL (PAIR HIGH)
Bpair_pos dpair_pos 0 I = max(v(bias_l)*{ith2+mismatch} + v(fs_l)*{ifs} + {gservo}*(v(dr_pos) - v(dref_pos)), 0)
Breplica_pos dr_pos 0 I = max(v(bias_l)*{ith2} + {gservo}*(v(dr_pos) - v(dref_pos)), 0)
Breference_pos dref_pos 0 I = v(bias_l)*{ith2} + v(start_l)*{istart}
Cpair_pos dpair_pos 0 50f
Creplica_pos dr_pos 0 50f
Xmirror_pos vdd 0 dpair_pos dr_pos dref_pos iout_pos mirror
Xzero_pos vdd_pos 0 iout_pos out_pos boot_pos rst az hold_zero precharge en zero
Xaverager_pos out_pos outref boot_pos 0 vdd hold clear 0 averager
Ciout_pos iout_pos 0 10f

* NEGATIVE RESIDUAL (PAIR LOW)
Bpair_neg dpair_neg 0 I = max(v(bias_l)*{ith2-mismatch} + v(fs_l)*{ifs} + {gservo}*(v(dr_neg) - v(dref_neg)), 0)
Breplica_neg dr_neg 0 I = max(v(bias_l)*{ith2} + {gservo}*(v(dr_neg) - v(dref_neg)), 0)
Breference_neg dref_neg 0 I = v(bias_l)*{ith2} + v(start_l)*{istart}
Cpair_neg dpair_neg 0 50f
Creplica_neg dr_neg 0 50f
Xmirror_neg vdd 0 dpair_neg dr_neg dref_neg iout_neg mirror
Xzero_neg vdd_neg 0 iout_neg out_neg boot_neg rst az hold_zero precharge en zero
Xaverager_neg out_neg outref boot_neg 0 vdd hold clear 0 averager
Ciout_neg iout_neg 0 10f

.control
set num_threads=1
save v(out_pos) v(out_neg) v(outref) i(Vzero_pos) i(Vzero_neg)
+ v(xzero_pos.a_gate) v(xzero_pos.b_gate) v(xzero_neg.a_gate) v(xzero_neg.b_gate)
+

* TRACKING RUN
* ZERO is held on to 40 us. The hold nodes at 14.69 us, where the sequence
* freezes them, are compared with where they end after 27 us more.
alterparam zero_end=40u
reset
tran 10n 40u 0 10n
meas tran ap_end find v(xzero_pos.a_gate) at=14.69u
meas tran bp_end find v(xzero_pos.b_gate) at=14.69u
meas tran an_end find v(xzero_neg.a_gate) at=14.69u
meas tran bn_end find v(xzero_neg.b_gate) at=14.69u
meas tran ap_long find v(xzero_pos.a_gate) at=40u
meas tran bp_long find v(xzero_pos.b_gate) at=40u
meas tran an_long find v(xzero_neg.a_gate) at=40u
meas tran bn_long find v(xzero_neg.b_gate) at=40u
let hold_err_v = abs(ap_end - ap_long)
if abs(bp_end - bp_long) > hold_err_v
  let hold_err_v = abs(bp_end - bp_long)
end
if abs(an_end - an_long) > hold_err_v
  let hold_err_v = abs(an_end - an_long)
end
if abs(bn_end - bn_long) > hold_err_v
  let hold_err_v = abs(bn_end - bn_long)
end
let hold_err_mv = 1000*hold_err_v
print hold_err_mv
destroy all

* SEQUENCE RUN
alterparam zero_end=14.7u
reset
tran 10n 455u 0 50n

* FULL SCALE
let vo_pos = v(out_pos) - v(outref)
let vo_neg = v(out_neg) - v(outref)
meas tran zero_pos_v avg vo_pos from=38u to=40u
meas tran zero_neg_v avg vo_neg from=38u to=40u
meas tran fs_pos_v avg vo_pos from=68u to=70u
meas tran fs_neg_v avg vo_neg from=68u to=70u
let fs_v = (fs_pos_v - zero_pos_v + fs_neg_v - zero_neg_v)/2
let fs_mv = 1000*fs_v
print fs_mv

* ZERO
let zero_pos_pct = 100*zero_pos_v/fs_v
let zero_neg_pct = 100*zero_neg_v/fs_v
print zero_pos_pct zero_neg_pct
meas tran refresh_pos_v avg vo_pos from=138u to=140u
meas tran refresh_neg_v avg vo_neg from=138u to=140u
let zero_refresh_pos_pct = 100*refresh_pos_v/fs_v
let zero_refresh_neg_pct = 100*refresh_neg_v/fs_v
print zero_refresh_pos_pct zero_refresh_neg_pct

* STEP AT THE END OF REFRESH
* out is held through REFRESH, so its level just before the exit is the reference.
meas tran held_pos find vo_pos at=78.99u
meas tran held_neg find vo_neg at=78.99u
meas tran max_pos max vo_pos from=79u to=99u
meas tran min_pos min vo_pos from=79u to=99u
meas tran max_neg max vo_neg from=79u to=99u
meas tran min_neg min vo_neg from=79u to=99u
let step_v = max_pos - held_pos
if abs(min_pos - held_pos) > abs(step_v)
  let step_v = min_pos - held_pos
end
if abs(max_neg - held_neg) > abs(step_v)
  let step_v = max_neg - held_neg
end
if abs(min_neg - held_neg) > abs(step_v)
  let step_v = min_neg - held_neg
end
let step_pct = 100*step_v/fs_v
print step_pct

* DRIFT
* Slope of out at zero input from 140 to 440 us, 62 us after the zero of REFRESH.
meas tran d1_pos avg vo_pos from=139u to=141u
meas tran d2_pos avg vo_pos from=439u to=441u
meas tran d1_neg avg vo_neg from=139u to=141u
meas tran d2_neg avg vo_neg from=439u to=441u
let drift_pos_pct_ms = 100*(d2_pos - d1_pos)/fs_v/0.3
let drift_neg_pct_ms = 100*(d2_neg - d1_neg)/fs_v/0.3
print drift_pos_pct_ms drift_neg_pct_ms
meas tran ga1_pos find v(xzero_pos.a_gate) at=140u
meas tran ga2_pos find v(xzero_pos.a_gate) at=440u
meas tran gb1_pos find v(xzero_pos.b_gate) at=140u
meas tran gb2_pos find v(xzero_pos.b_gate) at=440u
let droop_a_mv_ms = 1000*(ga2_pos - ga1_pos)/0.3
let droop_b_mv_ms = 1000*(gb2_pos - gb1_pos)/0.3
print droop_a_mv_ms droop_b_mv_ms

* SUPPLY
meas tran idd_on avg i(Vzero_pos) from=30u to=40u
let idd_on_ua = 1e6*idd_on
print idd_on_ua
meas tran idd_off avg i(Vzero_pos) from=450u to=455u
let idd_off_na = 1e9*idd_off
print idd_off_na
.endc
.end
