Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and a second review of the
plan added three cases later. The first whole circuit was then reviewed from its netlists and runs
(F1 to F9), the plan changed to repair the hold was reviewed once more (F10 to F14), and the built detector
was reviewed from its netlists, layout script, benches and records (G1 to G9). Each finding below carries its
failing case, severity, the fix that went into the design, and the run that covers it. "Exists" says whether that run is in the project now.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 27 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
     - Exists
   * - R1
     - nfet_01v8 reset switches cannot pass a return level near 1.1 V at ss, -40 C, 1.6 V with the gate at
       vdd, so the gates are stored up to 0.2 V short.
     - blocker
     - rstboost lifts each group's switch gates to return + vdd during reset. The switches stay in the
       p-substrate.
     - startup prints V(FG) - V(return) of all six gates 10 ns before rst falls (fg_worst_mv, target
       under 1 mV) at every corner; residual at ss_cold
     - yes
   * - R2
     - Plain transmission gates have a dead zone near 0.8 to 1.0 V at ss, -40 C, 1.6 V, so the 10 MHz tone
       loses 1 to 10 dB while DC passes.
     - blocker
     - Each input path is an lvt transmission gate on the pin side and a native nfet_03v3_nvt on the
       in_p side.
     - ``make inmux-ron``: on-resistance from 0.5 to 1.1 V at ss_cold and ss_hot (ron_max_ohm, under
       500 Ohm); twopoint and function at ss_cold
     - yes
   * - R3
     - The row takes 3 sigma of sign(r) sqrt(abs(r)/G), which needs sigma(r) under 0.12% of full scale;
       pair, replica and mirrors give about 10 mV at the pair's gates.
     - blocker
     - The zero block samples the zero-input residual with the inputs equalized and the gates released,
       and subtracts it. MR is two unit devices and the sr follower is full size.
     - offset with 30 samples (the offset row)
     - yes
   * - R4
     - Junction leakage at 125 C walks the gates by up to 80 mV/ms under a full-scale tone.
     - blocker
     - Switches in the p-substrate, MA and MB with the pair's capacitance, periodic refresh.
     - hold (own rows hold_drift and hold_step at every corner); ``make hold``, 3 ms records at ss_hot
       and ff_hot with the refresh running and stopped, five mismatch seeds at ss_hot, and the refresh
       stopped with the pair's current 50 nA high and low at ff_hot
     - yes; ``make hold`` records at 0.1, 1 and 3 ms in the README
   * - R5
     - Full scale grows about 1.6 times from tt to ss, -40 C and compresses the top points against the
       output cascode.
     - major
     - Full scale about 0.5 V at tt (500 kOhm, 6.4 pF); self-cascoded lvt mirror output.
     - linearity prints the output cascode's V_SD at 600 mV (cascode_vsd_mv) at every corner; its
       margin over V_DSAT (cascode_margin_mv) needs the schematic's device names and was last read on the
       schematic (369 mV at ss_cold, CI run on ce09913)
     - yes
   * - R6
     - Two linearity budgets were set before the fit and could not both be met.
     - minor
     - One budget after the fit: 4% at every corner.
     - linearity at ff_cold and ss_hot
     - yes
   * - R7
     - Mobility alone moves the gain by about 36% from 0 to 85 C.
     - minor (stretch)
     - Recorded as expected unmet.
     - tempco, printed as a stretch row
     - yes
   * - R8
     - About 61 decks with fault reruns could pass 30 min of CI on 2 cores.
     - minor
     - Each deck states its simulated time; offset reads its DC points at 5 tau; faults on short rows.
     - CI wall time in the README
     - yes
   * - R9
     - A 100 mV common-mode step between the store and operation leaves -1.3 to -1.9% of full scale.
     - major
     - ks about n*a (0.48 against 0.49); the inputs are equalized from the source that is routed
       afterwards, so no step arises in normal use.
     - ``make cmstep``: residual before and after a 100 mV step of the pins' common mode
     - yes
   * - R10
     - Biased where MR's square law extrapolates to zero, the exponent sits at 2.13 to 2.16 against 2.2.
     - major
     - Ith about 1.6 times that current (about 100 nA each, 2 Ith = 204 nA from twelve stacked units).
     - function at every corner (exponent); ``make tables`` prints the chosen Ith
     - yes
   * - R11
     - At ss, -40 C a pfet_01v8 diode at 55 nA leaves dr too low for an nfet input pair.
     - major
     - dr, dref and dpair diodes are pfet_01v8_lvt; the op-amp's pair is nfet_01v8_lvt.
     - servo prints the tail's V_DS at the loop's dr level (tail_mv) at every corner; V_DS - V_DSAT
       (in_margin_mv) needs the schematic's device names and was last read on the schematic (181 mV at
       ss_cold, CI run on ce09913)
     - yes
   * - S1
     - The tester cannot read the 500 kOhm output within 20 us: with 20 pF of pad, cable and tester on out,
       tau becomes 13 us and a reading 20 us after a step is 2.1 dB low. twopoint reads out unloaded.
     - major
     - A test-mode output buffer to a tester pin, with twopoint and offset read through it under a stated
       tester load.
     - twopoint read at atout - atref through testbuf, with 20 pF and 10 MOhm on each tester pin in
       every bench
     - yes
   * - S2
     - A test bus parked at 0 V discharges the floating inputs through the off native switch during
       EQUALIZE, and every gate is reset at the wrong level.
     - major
     - Pin-side lvt transmission gates with the native device on the in_p side, midpoint held at
       vdd - Vt while off; the inputs float only from EQUALIZE to ZERO (4 us).
     - function with the test bus at 0 V; twopoint with the idle pins at 0 V; blk_inmux droop, and the
       parked-pin current as the own row parked_pin
     - yes
   * - S3
     - After a change of test, or a short low pulse on en, READY rises with the old output still in the
       averager (41 mV at ss, 125 C).
     - major
     - The averager is shorted to outref in OFF and RESET (clear), so every sequence settles from the zero.
     - startup (settle_pct) from power-up; restart, a full-scale tone before a change of test (own rows
       restart_settled and restart_ready)
     - yes
   * - F1
     - The copier's hold node leaks through its switch and dummy (about 27 pA at ss_hot), so the output
       rises 4.4% of full scale per ms at ss_hot, with no refresh.
     - blocker
     - Twin copier: a second copy with the same switch, dummy and capacitor holds the standing current,
       so their common droop cancels; REFRESH resamples both.
     - hold (hold_drift at every corner); blk_zero prints the drift per ms with the residual at +3 and
       -3 sigma
     - yes
   * - F2
     - At ff, 1.98 V, 125 C the residual was 3.0% of full scale and the exponent 1.63; that corner was
       never simulated.
     - blocker
     - ff_hot is a sign-off corner of both limits files, with the F1 and F3 fixes.
     - every row at ff_hot
     - yes
   * - F3
     - The gates fall about 3.2 mV/ms at ss_hot, but the sr follower had its gate on vba, so the pair's
       current rose about 0.8% of full scale per ms against the replica.
     - blocker
     - MS, a floating-gate copy of MA with both capacitors on vba, drives sr inside fg_core. The switch
       gates rest at vss.
     - hold prints the slope of each of the six gates; the drawn core holds the six gates in one
       centroid
     - yes
   * - F4
     - With a full-scale tone present at enable the output at READY was 7.3% short at ss_cold, since
       SETTLE is 2.6 tau.
     - major
     - fast: for the first 60 cycles of SETTLE three of the four capacitor units follow out through the
       boot buffer in testbuf, through lvt switches.
     - startup_tone (own row startup_tone) and restart with the tone present across a change of test
       (own row restart_settled), at every corner
     - yes
   * - F5
     - A low pulse on en shorter than a clock collapsed the bias while READY stayed high.
     - major
     - en low clears the sequencer asynchronously and returns it to OFF.
     - dropout, a 50 ns dropout after READY (own rows dropout_fell and dropout_ready); seqbench's
       dropout case around the model (row seq_bench), which the planted fault seq_en_synchroniser_only fails
     - yes
   * - F6
     - function read its 150 mV level 5 tau after a 600 to 150 mV step at ss_cold, 4% high.
     - minor
     - The 150 mV level comes first, from zero input, and the 600 mV level follows it.
     - function at every corner
     - yes
   * - F7
     - twopoint stepped from +300 to -300 mV, so the second reading had no step to settle, and read out
       with no tester load.
     - major
     - +300 mV, zero for 30 us, -300 mV, each read at atout - atref under 20 pF and 10 MOhm 20 us after
       its step.
     - twopoint at every corner
     - yes
   * - F8
     - The zero block's bias stayed on with en low, and the benches held the pins' common mode at a
       fixed vdd/2 while vdd ramped.
     - minor
     - The zero block powers down with en; the host removes ibias while en is low; every bench's common
       mode follows the vdd ramp.
     - standby (own row standby at tt, printed at every corner as standby_corners); startup
     - yes
   * - F9
     - bandwidth read its 300 mV level after 5.7 tau.
     - minor
     - Each level is read at least 7 tau of ss_cold (28 us) after its step.
     - bandwidth
     - yes
   * - F10
     - The twin cancels the common droop only at equal currents; with the residual before the zero at
       3 sigma the copies' gm differ by 21 to 29% at ss_hot.
     - major
     - The refresh period comes from the zero block's bench with the residual forced to +3 and -3 sigma
       at ss_hot and ff_hot.
     - blk_zero (drift_pos_pct and drift_neg_pct over one refresh period, drift_pos_pct_ms and
       drift_neg_pct_ms, step_pct) at tt, ss_hot and ff_hot; ``make hold`` seeds, and the records with
       the refresh stopped and the pair's current 50 nA high and low at ff_hot
     - yes; blk_zero (signoff sim at tt, ss_hot and ff_hot, schematic of mirror, zero, averager, bias
       and testbuf with the sequencer's state lengths, behavioural pair and servo) reads a drift over
       one 200 us period of +0.01 / -0.02% of full scale at tt, +0.16 / -0.23% at ss_hot and
       +0.10 / -0.18% at ff_hot with the residual at +3 / -3 sigma (+0.05 / -0.09, +0.83 / -1.11 and
       +0.49 / -0.91% per ms), and a refresh step of -0.14%, -0.17% and -0.19%. With the refresh
       stopped at ff_hot a 3 sigma pair error keeps the zero within 2% for 1 ms but not for 3 ms:
       the pair's current 50 nA high reads +0.55, +1.38 and +3.21% at 0.1, 1 and 3 ms after READY,
       50 nA low +0.19, -1.09 and -3.00% (hold_record's cases stopped_skew_high and
       stopped_skew_low, run alone at ff_hot through signoff sim, schematic blocks around the
       extracted fg_core). Both runs used the circuits of an intermediate state of these sources, not kept as a commit.
   * - F11
     - From a supply ramp at ss_cold the copier was 10 mV short after 6 us, since it sampled only in ZERO.
     - major
     - Both copies track from the start of RESET, from hold nodes precharged by a diode replica at I0
       while rst is high.
     - blk_zero at ss_cold (hold_err_mv, under 0.5 mV, residual forced to +3 and -3 sigma); the whole
       detector with the same forced residual: zero_skew_high and zero_skew_low at ss_cold
     - yes; blk_zero reads 0.005 mV (schematic) and the whole detector 0.05 mV (schematic blocks around the
       extracted fg_core) at ss_cold (signoff sim on the sources of commit 75fd2ab;
       Design failures, "Zero block: first zero at -40 C with a +3 sigma residual")
   * - F12
     - 1 ms hold records at five corners would cost 20,000 to 30,000 core-seconds in CI.
     - major
     - In CI the hold bench measures 49 us slopes scaled to the refresh period, and one refresh entry and
       exit with a sequencer built for a short period; the 3 ms records are ``make hold``.
     - hold; ``make hold``; CI wall time in the README
     - yes
   * - F13
     - At a refresh exit iout sat at the copier's diode level and shared its charge with the averager,
       a step of 0.9% of full scale.
     - minor
     - PRECHARGE: the boot buffer drives iout to V(out) through a switch in zero before the pass switch
       closes. The boot buffer runs whenever en is high, a refresh cuts the inputs from its first RESET
       cycle, and ZERO lasts 35 cycles (doc/failures.rst).
     - hold (step_pct, own row hold_step at every corner)
     - yes
   * - F14
     - A standby figure taken as vdd plus ibias counts the host's 10 uA.
     - minor
     - The host removes ibias while en is low, and standby is the current into the vdd pin.
     - standby
     - yes
   * - G1
     - A floating gate keeps the integrator's error. Under gear at reltol 1e-4 a full-scale 10 MHz tone
       lifted the pair's gates by 5.3 mV at ff_hot, and no row had been checked against a tighter
       setting.
     - major
     - Each row's bench was run at its worst corner under the sign-off's setting and tighter ones until
       the figure stopped moving. The benches that read a 10 MHz level run trap at 3e-5 or 1e-5, and
       those that read a drift under the tone run trap at 1e-5 with xtrtol 21.
     - ``make accuracy``; the table and the choices in Integration accuracy on the floating gates; CI
       wall time in the README
     - yes
   * - G2
     - The reset switches sat at the row's ends, 55 um from the centroids of the devices whose droop
       they must track.
     - major
     - The six switches sit mirrored at the row's centre between dummies, drawn alike, each within
       5 um of its device's centroid.
     - DRC, LVS, extraction and core in etaquad_core, and the layout fault, in the CI run that the
       README names
     - yes
   * - G3
     - The tester buffers and the boot copy had no stability figure.
     - major
     - Each buffer copy is one subcircuit whose loop closes at its instance, so a bench can break it.
       No design change was needed.
     - testbuf_loop (row testbuf_pm at every corner): the worst of the six loads and three input levels
       is 70.7 deg at ff_hot
     - yes
   * - G4
     - blk_zero ran the old ZERO and PRECHARGE lengths and an ideal boot source, and printed a refresh
       step that the whole detector does not show.
     - minor
     - The bench takes the sequencer's state lengths and the test buffer's boot copy, runs one residual
       sign at a time and reads the step as the hold row does.
     - blk_zero at tt, ss_hot and ff_hot (F10 above)
     - yes
   * - G5
     - Three statements contradicted the netlists: the equalized source, the bias pin while disabled
       and the six gates' capacitance.
     - minor
     - The README, the datasheet and the bias block's comment follow the netlists.
     - reading of README.md, doc/datasheet.rst and spice/bias.spice against spice/inmux.spice,
       rtl/etaquad_seq.sv and spice/fg_core.spice
     - yes
   * - G6
     - On a fresh clone ``make test`` and ``make typ`` failed for want of the Python environment.
     - major
     - The Makefile makes build/venv from requirements.txt for every target that runs Python, and CI
       calls ``make test`` and ``make build``.
     - a fresh clone with an empty HOME running ``make typ`` and ``make test`` as its first command;
       .ci/run
     - yes
   * - G7
     - The claim that the zero holds within 2% for 3 ms without a refresh was run on the nominal design
       only.
     - minor
     - The 3 ms record with the refresh stopped was run with the pair's current 50 nA high and low at
       ff_hot. The zero holds within 2% for 1 ms (+1.38%, -1.09%) but not for 3 ms (+3.21%, -3.00%),
       and the claim now says so.
     - ``make hold`` (cases stopped_skew_high and stopped_skew_low)
     - yes
   * - G8
     - The offset row is stated at tt. At ss_hot a review run gave mean + 3 sigma of 42.2 mV, a DC differential
       input.
     - minor (the row is stated at typical)
     - 30-seed records at ss_hot and ff_hot and a sensitivity run by block at ss_hot, outside CI.
     - ``make mismatch``; the records in the datasheet
     - yes
   * - G9
     - The boot copy's and the tester buffers' offset mismatch was estimated, not simulated.
     - minor
     - 30-seed records of startup_tone and twopoint at tt, outside CI.
     - ``make mismatch``; the records in the datasheet
     - yes
   * - G10
     - testbuf_loop at ss, 1.6 V, -40 C with low passives read 51.2 deg.
     - minor
     - 100 kOhm in series with each Miller capacitor.
     - etaquad_crossing (row testbuf_pm_crossing) in CI
     - yes
   * - G11
     - Offset readable as a tone's peak, tone rows at READY silent on out's load, a hold sentence
       against its table.
     - minor
     - Offset named a DC input, out stated unloaded, hold figures as tabled.
     - offset, startup_tone, restart, hold (CI)
     - yes

Drawn blocks
------------

The plan's layout table asks each drawn block for its own matching. No run measures matching itself: the
simulator's mismatch has no gradient, so a drawing is checked by reading its script and picture against the
table, by LVS, which proves that every unit sits on its nets, and by the block's own row on the extraction.

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - Block
     - Matching as drawn
     - Covering run
   * - fg_core
     - the six floating-gate devices and their twelve capacitor units point-symmetric about the row's
       centre; the six reset switches mirrored at the centre between dummies
     - etaquad_core in CI: DRC, LVS, extraction, row core, layout fault
       fg_core_layout_swapped_replica_units
   * - mirror
     - lower units in one row, D FD1 RD1 PD1 PO1 RO1 PD2 RD2 FD2 D: the three diodes share the array's
       centroid, the two single copies sit either side of it; each upper unit above its lower one; the
       sink's halves side by side between dummies
     - etaquad_mirror in CI: DRC, LVS, extraction, row mirror_ratio, layout fault
       mirror_layout_swapped_output_unit (one output unit swapped with a reference diode unit, caught
       by LVS)
   * - zero
     - copies A and B in two fingers each, A B B A between dummies, and the replica diode that sets
       their precharge level in the same finger unit; each copy's sample switch, dummy and precharge
       switch mirrored about the block's axis; the two hold capacitors mirrored under the copies; the
       hold nodes on their own tracks on the side away from the logic; iout and rep below the vss bus,
       shielded from the control lines
     - etaquad_zero in CI: DRC, LVS, extraction, row zero_hold (the held step of A against B)
   * - servo_amp
     - input pair in two fingers each, D M1 M2 M2 M1 D; degeneration in two series halves each, D RD1
       RD2 RD2 RD1 D; load mirror mirrored between dummies; Miller capacitor beside the output pfets
     - etaquad_servo_amp in CI: DRC, LVS, extraction, row servo_amp_pm
   * - averager
     - the four 124.4 um res_high_po segments side by side between two dummies; the four capacitor
       units in one row on a common bottom plate; the hold switch at res_end's head, so the long wire
       to the row carries outref; the clear switch in the row beside its drivers
     - etaquad_averager in CI: DRC, LVS, extraction, row averager_pole
