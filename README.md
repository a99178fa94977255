# Etaquad

Etaquad is the signal-strength detector for the IF strip of our SKY130 receiver. It takes a differential tone of
60 to 600 mV peak at up to 10 MHz and gives a DC level proportional to the tone's mean square, V(out) - V(outref),
which the AGC loop reads. A test mode routes a DC test bus to the same inputs, so a production tester can take the
square law from two DC points.

The core is a floating-gate differential squarer. Two floating-gate source followers (MA, MB) attenuate each input by
about one half through equal MIM capacitors, and a class-B pair of two-input floating-gate nfets (M1, M2) takes one
input on its gate and the other follower on its source, so that I1 + I2 = (beta/2)(k_eq (V1 - V2))^2. A replica (MR,
two unit devices) sits on the source of MS, a floating-gate copy of the followers with both capacitors on vba, and a
two-stage Miller op-amp servos the pair's bias node vb so that each gate sits just above threshold. The replica's
current is subtracted from the output. A cascode mirror carries the pair's current into an RC averager with its pole
near 50 kHz. A twin current copier stores the zero-input residual at every enable and every refresh and subtracts
it. The gates are pseudo-floating: an nfet_01v8 reset switch ties each of the six to its return node while rst is
high, and its off leakage is the only DC path afterwards. All six floating gates have the same switch, the same two
1.12 pF MIM capacitors and the same diffusion on the gate side, so their leakage droop is nearly common and the servo
cancels it. Their MOS gate area differs: 14.4 um² on each pair gate, 28.8 um² on the replica's gate, which carries both
MR units, and 6 um² on each follower's, against 2.24 pF of MIM on every gate.

```
 inp,inn ──┐                 ┌──────────── fg_core (drawn) ──────────┐
 atbp,atbn ┴─ inmux ─ in_p ──┤ MA, MB followers ─ sa, sb              │
   (lvt T-gate +      in_n ──┤ M1, M2 class-B pair ─ dpair ───────────┼─ mirror ─ iout ─ zero ─ out ─ averager ─ outref
    native nfet)             │ MS follower ─ sr, MR replica ─ dr ─────┼─┐   (k = 1/2,      (twin       (500 kOhm,
                             │ 6 reset switches (rgb, rga)           │ │    minus k*I_MR)   copier)     6.4 pF, fast)
                             └───────────────────────────────────────┘ │
 ibias ─ bias (follower sinks, vba, 2*Ith into dref, nbias)               out, outref ─ testbuf ─ atout, atref, boot
 servo_amp: dr against dref ─ vb          rstboost: rgb = vb + vdd, rga = vba + vdd while rst is high
 clk, rst_n, en, test ─ etaquad_seq (SystemVerilog) ─ rst eq az hold hold_zero clear fast precharge sel_norm sel_test ready
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.6 to 1.98 V |
| inp, inn | in | signal, common mode vdd/2, 60 to 600 mV peak differential |
| atbp, atbn | in | analog test bus, used in test mode |
| ibias | in | 10 uA sourced by the host while en is high; the host removes it while en is low |
| out | out | averaged output, read against outref |
| outref | in | AGC reference, held by the host at 0.3 V |
| atout, atref | out | tester copies of out and outref in test mode, high impedance otherwise; rated for 20 pF and 10 MOhm each |
| clk | in | 10 MHz |
| rst_n | in | asynchronous reset of the sequencer, active low |
| en | in | enable; low powers every bias down and returns the sequencer to OFF at once |
| test | in | 1 routes the test bus to the squarer |
| ready | out | output valid |

## Sequence

After en rises, the sequencer starts the bias and servo with the gates tied to their returns (RESET, 40 cycles), cuts
and shorts the inputs at their common mode (EQUALIZE, 10), releases the gates (HOLD, 10), lets both copiers settle
(ZERO, 35) and lets the averager settle (SETTLE, 85) before READY. Both copiers track from the start of RESET, from
hold nodes precharged by a diode replica while rst is high. For the first 60 cycles of SETTLE three of the averager's
four capacitor units follow out through the boot buffer (fast), so with out unloaded a tone present at enable
settles within SETTLE. The averager is shorted to outref in OFF and RESET, so each sequence settles from the zero.
READY rises 18.3 us after en at every corner. A change of test restarts the sequence at RESET with the new routing. en
low is taken asynchronously: a dropout shorter than a clock still drops READY and restarts the sequence.

Every figure in this README is for out unloaded. A load on out is not sped up by the fast phase and settles after
READY with the averager's time constant, so with a capacitive load on out the output at READY can miss the -1 to 1%
of the startup_tone and restart rows at the slow corners.

In normal mode the sequencer refreshes the gates and both copiers every 200 us (REFRESH_PERIOD = 2000 cycles, a
parameter of etaquad_seq). A refresh runs RESET to ZERO with out held, ready kept high and the inputs cut from its
first cycle, then PRECHARGE (50 cycles), in which the boot buffer, which runs whenever en is high, drives iout to
V(out) and the inputs are routed again before the pass switch closes. The sequence then returns to READY without
SETTLE, 14.5 us after the refresh began, so out is held for 14.5 us of every 214.5. Test mode has no refresh, since each DC
point is read within 20 us of its step.

Operating notes for the host:
- While EQUALIZE to ZERO run (5.5 us), and in a refresh from its first RESET cycle to ZERO (9.5 us in every 214.5 us
  of normal mode), both input paths are open, so the pins and the test bus see only the switches' off leakage, and
  the equalize switch shorts the squarer's inputs behind the open switches.
- A pin or test-bus line may be parked anywhere from 0 V to vdd; a parked pin draws at most 0.17 uA, at ff, 125 C
  (row parked_pin).

## Results

Five blocks are drawn (`make layout`): fg_core, mirror, servo_amp, zero and averager. Each passes Magic's and
KLayout's DRC and matches its schematic in netgen, and its capacitance-only extraction replaces its schematic in every
bench of `signoff/etaquad.toml`. inmux, testbuf, bias and rstboost are still schematics with estimated wire loads, so
the sign-off prints every row as "met on the schematic". The figures come from the clean-clone run of `.ci/run` on
commit 0e57abd (empty HOME, 8 cores), in which every configuration ended SIGNOFF PASS: `signoff/etaquad.toml` with
every row met and the servo, model and logic faults caught, `signoff/etaquad_core.toml` and the four block
configurations with DRC, LVS, extraction, their own rows and the two layout faults caught, and
`signoff/etaquad_crossing.toml` with its one row. Every figure in the table
below comes from that run with the five blocks extracted, except the sequencer's rows (seqbench, flow), which simulate
no analog block. Corners: tt (1.8 V, 27 C), ss_hot (1.6 V, 125 C, res and cap high), ff_cold (1.98 V, -40 C, res and
cap low), ss_cold (1.6 V, -40 C, res and cap high), ff_hot (1.98 V, 125 C, res and cap low).

The configuration sets reltol 1e-4, gear, KLU, trtol 7 and a 10 ns maximum step. A floating gate keeps the
simulator's error, so every bench that reads a 10 MHz level or a drift under the tone sets its own option, from the
accuracy study in doc/accuracy.rst (`make accuracy`): function, typ and twopoint run trap at reltol 3e-5, bandwidth,
tempco and the model's detector run trap at 1e-5, and startup_tone, restart and hold run trap at 1e-5 with xtrtol 21,
which keeps the steps of reltol 3e-5 and tightens only the Newton tolerance that the drift follows. Each chosen
setting leaves its figure within a tenth of its margin of the tightest run (trap at 1e-6 or 3e-6). Gear at 1e-4 had
read the 10 MHz rows up to 0.21 dB low, the full scale 4.4 mV low and startup_tone at ff_hot -0.53% against -0.06%.

| Row | Limit | tt | ss_hot | ff_cold | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|---|
| Full scale V(out) - V(outref), 600 mV at 10 MHz | >= 400 mV at tt | 420 mV |  |  |  |  | function |
| Exponent, 150 to 600 mV at 10 MHz | 1.8 to 2.2 | 1.941 | 1.957 | 1.912 | 1.914 | 1.989 | function |
| Supply current with full scale, vdd and ibias | <= 140 uA at tt | 113.8 uA |  |  |  |  | function |
| Deviation from the fitted square law, 60 to 600 mV | <= 6% | 1.43% | 0.82% | 1.58% | 2.28% | 0.61% | linearity |
| Residual at zero input | -2 to 2% | 0.30% | 0.45% | 0.46% | 0.26% | 0.31% | residual |
| 10 MHz against 100 kHz output, equal amplitude | -1 to 1 dB at ss_hot, ff_cold |  | -0.19 dB | -0.13 dB |  |  | bandwidth |
| Two-point prediction of the 10 MHz output at atout - atref | -1 to 1 dB | -0.04 dB | -0.16 dB | 0.00 dB | 0.05 dB | -0.13 dB | twopoint |
| Servo phase margin, worse of gates tied and released | >= 55 deg | 71.6 deg | 75.3 deg | 67.8 deg | 82.4 deg | 62.5 deg | servo |
| Test buffers' and boot copy's phase margin, worst load and level | >= 55 deg | 78.1 deg | 80.9 deg | 72.0 deg | 76.3 deg | 70.7 deg | testbuf_loop |
| READY after enable | <= 20 us | 18.32 us | 18.32 us | 18.32 us | 18.32 us | 18.32 us | startup |
| Zero-input output at READY against 30 us later | -1 to 1% | -0.01% | 0.00% | -0.02% | 0.00% | -0.02% | startup |
| Full-scale tone from before enable, out unloaded: READY against 40 us later | -1 to 1% | -0.06% | -0.42% | -0.04% | -0.22% | -0.06% | startup_tone |
| Test to normal mode with a full-scale tone, out unloaded: READY against 40 us later | -1 to 1% | -0.07% | -0.42% | -0.04% | -0.22% | -0.07% | restart |
| READY after a change of test | <= 20 us | 18.32 us | 18.32 us | 18.32 us | 18.32 us | 18.32 us | restart |
| READY falls on a 50 ns en dropout (1 if it fell) | 1 | 1 | 1 | 1 | 1 | 1 | dropout |
| READY again after a 50 ns en dropout | <= 20 us | 18.37 us | 18.37 us | 18.37 us | 18.37 us | 18.37 us | dropout |
| Standby current into vdd, ibias removed | <= 1 uA at tt | 0.02 uA | 0.09 uA | 0.01 uA | 0.01 uA | 3.36 uA | standby |
| Output drift over one 200 us refresh period | -0.5 to 0.5% | 0.03% | 0.12% | 0.04% | 0.07% | -0.22% | hold |
| Output step after a refresh exit | -0.5 to 0.5% | -0.13% | -0.22% | 0.20% | -0.23% | 0.28% | hold |
| Largest current into a parked pin | <= 1 uA | 0.000 uA | 0.005 uA | 0.000 uA | 0.000 uA | 0.167 uA | blk_inmux |
| Model against transistors, 300 mV peak at 10 MHz | -0.5 to 0.5 dB | 0.02 dB | 0.12 dB | -0.02 dB | 0.10 dB | -0.01 dB | model |
| k_eq of the model | 0.45 to 0.6 | 0.501 | 0.496 | 0.553 | 0.543 | 0.505 | model_pair |
| Mirror ratio of the model | 0.45 to 0.55 | 0.516 | 0.513 | 0.518 | 0.508 | 0.523 | model_pair |
| Sequencer bench failures, self-checking run and Icarus reset test | 0 | 0 |  |  |  |  | seqbench |
| Routing violations of the sequencer, stock OpenROAD flow | 0 | 0 |  |  |  |  | flow |
| Worst slack at the flow's slow and fast corners, 5% derate | >= 0 ns | 0.231 ns slow, 0.096 ns fast |  |  |  |  | flow |

The same loop as testbuf_pm, at ss, 1.6 V and -40 C with low resistors and capacitors, a crossing that the sign-off
corners leave out, reads 63.6 deg against 55 deg in the same run (row testbuf_pm_crossing of
`signoff/etaquad_crossing.toml`, testbuf as a schematic). The offset row, the equivalent DC differential input at zero
input (the rms of a tone, whose peak is √2 larger), reads 30.1 mV at 3 sigma about the mean of 30 fixed mismatch seeds
at tt against 40 mV in the same run, with the five blocks extracted. The stretch row
tempco, the gain change from 0 to 85 C at tt, reads -25.4% against its 25% and is missed; gear at reltol 1e-4 had read
-24.0%. A blank cell is a corner that the row does not state. The standby current is stated at tt (row standby); at
the other corners it is printed against the same budget as the stretch row standby_corners; at ff_hot it reads 3.36
uA, over 1 uA, and which devices draw it was not broken down.

`make mismatch` records the offset beyond typical and the buffers' offsets, 30 seeds each, and the datasheet has the
whole record. The ss_hot offset comes from signoff sim on the sources of commit 0e57abd with the five blocks
extracted. The other three come from an intermediate state of these sources, not kept as a commit, with schematic
blocks around the extracted fg_core.

| Figure | Corner | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Limit |
|---|---|---|---|---|---|---|
| Equivalent DC differential input at zero input (offset) | ss_hot | 28.7 mV | 4.3 mV | 15.8 mV | 41.6 mV, missed | 40 mV, stated at tt |
| Equivalent DC differential input at zero input (offset) | ff_hot | 26.5 mV | 1.8 mV | 21.0 mV | 32.0 mV | 40 mV, stated at tt |
| Full-scale tone from before enable (startup_tone) | tt | -0.09% | 0.27% | -0.91% | 0.72% | -1 to 1% |
| Two-point prediction (twopoint) | tt | -0.10 dB | 0.25 dB | -0.84 dB | 0.64 dB | -1 to 1 dB |

The tt records ran the decks as they were before the accuracy study: twopoint under gear at 1e-4, which puts its mean
about 0.05 dB low, and startup_tone under trap at 3e-5, which reads as the present setting does at tt.

The test buffers' two nulling resistors take mismatch draws of their own, which shifts the draw of every device after
them. On the sources just before them the same 30 seeds read 47.7 mV at ss_hot and 29.2 mV for the offset row at tt.
With the two resistors in the netlist and the Miller capacitors wired to the gates as before, each sample reads within
0.03 mV of the design's (41.6 and 30.1 mV). The resistors themselves move the offset by less than 0.03 mV, and the 6
mV between the two draws at ss_hot is the spread of a 30-seed record.

On the intermediate state's draws, rerunning the three worst ss_hot seeds with one block's mismatch at a time shows
that the boot copy's offset moves the ss_hot figure most (8.4 of the 10.4 mV that mismatch adds to the worst of them),
then the zero copier and the mirror, then fg_core's followers. The two tester buffers, the switches and the MIM
capacitors move it by less than 0.05 mV. The boot copy reaches out only through the averager's fast mode, so its
likely path is the step with which the three capacitor units rejoin out when fast falls, 2.5 us before READY; that
path was not run on its own.

The refresh period is 200 us of READY (REFRESH_PERIOD = 2000 cycles); a refresh holds out for 14.5 us, and both hold
rows (drift over one period, step after a refresh exit) are met at every corner. The records of `make hold` are given
below.

`make hold` ran on the sources of commit 6555e2f, whose circuits and sequencer are those of the CI run above (signoff
sim hold_record at ss_hot and ff_hot, zero input, reltol 1e-4, schematic blocks around the extracted fg_core).
Residual at zero input, % of full scale, at 0.1, 1 and 3 ms after READY:

| Case | ss_hot 0.1 ms | ss_hot 1 ms | ss_hot 3 ms | ff_hot 0.1 ms | ff_hot 1 ms | ff_hot 3 ms |
|---|---|---|---|---|---|---|
| refresh running | 0.45 | 0.23 | 0.15 | 0.38 | 0.37 | 0.21 |
| refresh stopped | 0.44 | 0.41 | 0.37 | 0.38 | 0.24 | 0.22 |
| five mismatch seeds, refresh running | 0.41 to 0.47 | 0.15 to 0.30 | 0.04 to 0.23 | | | |
| refresh stopped, pair 50 nA high | | | | 0.55 | 1.38 | 3.21 |
| refresh stopped, pair 50 nA low | | | | 0.19 | -1.09 | -3.00 |

The last two rows ran on the circuits of an intermediate state of these sources, not kept as a commit (the same
cases as `make hold`, run alone at ff_hot, schematic blocks around the extracted fg_core). The pair's current is skewed by 50 nA (25 nA at iout, about 3 sigma) as in
zero_skew_high and zero_skew_low.

With the refresh stopped all six gates droop alike, by 3.3 and 9.8 mV at ss_hot and by 4.1 and 12.3 mV at ff_hot at 1
and 3 ms (MR within 0.2 mV of M1). The nominal design holds its zero within 0.41% of full scale for 3 ms at both hot
corners. With a 3 sigma pair error at ff_hot the twin copier's two currents differ, their common droop no longer
cancels, and the zero holds within the residual row's 2% for 1 ms but not for 3 ms: without a refresh the hold time
is 1 ms at 3 sigma. With the refresh running the
input-side gates (M1, M2, MA, MB) read 9 to 10 mV (ss_hot) and 15 to 16 mV (ff_hot) above their READY level at 1 and 3
ms, while MR and MS stay within 0.5 mV. The shift is common to both inputs and leaves the residual within 0.45%. Its
cause was not found by a run; a refresh cuts the inputs from its first RESET cycle, so the gates are sampled against
input nodes that float for 9.5 us at 125 C, which could account for it.

![Hold records](doc/hold.png)

The plot is drawn by `tools/plot_hold.py` from the records above.

The datasheet is doc/datasheet.rst: design, pins, operating conditions, the electrical table at the five corners
with each figure's source and run, the model and its parameters, the test procedure, refresh, standby and what is
not met.

![Square law at the five corners](doc/square_law.png)

The dots are the linearity runs on transistors (a clean-clone CI run on commit 3cc3b67, whose figures the run above
repeats, extracted fg_core), the lines the model's record in 5 mV steps (`make model-linearity` on the parameters of
`make model`, commit 37067c9, whose pair and averager fits equal the CI run's); the right panel shows each one's
deviation from its own fitted c·A². The plot is drawn by `tools/plot_square_law.py`.

### Layout

Each drawn block is one short gdstk script in `layout/`, on the layer table and shapes of `layout/sky130.py`. Each has
a configuration of its own, `signoff/etaquad_BLOCK.toml` (fg_core's is `signoff/etaquad_core.toml`), with DRC, LVS,
the extraction and one row read from a short bench of that block alone on its extraction. Figures are from the CI run
on 0e57abd, least to greatest over the five corners.

| Block | Size (um) | Matching drawn | Own row, limit | Figure |
|---|---|---|---|---|
| fg_core | 162.6 x 83.7 | devices and capacitor units point-symmetric about the row's centre, the six reset switches mirrored at the centre between dummies | core: exponent of the function deck around the core alone, 1.8 to 2.2 | 1.914 to 1.976 |
| mirror | 95.2 x 51.7 | lower units D FD1 RD1 PD1 PO1 RO1 PD2 RD2 FD2 D, so the three diodes share the centroid and the copies sit either side of it; each upper unit above its lower one; the sink's halves side by side between dummies | mirror_ratio: change of iout over a 2 uA step of the pair current, 0.45 to 0.55 | 0.498 to 0.517 |
| servo_amp | 143.6 x 64.7 | input pair D M1 M2 M2 M1 D and degeneration D R1 R2 R2 R1 D in common centroid; load mirror mirrored between dummies; Miller capacitor beside the output pfets | servo_amp_pm: phase margin as a unity-gain follower on 9 pF, at least 55 deg | 104.1 to 119.3 deg |
| zero | 136.8 x 67.3 | copies A B B A between dummies and the replica diode in the same finger unit, their switches mirrored about the axis, hold capacitors mirrored under them; iout and rep below the vss bus, away from the control lines | zero_hold: held step of copy A less copy B when tracking ends, -0.5 to 0.5 mV | -0.045 to 0.083 mV |
| averager | 150.5 x 40.4 | four 124.4 um res_high_po segments between two dummies; four capacitor units in one row on one bottom plate; the hold switch at res_end's head, the clear switch in the row | averager_pole: pole of R and C, at least 35 kHz (the 20 us read holds 4.4 time constants) | 37.3 to 64.7 kHz |

The planted layout faults are fg_core_layout_swapped_replica_units (two capacitor units of the replica gates
swapped) and mirror_layout_swapped_output_unit (the output copy's lower unit swapped with a reference diode unit);
LVS catches both. `tools/plot_layout.py BLOCK` draws these pictures from the GDS through the klayout module:

![fg_core](doc/fg_core_layout.png)
![mirror](doc/mirror_layout.png)
![servo_amp](doc/servo_amp_layout.png)
![zero](doc/zero_layout.png)
![averager](doc/averager_layout.png)

Against the same benches with the four new blocks as schematics with their estimated wire loads (the CI run on
ce09913), the extraction moves two rows by more than a tenth of their margin, both read by hold:

- The step after a refresh exit reads +0.20% at ff_cold and +0.28% at ff_hot against -0.14% and -0.21%. At ff_hot the
  schematic without its estimated wire loads already reads +0.18% (a slow settle about 20 us after the exit, where
  with the loads the early dip had been the worst window), and the extracted zero block adds 0.11% (signoff sim of
  hold with one block extracted at a time; ff_cold was not broken down). At ss_cold the step moved by 0.03%, toward
  zero (-0.23% against -0.26%).
- The drift over one period reads -0.22% at ff_hot against -0.03%, at zero input. The extracted zero block puts 2.34
  um² of junction on each hold node against 0.61 um² in the schematic, so both hold nodes droop by 21 mV in a period
  instead of 6.4 mV, and the twin cancels a common droop only as far as the two copies match. About half of that
  area is the dummy switch's source carrying the whole node's area a second time in the extracted netlist, which
  looks like a double count by the extraction (read from the netlist, not from the extractor's source); the rest is
  real, since each end of a hold node is its own contacted diffusion. With the zero block alone extracted, on the
  drawing before the replica diode's fix, the drift read -0.13% at ff_hot, and setting those six devices' areas to
  the schematic's gave -0.02%. The row is met, and the drawing was left as it is.

Three drawing faults that moved figures further were found this way and fixed (doc/failures.rst): the zero block's rep
coupled to control lines that switch in one sequence only, its replica diode drawn in another finger unit than the
copies, and the averager's res_end wired 35 um on the floating side of the hold switch.

Design-review figures from the run above: the output cascode's V_SD at 600 mV is at least 440 mV, at ss_cold
(linearity, cascode_vsd_mv), and the op-amp tail's V_DS 226 mV there (servo, tail_mv). Their margins over V_DSAT need
the schematic's device names; on the schematic (CI run on ce09913) they were 369 mV and 181 mV. The test buffer
settles 20 pF in 1.58 us at tt (blk_testbuf, signoff sim on the sources of 0e57abd, schematic), longer than the 1 us
budget of the plan. Its offset mismatch shows in the startup_tone and twopoint records above. The crossings of the
specification's ranges (`make crossings`) are recorded in doc/crossings.rst. Their first run found two cases at -40 C.
The zero block's first zero with the residual forced to +3 sigma left -6% of full scale in its bench; the cause was
the bench, whose mirror inputs started from fixed currents, and with the inputs started as the detector starts them it
leaves at most 0.65% at the crossings (schematic of mirror, zero and averager), while the whole detector with the same
error on the pair (zero_skew_high and zero_skew_low, signoff sim at ss_cold on the sources of 75fd2ab, schematic
blocks around the extracted fg_core) leaves 0.33% and 0.17% with both hold nodes within 0.05 mV of their final values.
The boot copy's offset is 11.6 and 17.4 mV at the two cold crossings, and the rows it serves (startup_tone, restart,
hold) are met there (signoff sim on the sources of 75fd2ab, schematic blocks around the extracted fg_core).

CI wall time on 8 cores: 1957 s (32.6 minutes) in the clean-clone run on 0e57abd above, with 249 CPU-minutes in all,
so the machine is busy from start to end, and the aim of 30 minutes is missed. Two earlier clean-clone runs, whose
benches were these less the crossing configuration (90 s of one core), took 1607 s (207 CPU-minutes, 61b1e66) and
1860 s (239 CPU-minutes, 3888ea3), so the aim is not met steadily and stands in `signoff/pending`. The four block
configurations and the extraction of four more blocks cost about 36 CPU-minutes over the run on ce09913 (1426 s, 171
CPU-minutes), which had fg_core alone drawn. bandwidth and tempco could go back to trap at reltol 3e-5, which the
accuracy study allows; that was not tried. The options tried for CI time are in doc/failures.rst.

Every configuration ends SIGNOFF PASS. `signoff/pending` holds one row of the project's own, the CI wall time above.

## Model

`model/etaquad.va` is a continuous-time Verilog-A model of the whole detector, compiled with OpenVAF. Each pair device
carries (beta/2)·u²/(1 + theta·u), where u is the EKV interpolation 2·n·UT·ln(1 + exp(w/(2·n·UT))) of the overdrive
w = ±k_eq·(V1 - V2) + vbias. The mirror carries kmirror times the pair's current less the standing current to the
averager, modelled by rout, one pole and the residual voffset. The sequencer's controls act on it through smooth
levels, so the same model runs under the sequencer in seqbench.

The bench `model` (`make model`, and a row at every corner in CI) runs three block runs at the corner through the
sign-off's models and cells, and fits every parameter from one of them (`etaquad/model.py`):

| Run | Blocks | Parameters |
|---|---|---|
| pair | inmux, fg_core, rstboost, bias, servo_amp, mirror; DC staircase of V1 - V2 from -600 to 600 mV after the gates are released | beta, n, theta, vbias from the pair's current; k_eq = (dVG + n·dVS)/2 from the gate and follower voltages; kmirror from iout |
| averager | averager with a 1 uA current step | rout, pole |
| detector | whole detector, zero input after READY, then 300 mV peak at 10 MHz | voffset; the transistor output that the model is compared with |

It writes the parameters to params.json and params.inc in its run folder, simulates the model at 300 mV peak and 10
MHz, and prints agree_db. The own rows model_keq (0.45 to 0.6) and model_kmirror (0.45 to 0.55) bound two fitted
figures that the design fixes by ratios. They read the bench model_pair, the same pair run and fit alone, so that the
planted fault mirror_pair_diode_one_unit (the pair diode drawn with one of its two units) does not rerun the whole
detector at every corner; the fault moves kmirror to 0.88 to 0.90 and fails the second row (signoff sim in a patched
copy: model at tt and ss_cold, model_pair at ss_hot, ff_cold and ff_hot).
The parameters at the five corners are in the datasheet.

Records on the fitted model, too long for CI (run on the parameters of `make model`, commit 37067c9):

| Record | Target | Result |
|---|---|---|
| Linearity, 60 to 600 mV in 5 mV steps at 1 MHz | `make model-linearity` | worst deviation from the fitted c·A² 1.52% (tt), 0.70% (ss_hot), 1.66% (ff_cold), 1.84% (ss_cold), 0.29% (ff_hot) of full scale |
| Output against frequency, 100 kHz to 50 MHz at 300 mV | `make model-frequency` | flat within 0.003 dB at every corner: the model has no input bandwidth; the transistors lose 0.2 to 0.4 dB at 10 MHz (bandwidth row) |
| Gain from -40 to 125 C at tt, 300 mV at 10 MHz | `make model-temperature` | 3.23, 2.74, 2.48, 2.05, 1.81 V/V² at -40, 0, 27, 85, 125 C; -25.4% from 0 to 85 C; transistors within 1.5% of the model at each temperature |

![Model records](doc/model_records.png)

## Sequencer bench and flow

`make seqbench` (the bench seqbench and the row seq_bench) runs etaquad_seq in Icarus through d_cosim around the
Verilog-A model, with no transistors. The product build runs for 73 us: enable, a 50 ns en dropout, then a change to
test mode and back. A build with REFRESH_PERIOD = 50 runs for 75 us: two refreshes, a change of test during the second,
then test-mode READY with no refresh. The controls are sampled once a clock and compared in every cycle with the
sequence table in `etaquad/sequence.py`, which also gives each state's length; HOLD and ZERO look the same at the
outputs, so their sum is checked. The bench also checks READY within 20 us of each start, the restart at RESET with
the new routing, the refresh (145 cycles with ready high, precharge in the last 50, no SETTLE after it), and on the
model that out stays within 1 mV while held and within 1 mV of outref while cleared. An Icarus testbench
(`tests/rtl/etaquad_seq_reset_tb.sv`) holds rst_n low with each state of en and test and fails on any unknown output.
The planted fault seq_en_synchroniser_only (en taken through its synchroniser only) gives 750 failures (command run by
hand in a patched copy).

`make flow` takes the sequencer through the kit's stock OpenROAD flow (sky130hd) with `flow/run.sh`, in build/flow.
The RTL is read by slang at 25% core utilisation, and the flow repairs and reports two corners: ss at 100 C, 1.60 V
and ff at -40 C, 1.95 V, the nearest Liberty files that the kit has to the specification's corners. The SDC sets a
100 ns clock with a 5% early and late derate and treats rst_n, en and test as asynchronous (a 5 ns bound, no hold
check). `etaquad/flow.py` reads the routing log and a slack report written for each corner in the final report's
session, and prints violations, slack_slow_ns and slack_fast_ns.

## Use

On a fresh clone these two commands each work as the first one typed. The Makefile makes the Python environment
in build/venv from requirements.txt on first use, for every target that runs Python:

```
make typ        # whole detector at typical with a 600 mV peak 10 MHz tone: output level and READY time
make test       # pytest cases of the measurement code
```

Required tools: ngspice 45 with XSPICE d_cosim and OSDI, OpenVAF, Icarus Verilog, Magic, netgen, Yosys with slang,
OpenROAD and its flow scripts under `$FLOW_HOME`, GNU make, Python 3 with numpy, scipy, pytest, gdstk and matplotlib,
the SKY130 kit under `$PDK_ROOT`, and the sign-off command `signoff`. `signoff run signoff/etaquad.toml` (every
block, with the five drawn blocks extracted), `signoff run signoff/etaquad_core.toml` and the four `signoff run
signoff/etaquad_BLOCK.toml` (each drawn block alone, with DRC, LVS and its own row) are the project's sign-off, and the
last line of each is its verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make tables     # gm/ID tables at the five corners and the sizes taken from them
make layout     # draws fg_core, mirror, servo_amp, zero and averager into build/gds (gdstk); signoff checks and extracts them
make model      # block runs, fit, OpenVAF model against the transistors at every corner (build/run-model)
make testmode   # test mode at tt: two DC points at atout - atref, the 10 MHz prediction and the measured output
```

`make testmode` runs the twopoint bench at tt: the sequencer pulses the gate resets, routes the test bus to the
squarer, counts the settling clocks and raises READY (ready_us), the tester reads +300 mV and -300 mV at atout - atref
20 us after each step from zero (o_plus_v, o_minus_v), and the bench prints the 10 MHz output predicted from them
(predicted_v), the measured output at 300 mV peak (o_tone_v) and their ratio (err_db).

Other targets: `make model-linearity`, `make model-frequency`, `make model-temperature` (records on the fitted model),
`make seqbench`, `make flow`, `make inmux-ron` (input switch on-resistance at ss_cold and ss_hot), `make cmstep`
(common-mode step after the zero), `make hold` (3 ms hold records at ss_hot and ff_hot), `make crossings` (each
block's own bench and the buffers' loop at the crossings of the specification's ranges, through
`tools/crossings.toml`), `make accuracy` (each row's bench at its worst corner under tighter integration settings,
doc/accuracy.rst), `make mismatch` (30-seed records beyond typical and the ss_hot offset's sensitivity by block,
through `tools/mismatch.toml`), `make signoff`. `tools/plot_layout.py BLOCK` draws doc/BLOCK_layout.png from the GDS
through the klayout module (`$PYTHON_EXE tools/plot_layout.py mirror`).

`.ci/run` builds the sequencer for d_cosim and the layout, runs the tests and the whole sign-off on every configuration
in `signoff/` side by side, and prints `signoff/pending`.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block, and the top cell `etaquad` |
| rtl/ | the sequencer `etaquad_seq` |
| model/ | the Verilog-A model |
| flow/ | the OpenROAD flow's configuration, constraints and script for the sequencer |
| benches/ | ngspice decks of the rows; benches/blocks/ holds each block's own bench |
| etaquad/ | Python measurement code: square-law fit, two-point predictor, gm/ID tables, tempco and hold runners, model fit and records, sequence table and its checker, flow report reader, mismatch records |
| tests/ | pytest cases; tests/cases/ holds the logs they read, tests/faults/ the planted faults, tests/rtl/ the reset test |
| layout/ | the gdstk script that draws fg_core |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review table, design failures, crossings, integration accuracy, plots |
| tools/ | plot scripts, the crossings and mismatch configurations, the accuracy study |
