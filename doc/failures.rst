Design failures
===============

Each entry is a failure met while building the detector, with its cause and the fix that went in.

Floating inputs dragged by the bias start-up
   The first sequence cut and shorted the inputs (EQUALIZE) before the bias and servo started (RESET).
   in_p and in_n then floated on the input capacitors while vba rose by 1.15 V and vb by 0.95 V, and
   were pulled from 0.9 V to 1.76 V. When the pins reconnected, every floating gate stepped down by
   about 0.4 V and the followers' sources fell to 20 mV, so the 600 mV tone gave 78 mV instead of
   450 mV at tt. Fix: RESET runs first with the inputs on their source, and EQUALIZE follows once
   vb and vba have settled, so the inputs float only from EQUALIZE to ZERO (4 us).

Parked input pin drew 0.8 mA
   The first input switch was two native nfets in series with the midpoint pulled to vdd while off.
   A native device (threshold about -0.2 V) conducts with its gate and source at 0 V, so a pin or
   test-bus line parked at 0 V took 0.33 to 0.96 mA from vdd. Fix: the pin side of each path is an
   nfet_01v8_lvt and pfet_01v8_lvt transmission gate, and only the in_p side is native.

Native switch leaked at 125 C with L = 0.5 um
   The kit models nfet_03v3_nvt at 0.5 um with its own short-channel bin, which leaks about 1 nA/um
   with the gate 0.6 V below the source at 125 C: about 20 mV of droop on a floating input in 8 us.
   Fix: L = 0.7 um (the kit bins this device from 0.5 to 0.9 um), widened to 70 um.

pfet pull-up made the lvt pfet leak
   Pulling the switch midpoint to vdd left the outer pfet_01v8_lvt at zero gate-source voltage,
   which leaks about 1.9 uA for 120 um at ss_hot. Fix: an nfet follower lifts the midpoint to
   vdd - Vt, which biases that pfet off.

Averager switch could not be driven from hold alone
   An nfet switch at the outref end needs the complement of hold, and a pfet cannot turn on at
   0.3 V. Fix: the averager has a vdd pin and its own inverter.

Long nfet stack failed its operating point at ss
   A bias stack of nfet_01v8 W=0.42 L=20 gave NaN at every node at ss and 27 C and 125 C. Fix:
   L = 15 devices, eight high.

Copier current moved with iout after release
   A self-cascode copier with a short upper device changed its current by 7.5 nA (0.8% of full
   scale) when iout fell from 0.6 V to 0.3 V, through DIBL and drain-overlap coupling onto the held
   gate. Fix: a separate cascode whose gate is biased by a replica at the standing current. The
   subtraction sink's upper device went from L = 1 to L = 4 for the same reason.

Copier tracked while the pass switch was still closed
   When hold rose, tracking began 0.2 ns before the pass switch opened, so the copier loaded the held
   output. Fix: tracking is gated on the pass switch being open, and the pass switch closes 6 to 19 ns
   after tracking stops.

Standing copier current parked on the output while OFF
   With hold low in OFF the pass switch was closed and the copier's standing current (about 140 nA)
   flowed into the averager, so out sat about 70 mV above outref at enable. Fix: the sequencer has a
   separate hold_zero output that is high in OFF as well, so the copier takes that current.

Second transient in one ngspice session with d_cosim
   A deck that ran two transients (one at 0 C, one at 85 C) never ran the second with the sequencer
   in d_cosim. Fix: the tempco bench is a command that runs one deck at each temperature.

Measures on a node difference of saved vectors
   meas tran ... avg v(out,outref) failed with "no such vector" when only out and outref were
   saved. Fix: each deck forms vo = v(out) - v(outref) with let and measures that.

Servo loop with released gates had no operating point
   In an operating point a released floating gate takes whatever level the leakage of its reset
   switch and junction gives: 18 mV, which cut the replica off and railed vb. Fix: the released
   copies in the servo bench hold the reset switches at zero gate-source voltage, so their leakage
   fixes each gate at its return while their pole stays below 10 Hz.

Servo phase margin with the real mirror on dr
   The op-amp met 61 to 75 degrees with a lumped stand-in for dr, but with the real mirror the loop had
   49 degrees at ff_cold: the self-cascoded lvt diodes on dr (two W = 80 um units) put a pole near
   0.6 MHz, right at the crossover. Fix: the Miller capacitor went from 4.1 to 8.2 pF, which moves the
   crossover to 0.3 to 0.7 MHz and gives 72 to 93 degrees.

Servo too slow to settle inside RESET
   With the larger Miller capacitor, vb stalled for 2.5 us after enable and then slewed at 0.27 V/us,
   so at ss_cold it was 0.27 V short when rst fell. The inputs, floating from EQUALIZE on, then followed
   vb's late rise through the input capacitors, and the residual reached -30% of full scale. Fix: a
   10 uA tail with 20 kOhm of source degeneration in the op-amp's input pair keeps the gm of the old
   2.5 uA pair and slews four times faster; every gate is now within 0.31 mV of its return when rst
   falls.

Slow first settling at ss_hot after a short OFF
   At ss_hot the averager held the level that it reached during a short OFF after power-up (0.21 V
   against outref's 0.3 V), and SETTLE (2.5 tau there) left the output 2.3% of full scale from its
   final value at READY. Fix: the averager's clear switch shorts it to outref in OFF and RESET, driven by
   the sequencer's clear output. This also covers a change of test with a full-scale tone in the
   averager, and a short low pulse on en.

Copier gate pumped high at power-up
   During the supply ramp vb rose to 1.29 V before the op-amp's power-down took hold, the tied gates
   followed, and the pair's current drove iout to 1.5 V. The copier tracked it to a gate of 1.0 V, but
   its cascode, biased for I0 alone, could not carry the copier's current, so iout stayed high and the
   copier was still 20 mV off at the end of ZERO at ss_hot: the exponent at 10 MHz read 2.45. Fix: the
   cascode's bias replica is an eighth of the cascode's width, so the cascode passes several times I0
   and the copier recovers within RESET. The power-up rise of vb itself is still there.

Parked-pin leakage seen by a block bench but not the cause
   A run with the test bus at 0 V gave a different zero from one at vdd/2 at ss_hot. The cause was the
   copier's power-up recovery above, which the changed start-up transient exposed, not leakage from the
   bus: the parked bus draws 5 nA at 125 C.

Twin copier: cascode bias too slow to start
   The first twin copier kept the single copier's W = 64 um, L = 4 um cascodes, about 2 pF of gate each,
   and cas_bias had only I0 to charge some 6 pF, so it took over 20 us from enable. Fix: W = 8 um,
   L = 2 um cascodes.

Twin copier: precharge too slow at I0
   A diode replica at I0 needed about 10 us to charge both 1.2 pF hold nodes from nothing. Fix: the
   replica is three copy units in parallel at about 3 I0.

Twin copier: I0 too low for a negative residual
   With I0 near 55 nA at tt and ss_cold, a copy holding I0 - 25 nA settled with a time constant of 1.4 to
   1.8 us, and a zero with the residual at -3 sigma was left at -0.76% of full scale at ss_hot. Fix: I0
   about 0.17 uA at tt. ss_hot is still the slowest corner (blk_zero prints hold_err_mv there).

Zero block leaked 0.8 uA with en low
   Minimum-length logic pfets leak about 0.22 uA each at ff, 125 C, so the zero block drew 831 nA with en
   low. Fix: the block's logic uses L = 0.5 um, which gives about 12 nA in blk_zero.

Race at the start of PRECHARGE
   precharge rises on the edge where az falls, and the boot switch pulled iout before the sample switch
   had opened. The held gate moved by 2.5 mV, and the zero after a refresh was -0.7% of full scale at
   ff_hot. Fix: the boot switch is driven by a NOR of precharge's complement and track, so it closes only
   once tracking has stopped.

Output step at a refresh exit with the inputs still cut
   The plan's sequence keeps the inputs cut in PRECHARGE. The pair then carries its zero-input current
   when the pass switch closes, and the mirror needs some time to reach the full-scale current again:
   blk_zero showed a step of -1.5% of full scale at tt. Fix: the inputs are routed again in PRECHARGE, so
   the boot buffer absorbs the restored current at iout until the pass switch closes.

Test buffer: cascode bias too weak
   pcas and ncas came from W = 0.42 um, L = 20 um diodes and sat about 1.7 V from their rails. Fix:
   L = 8 um diodes, which put the cascode sources about 0.25 V below vdd.

Test buffer: quiescent current out of control
   The class AB output drew 31 uA, with the nfet half starved, because the bias sink at L = 4 um carried
   twice its design current and the replicas did not match the output's current density. Fix: an
   L = 8 um sink and replicas at the output's current density, 4 to 6 uA.

Test buffer: output cascode in triode at ff_hot
   The lvt output pfet leaves only 0.18 V below vdd, which pushed the pfet cascode into triode and gave
   2 mV of systematic offset. Fix: a longer, narrower output pfet (L = 1 um, W = 8 um), 0.5 mV at ff_hot.

Test buffer: slow wake-up with switched bias
   With the shared bias lines switched together with each buffer, the 2 pF pb line took about 2 us to
   start, and the boot output was driven towards 0 V meanwhile. Fix: the shared bias stays on while en
   is high (about 1.3 uA).

Fast mode lost 2.8% at ff_hot
   While parked, the boot copy's lvt output pfet leaks about 70 nA at ff, 125 C and lifted boot towards
   vdd, and the off fast switches then leaked from boot into the moved capacitor units and out. With
   fast for the first 6 us of SETTLE, out was 2.8% of full scale short of its settled value at READY.
   Fix: the parked boot output is clamped to vss, and the boot-side fast switches are L = 0.5 um.

Servo stalled at ff_hot
   The mirror's diodes were lvt pfets of W = 160 um per diode. At ff, 125 C they carry the 0.2 uA of
   2 Ith at a source-gate voltage of only 17 mV, so with MR still off the op-amp saw at most 17 mV
   between dr and dref, its degenerated pair put 0.6 uA into the 8.2 pF Miller capacitor, and vb rose
   at 0.07 V/us. vb was still 1 V short when the copiers took the zero, and the residual read 3.5% of
   full scale and the exponent 1.74 (function and residual at ff_hot). Fix: every mirror device is
   W = 20 um, L = 4 um under W = 20 um, L = 1.4 um, which leaves 0.13 V across a diode at 0.2 uA at
   ff, 125 C and 0.85 V at an 8 uA peak at ss, -40 C. The residual at ff_hot is now 0.40%.

Common mode kept rising in twopoint
   The bench raised the pins' common mode with pwl(time, ...) in a B source, and ngspice extends such a
   pwl along its last slope, so the pins ran up to 7 V and the 10 MHz output read 1 mV. Fix: a last
   point far beyond the run holds the level (twopoint and cmstep).

Floating gates charged by the simulator under a 10 MHz tone
   With a full-scale 10 MHz tone the pair's gates rose by about 10 uV/us at tt, and out by 45 uV/us,
   which the hold bench scaled to 2.9% of full scale over a refresh period and a step of -1.3% at the
   refresh exit. The rise fell to less than half with reltol 1e-5, the followers' gates (same
   capacitors, continuous current) showed none, and no device model here has gate current, so it is
   taken as the integration's charge error on the floating nodes rather than leakage. Fix: hold takes
   its full-scale slope with a 1 MHz tone, where the error per unit time is ten times smaller, and the
   rows that read a 10 MHz level do so within 30 us of its step, where it is under 0.3% of full scale.
   A refresh taken with the 1 MHz tone is no cure for the step, because out is held at its
   instantaneous level and the 2 MHz ripple is 20 mV there, so the refresh is still taken at 10 MHz.

Boot buffer too slow for a 1 us PRECHARGE
   The parked boot output sits at vss, and the boot buffer slews at 0.25 to 0.5 V/us, so in the plan's
   10-cycle PRECHARGE boot reached only 0.27 V of the 0.73 V on out at tt. The pass switch then closed
   onto iout near 0.3 V, and out dipped 6.8 mV (1.6% of full scale) at the refresh exit. Fix:
   PRECHARGE lasts 50 cycles, so a refresh takes 13 us with out held.

Hold at ff_hot with a full-scale tone (open)
   With the refresh every 200 us and the slopes taken at 1 MHz, hold met its drift at tt and ss_hot
   but read +5.9% per period at ff_hot at full scale, and every corner stepped at the refresh exit
   (-0.60% at tt, -1.36% at ss_hot, -3.15% at ff_hot). Attempts: the 10 MHz tone (2.9% at tt, taken
   as the simulator's charge error above), the 1 MHz tone, and the shorter period. After the faster
   settings below (xtrtol 7, 10 ns step) and the lvt fast switches the same bench read +0.51% at
   ff_hot, so most of the 5.9% went with these two changes; which of them did it was not run apart.
   The step is followed in the entries below.

Fast mode short at ss_cold: T-gates dead at mid-rail
   With a full-scale tone present from before enable, out at READY was 2.6% of full scale short of
   its settled value at ss_cold (startup_tone, restart). The fast switches were standard-Vt T-gates;
   out sits near 0.86 V at full scale there, where a DC run at ss, -40 C, 1.6 V put each of them at
   1.3 to 1.4 MOhm, so ctop trailed boot by 40 mV when fast fell and crept back to out over some
   40 us. Fix: lvt switches, W = 2/4 um (8 kOhm at L = 0.15/0.35 um on the out side, 12 kOhm at
   L = 0.5 um on the boot side); the boot side stays long, since it is off with boot clamped to vss,
   and leaks 0.26 nA at ff, 125 C. Both rows now read -0.32% at ss_cold (signoff sim, schematic).

Whole-detector runs slow under the sequencer's bridges
   ngspice lowers trtol from 7 to 1 for the whole circuit as soon as it holds an XSPICE device, and
   the clock's four corners a period are breakpoints, so a run took about 800 time steps per us
   with a 2 ns maximum step. A clock drawn as a clipped sine had no breakpoints, but d_cosim then
   printed "time reversal" errors whenever a step after a clock crossing was rejected, which voids
   the run. Fix: set xtrtol=7 in the sign-off's start-up file, a 10 ns maximum step in every
   whole-detector bench, and KLU; the pulse clock stays. The first 50 us of function at tt took 69 s
   instead of 106 s (runs side by side, so both under load), its 150 mV level stayed within 0.6% of
   a run at reltol 1e-5, and hold fell from about 30 minutes a corner to under 4.

Refresh step from the boot copy's switch-on
   With the boot copy switched on only for fast and PRECHARGE, its two 80 um native input gates on
   out took charge from the held capacitor each time it started: at tt out dipped 11 mV at the start
   of PRECHARGE and was still 2.2 mV low when the pass switch closed, so hold read a step of -0.58%.
   Fix: the boot copy runs whenever en is high (about 10 uA at tt; function reads 113.7 uA against
   the 140 uA row), so out never sees it start. hold at tt then read +0.24%.

Tracking began with half the pass switch still on
   track was gated by pass_b, one inverter ahead of pass, so the pass switch's nfet half was still on
   for about a nanosecond while the first copy began to track, and out fell by 0.5 mV at the refresh
   entry (waveform of a hold deck with a 30 us period, tt). Fix: track is gated by pass_off, an
   inverter after pass. hold at ss_hot and ff_hot read the same step with and without it, and it was
   not run at tt on its own.

Refresh step at 125 C from a tone routed through RESET
   At ss_hot and ff_hot hold still read -1.38% after the boot copy was fixed. The waveform at ss_hot
   showed out held within 0.8 mV through the refresh, then settling 4.6 mV lower: the plan routes
   the inputs through RESET, the full-scale tone drove iout, and the first copy's hold node rose
   45 mV above its zero, which the 3 us of HOLD and ZERO, at the copy's 1.5 us time constant at
   ss_hot, did not take back. Fix: a refresh cuts the inputs from its first RESET cycle. The first
   sequence still routes them through RESET, where the pins' common mode is set up.

Charge error of the simulator read as settling and drift at ff_hot
   With the faster settings, startup_tone and restart read -1.73% and -2.33% at ff_hot (whole sign-off
   run). The waveform showed the fast mode working (ctop within 0.1 mV of out when fast fell) and out
   rising by 0.17 mV/us for the 40 us after READY; the same deck at reltol 1e-5 rose by 0.02 mV/us and
   read -0.32%. So it is the integration's charge error on the floating gates under a full-scale 10 MHz
   tone, as in the entry above, which grows at ff, 125 C. Fix: startup_tone, restart and hold run at
   reltol 1e-5 (option in the deck). hold at ff_hot then read a drift of -0.05% and a step of -0.20%,
   where it read +0.51% and -0.81% at 1e-4.

hold_record: the 3 ms readings overlapped the full-scale tone
   The records read out and the gates over 1 us from READY + 3000 us, which ended at 3020.35 us, but
   the full-scale tone for the last reading of full scale began at 3020 us, so the 3 ms figures of the
   first make hold run took in the tone's start (the pair's gates split by 9 mV, the residual rose).
   Fix: the tone begins at 3025 us. The records were not run again after the fix; the 3 ms column of
   that run is void.

Refresh step at ss_hot: the first zero short of settled
   After the entries above hold still read -1.35% at ss_hot (reltol 1e-5), and the residual row read
   +1.65% there. The 3 ms records showed why: with the refresh running the residual at ss_hot fell from
   1.63% at 0.1 ms to 0.23% at 1 ms, so the zero taken at a refresh was the better one, and the step
   was the refresh correcting the first zero. The first copy settles from its precharge only in HOLD
   and ZERO, 3 us at a 1.5 us time constant at ss_hot. Fix: ZERO lasts 35 cycles and SETTLE 85 (60 of
   them fast), so READY stays 18.3 us after en. A hold deck built with ZERO at 35 read a step of
   -0.27% and a zero-input output of 1.5 mV (0.43% of full scale) at ss_hot. In the CI run named in
   the README, with the new lengths, hold_step reads -0.27% and the residual 0.46% at ss_hot.

Zero block: first zero at -40 C with a +3 sigma residual
   blk_zero with the replica's current 50 nA low (25 nA at iout, about 3 sigma) left -6.0% of full scale
   after the first zero at ss_cold and -5.7 to -6.1% at the cold 1.98 V crossings, with ZERO at 20 and at
   35 cycles alike (two attempts). The first copy's hold node stayed at its ZERO level until 18 to 19 us:
   the replica diode node dr was still at 1.74 V at 9.2 us and slewed down at about 0.14 V/us while the
   bench's 110 nA source discharged it. Cause, found on the third attempt: the bench, not the copier. In
   the detector the servo holds dr at dref, and the bias block's start-up and the servo pull dref, dr and
   dpair to their levels within about 2.5 us of en; the bench drove each diode node from a fixed current
   that only rose with the supply, and put the error on the replica, which the servo does not let stray.
   The whole detector with the pair's current 50 nA high and 50 nA low (zero_skew_high, zero_skew_low at
   ss_cold) leaves 0.33% and 0.17% after the first zero, with both hold nodes within 0.05 mV of their
   values at 40 us. Fix: blk_zero puts the error on the pair, stands in for the servo with 10 uA/V from
   dr - dref added to the replica's and the pair's currents, and gives dref 2 uA for the first
   microsecond of RESET as the bias block's start-up does. It then reads hold_err_mv 0.005 and a first
   zero of 0.34% / 0.16% at ss_cold, the same as the whole detector, and at most 0.65% at the crossings
   (Crossings of the specification's ranges, Results); the drift figures at ss_hot and ff_hot moved by under 0.01% per ms.
   These are signoff sim runs on the sources of commit 75fd2ab: blk_zero on the schematic of mirror, zero
   and averager, zero_skew on schematic blocks around the extracted fg_core.

CI wall time: what the simulator options can give
   Clean-clone CI took 1496 to 2159 s on 8 cores, about 16,000 CPU-seconds of benches in the slowest
   run, nearly half of it in startup_tone, restart and hold (gear at reltol 1e-5, about 1 ns a step
   under the 10 MHz tone). Runs of the CI decks of 9188dfb (schematic blocks around the extracted
   fg_core) with one option changed, restart at ff_hot unless named (settle_pct; seconds of one core):

   - gear 1e-5, as in CI: -0.35%, 377 s. Maximum step 20 ns instead of 10 ns: the same, 365 s.
     Trap 1e-5: -0.07%, 298 s. Trap 3e-5: -0.35%, 196 s. Trap 1e-4: -4.7%, 146 s. Gear 3e-5: -0.49%,
     293 s. Gear with trtol 20: -0.09%, 408 s.
   - bypass=1 on every device: the offset deck (tt, seed 1) ran 29% faster, eq_mv 20.26 to 20.35 mV,
     and restart with trap 3e-5 read -0.11% in 154 s; but hold with trap 3e-5 read a drift of -1.84%
     and a step of +1.14% at ff_cold, and -1.75% and +0.59% at ff, -40 C, 1.98 V, res and cap high,
     where the same run without bypass reads 0.13% and -0.14% (gear 1e-5: 0.10% and -0.14%). Not
     used.
   - The clock's four breakpoints a cycle make 85% of the time steps of a quiet run (offset: 19,466
     accepted steps with the clock, 1,662 with it stopped). 2 ns edges saved 15% there and nothing
     under a tone, and the plan asks for 200 ps edges. A clock from a B source has no breakpoints and
     cut the offset deck by 60%, but the sequencer's bridge then takes edges at time points that the
     simulator may reject, and d_cosim reported "time reversal" 2 to 38 times a run. Not used.

   Fix: startup_tone, restart and hold run with trap at reltol 3e-5. In the clean-clone run on 75fd2ab
   they took 2,800 CPU-seconds together (7,500 in the run before), their rows were met at every corner,
   and CI took 1321 s.

Zero block's bench: the step was the pass switch's kick, and two halves in one circuit wandered
   blk_zero printed a refresh step of 0.66% of full scale at ff_hot, where the whole detector reads
   -0.21% (hold). The bench took the step as the extreme of out in the 20 us after the exit, which is
   the pass switch's kick of a few ns when it closes, not a change of the reading: the same deck read
   -0.18% / -0.17% at ff_hot with out averaged over 200 ns windows against the microsecond before the
   entry, as the hold row reads it. Once the bench took the sequencer's state lengths and the test
   buffer's boot copy (two test buffers, one for each half), a second problem showed. With both halves
   in one circuit at reltol 1e-4 the positive half's tracked hold node wandered by about 1 mV through
   ZERO, its first zero read -0.21% in one run and +1.00% in a second run of the same deck at tt, and a
   run took 14 to 20 minutes, with more than half of its time steps in the 10 us after en fell. Either
   half alone took 30 s and read +0.31% and +0.17%. Fix: the bench runs one half at a time, the pair's
   error at +3 sigma and then -3 sigma, and reads the step from 200 ns averages. Each half's figures
   then agree at reltol 1e-4 and 1e-5 within 0.01% of full scale at tt, ss_hot and ff_hot, and the step
   reads -0.14%, -0.17% and -0.19% there (hold in the CI run that the README names: -0.15%, -0.21%,
   -0.21%). These are signoff sim runs of blk_zero on the schematic of mirror, zero, averager, bias and
   testbuf (circuits of an intermediate state of these sources, not kept as a commit).

Integration settings read the 10 MHz rows wrong
   Under gear at reltol 1e-4 the 10 MHz rows read low: the full scale by 4.4 mV at tt, bandwidth by 0.21 dB and
   twopoint by 0.21 dB at ss_hot, and the model's agreement 0.2 dB high. Trap at 3e-5 had been taken for
   startup_tone, restart and hold, but at ff_hot it still read startup_tone at -0.53% against -0.06% at reltol
   1e-5. The causes differ. A level follows the truncation error of the steps, a drift follows the Newton error
   that every step leaves on the floating gates, so a 2 ns step made startup_tone worse (-0.20%). Fix: each bench
   sets its own option from the accuracy study (Integration accuracy on the floating gates). The drift benches run
   reltol 1e-5 with xtrtol 21, which keeps the steps of reltol 3e-5 and costs no more.

Zero block drawn: the track edges reached the held gates through the switches
   The first drawing of the zero block ran each sample switch's track gate and each dummy's track_b gate
   up about 14 um of stub beside the switch's iout or rep stub, 0.5 to 1 um away (1.45, 1.38, 1.37 and
   0.86 fF between rep, iout and the two lines). track_b rises one inverter delay before track falls, so
   its edge pushed charge into iout and rep while both sample switches were still closed, the charge ran
   on to the held gates, and the dummies over-cancelled, B more than A. The block's own row zero_hold
   read -0.69 mV at ff_hot against its 0.5 mV (the schematic -0.15 mV). Slow edges under the wiring load
   were the first guess: moving the track logic next to the copies cut track and track_b from 28 to
   20 fF and gave -0.54 mV, and two other bus orders gave -0.79 and -0.96 mV. Deleting only the four
   coupling capacitors from the extraction left every corner within 0.03 mV. Fix: track and track_b run just above vss, so the stubs are 7 um
   and the four couplings half as large. zero_hold now reads +0.05 to +0.19 mV (signoff run of
   etaquad_zero, extracted).

Drawn blocks beyond the latch-up distance
   Magic's LU.2 and LU.3 flagged diffusion more than 15 um from a tap in three of the drawn blocks: the
   mirror's 20 um single-finger upper devices, the op-amp's 16 um load pfets (22 um from the n-tap) and
   the zero block's current-limit stack (24 um from the p-tap). Fix: tap segments between the mirror's
   columns and a tap strip under its top track, an inner tap strip of each kind on the channel side of
   the op-amp's rows, and a p-tap of the stack's own.

Zero block drawn: a gate via on the substrate tap
   A gate's via sat 0.4 um above its poly pad and touched the p-tap's li, which shorted cas_bias and rep
   to vss in LVS. Fix: every gate via sits on its pad, and the routing channel starts 1.4 um above the row.

Device probes lost on the extracted blocks
   linearity printed the output cascode's V_SD less V_DSAT, and servo the op-amp tail's V_DS less
   V_DSAT, both read from the schematic's device names. The extraction renumbers the devices, so once the
   mirror and the op-amp were drawn those probes would have voided the runs. Fix: the two benches print
   V_SD and V_DS alone (cascode_vsd_mv, tail_mv), and the V_DSAT figures stand on the schematic.

Zero block drawn: rep coupled to the control lines of one sequence only
   With the first drawing of the zero block extracted, the whole detector's residual at tt moved from
   +0.30% to -0.03% of full scale and the hold step from -0.09% to +0.28%, and at ff_hot the step read
   +0.50% with every drawn block extracted, on its limit. rep's bus sat high in the routing channel, so
   its risers crossed the control buses: 0.30 fF to az, 0.27 fF to hold_zero, 0.54 fF to precharge and
   0.43 fF to pre_b (3 fF to rst_on). az and hold_zero fall on one edge at start-up, and precharge
   rises on the az edge only in a refresh, both while the twin's sample switch is still closed, so the
   charge drawn from rep lands on b_gate. iout had almost none of that coupling, and the twin cannot
   cancel an error that only one copy sees. Removing those capacitors from the extraction put back most
   of both moves. Fix: iout and rep are the two lowest buses, under the vss bus on the substrate tap;
   the logic sits past the replica diode; control gates that must pass rep or iout cross in met3 over
   a vss met2 plate, since a bare met3 crossing still coupled 0.05 to 0.16 fF. Every coupling of rep and
   iout to az, hold_zero, precharge, pre_b, rst, rst_b and en is now under 0.005 fF. With the zero block
   alone extracted the residual reads +0.26% and the hold step -0.11% at tt (schematic +0.30% and
   -0.09%).

Averager drawn: the switch drivers' buses beside out and res_end
   In the first drawing of the averager hold_b's bus lay beside res_end's (1.86 fF) and fast_b's beside
   out's (2.08 fF). The hold switch's edge kicked out and the resistor by about half a mV at each
   refresh, which moved the hold step at tt from -0.09% to -0.34%, and fast's edge 6 us before READY
   left a tail that read as drift (-0.036% against 0.0015%). Fix: a static bus (boot, outref or vss)
   between the drivers' outputs and out, ctop and res_end, out's top-plate strap over the static buses,
   and every line stopped at its own link, so the links of out and res_end cross no switching line.
   hold_b now couples 0.22 fF to out and 0.05 fF to res_end, fast_b 0.29 fF to out, and with the
   averager alone extracted the drift reads -0.001% and the step -0.25% at tt.

Averager drawn: the hold switch 35 um of wire away from res_end
   The hold switch sat in the transistor row, so res_end ran 37 um on met2 from the resistor's head to
   it and along a bus, 10 fF in all, 2.6 fF of it beside out's link. That wire is on the floating side
   of the switch: while hold is high res_end charges to V(out) from the held capacitor, and at the exit
   it pulls out down again through its coupling, about 0.017% of full scale per fF. With the averager
   alone extracted the dip after a refresh exit read -0.32% at ff_hot against -0.14% on the schematic,
   and became the hold step's worst window (the schematic's is the late settle, +0.18%). Removing
   res_end's capacitors from the extraction gave back the schematic's figures at ss_hot and ff_hot, and
   the gate drive's couplings moved nothing. Fix: the switch sits at res_end's head with a substrate
   tap of its own, and the long wire down to the row carries outref, which the host drives. res_end
   now carries 0.65 fF.

Planted circuit faults no longer reached the simulated netlist
   Once the op-amp and the mirror were drawn, their extractions replaced their schematics in every bench,
   so the two circuit faults, which patched only the schematics, changed nothing that was simulated and
   were not caught. Fix: each fault patches the schematic and the layout script alike, as a slip in
   the design's numbers would reach both, and the sign-off rebuilds the layout before it runs the row.
   The Miller capacitor's slip is now 46 um instead of 64 um (a 6.4 um unit cannot hold the layout's
   top-plate tab), and the pair diode loses a whole self-cascode unit, whose column holds dummies.

Zero block drawn: the replica diode in another finger unit than the copies
   The copies were drawn in W = 1 um fingers (A B B A), the replica diode that precharges both hold
   nodes as one W = 6 um finger. The kit's models give a W = 1 finger another current per width than a
   W = 6 one, so the precharge level no longer matched the level a copy needs, and at ss_hot, where I0
   is about 0.1 uA on 1.2 pF, tracking did not settle from it within ZERO. With the zero block alone
   extracted the residual at ss_hot read 0.78% against 0.43% on the schematic; merging the copies'
   fingers in the extracted netlist gave 0.50%, and removing every capacitor group at most 0.04%.
   Fix: the replica diode is six W = 1 um fingers and its cascode six W = 4 um fingers, the copies' own
   units. The residual at ss_hot then reads 0.47%.

Tester buffers' phase margin at ss, -40 C, 1.6 V with low passives
   The sign-off corners pair slow transistors with high resistors and capacitors only. With both low at
   ss, 1.6 V and -40 C, the atout copy on the tester's 20 pF at 0.3 V read 51.2 degrees in testbuf_loop,
   under the 55 of the stability row, with 16.9 dB of gain margin. The low Miller capacitors and
   degeneration resistors lift the unity gain to 647 kHz, while the class-AB output stage, at 4 uA in
   each output device, puts its pole on 20 pF near 1.2 MHz. Fix: a 100 kOhm res_high_po in series with
   each Miller capacitor, the degeneration resistor's own size, whose zero near 2 MHz gives 63.6 degrees
   and 33 dB of gain margin there. On the loop bench alone, 50 kOhm gave 57.6 degrees, and the Miller
   capacitors moved to the cascodes' sources gave 82.6 degrees with only 7.8 dB of gain margin.
