Etaquad datasheet
=================

Etaquad is a square-law signal-strength detector for the IF strip of a SKY130 receiver. A differential tone of 60 to
600 mV peak at up to 10 MHz gives a DC level V(out) − V(outref) proportional to the tone's mean square, which the AGC
loop reads. In test mode a production tester drives two DC points on the analog test bus and predicts the tone
response from them.

Design
------

The squarer is a floating-gate differential pair. Two floating-gate source followers (MA, MB) couple each input and
the bias vba through equal MIM capacitors, so each follower carries about half of its input. The class-B pair M1, M2
takes one input on its gate and the other follower on its source, so its gate overdrive is k_eq·(V1 − V2) with k_eq
near 1/2 and only one device conducts for each sign. The pair current is then (β/2)(k_eq(V1 − V2))², with a smooth
turn-on near zero and some mobility reduction at full scale.

A replica (MR, two unit devices) sits on the source of MS, a floating-gate copy of the followers with both
capacitors on vba. A two-stage Miller op-amp servos the pair's bias node vb until MR carries twice the reference
current, so each pair gate sits just above threshold at every corner. A cascode mirror carries the pair's current
at a ratio of 1/2 into the output node and subtracts the replica's current. A twin current copier stores the
remaining zero-input current at every enable and every refresh and subtracts it. An RC averager of res_high_po and
cap_mim_m3_1 with its pole near 50 kHz turns the current into the output voltage. For the first 6 µs of the settle
phase before READY, three of its four capacitor units follow out through a third buffer, the boot copy (fast), so a
tone present at enable settles by READY. A load on out is not sped up by the fast phase and settles after READY with
the averager's time constant, so with a capacitive load on out the output at READY can miss the ±1% of the
full-scale tone rows at READY at the slow corners.

The floating gates are pseudo-floating: an nfet_01v8 reset switch ties each of the six gates to its return node
while rst is high, and its off leakage is the only DC path afterwards. All six floating gates have the same switch,
the same two 1.12 pF MIM capacitors and the same gate-side diffusion, so their leakage droop is nearly common and the
servo cancels it. The MOS gate area differs: 14.4 µm² on each pair gate, 28.8 µm² on the replica's gate (both MR
units) and 6 µm² on each follower's. The
sequencer refreshes the gates and the copiers every 200 µs in normal mode.

.. code-block:: text

    inp,inn ──┐                 ┌──────────── fg_core (drawn) ──────────┐
    atbp,atbn ┴─ inmux ─ in_p ──┤ MA, MB followers ─ sa, sb              │
                         in_n ──┤ M1, M2 class-B pair ─ dpair ───────────┼─ mirror ─ iout ─ zero ─ out ─ averager ─ outref
                                │ MS follower ─ sr, MR replica ─ dr ─────┼─┐
                                │ 6 reset switches (rgb, rga)           │ │
                                └───────────────────────────────────────┘ │
    ibias ─ bias (follower sinks, vba, 2·Ith into dref, nbias)           out, outref ─ testbuf ─ atout, atref, boot
    servo_amp: dr against dref ─ vb          rstboost: rgb = vb + vdd, rga = vba + vdd while rst is high
    clk, rst_n, en, test ─ etaquad_seq ─ rst eq az hold hold_zero clear fast precharge sel_norm sel_test ready

Pins
----

=============  =========  ==============================================================================
Pin            Direction  Description
=============  =========  ==============================================================================
vdd, vss       supply     1.6 to 1.98 V
inp, inn       in         signal, common mode vdd/2, 60 to 600 mV peak differential, up to 10 MHz
atbp, atbn     in         analog test bus, routed to the squarer in test mode
ibias          in         10 µA sourced by the host while en is high, removed by the host while en is low
out            out        averaged output, read against outref
outref         in         AGC reference, held by the host at 0.3 V
atout, atref   out        tester copies of out and outref in test mode, high impedance otherwise;
                          rated for 20 pF ∥ 10 MΩ each
clk            in         10 MHz
rst_n          in         asynchronous reset of the sequencer, active low
en             in         enable; low powers every bias down and returns the sequencer to OFF at once
test           in         1 routes the test bus to the squarer
ready          out        output valid
=============  =========  ==============================================================================

Operating conditions
--------------------

===================================  =========================================
Supply                               1.6 to 1.98 V
Temperature                          −40 to 125 °C
Clock                                10 MHz
Input                                60 to 600 mV peak differential, 100 kHz to 10 MHz, through 1 kΩ a side
Output load                          out unloaded in every figure (Design); outref held at 0.3 V by the host;
                                     atout, atref 20 pF ∥ 10 MΩ
===================================  =========================================

Electrical characteristics
--------------------------

Corners: tt (1.8 V, 27 °C), ss_hot (1.6 V, 125 °C, res and cap high), ff_cold (1.98 V, −40 °C, res and cap low),
ss_cold (1.6 V, −40 °C, res and cap high) and ff_hot (1.98 V, 125 °C, res and cap low). Minimum and maximum are over
the corners that the row states, typical is tt. Full scale is the output at 600 mV peak in the same run.

Sources:

- *extracted*: fg_core, mirror, servo_amp, zero and averager extracted from their layouts (capacitance only),
  inmux, testbuf, bias and rstboost as schematics with junction areas and estimated wire loads, the sequencer in
  Icarus through d_cosim;
- *extracted core*: fg_core alone extracted and the other blocks as schematics with junction areas and estimated
  wire loads, for the records made before the other four blocks were drawn;
- *model*: the Verilog-A model, its parameters fitted at each corner from block runs.

Runs: **CI** is the clean-clone run of `.ci/run` on commit 0e57abd, in which every sign-off configuration ended
SIGNOFF PASS; it ran every row below at its corners, the model's agreement included. The benches that read a 10 MHz
level or a drift under the tone set their own integration options (Integration accuracy on the floating gates).
**make model** is `make model` on the sources of commit 37067c9 (build/run-model), whose pair and averager fits the
CI run repeats (its voffset and agreement came from a detector run under gear at 1e-4), and **make model-*** are the
model records from its parameters.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 14 12 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Source
     - Run
   * - Full scale V(out) − V(outref), 600 mV peak at 10 MHz
     -
     - 420 mV
     -
     - ≥ 400 mV at tt
     - extracted
     - CI, function
   * - Exponent of the output law, 150 to 600 mV at 10 MHz
     - 1.912
     - 1.941
     - 1.989
     - 1.8 to 2.2
     - extracted
     - CI, function
   * - Exponent, function deck around the extracted fg_core alone
     - 1.914
     - 1.940
     - 1.976
     - 1.8 to 2.2
     - extracted
     - CI, core
   * - Deviation from the fitted square law, 60 to 600 mV (7 tones at 1 MHz)
     - 0.61%
     - 1.43%
     - 2.28%
     - ≤ 6% of full scale
     - extracted
     - CI, linearity
   * - Deviation from the fitted square law, 60 to 600 mV in 5 mV steps at 1 MHz
     - 0.29%
     - 1.52%
     - 1.84%
     - (record)
     - model
     - make model-linearity
   * - Residual at zero input
     - 0.26%
     - 0.30%
     - 0.46%
     - within ±2% of full scale
     - extracted
     - CI, residual
   * - Equivalent DC differential input at zero input (the rms of a tone, whose peak is √2 larger), 3σ of 30
       fixed mismatch seeds at tt
     -
     - 30.1 mV
     -
     - ≤ 40 mV
     - extracted
     - CI, offset
   * - 10 MHz against 100 kHz output, 300 and 600 mV, ss_hot and ff_cold
     - −0.19 dB
     -
     - −0.13 dB
     - within ±1 dB
     - extracted
     - CI, bandwidth
   * - 10 MHz prediction from two test-mode DC points at atout − atref
     - −0.16 dB
     - −0.04 dB
     - 0.05 dB
     - within ±1 dB
     - extracted
     - CI, twopoint
   * - Supply current, vdd and ibias, full-scale input
     -
     - 113.8 µA
     -
     - ≤ 140 µA at tt
     - extracted
     - CI, function
   * - Standby current into vdd, en low, ibias removed
     - 0.011 µA
     - 0.016 µA
     - 3.36 µA (ff_hot)
     - ≤ 1 µA at tt
     - extracted
     - CI, standby
   * - Gain change from 0 to 85 °C at tt
     -
     - −25.4% (missed)
     -
     - within ±25% (stretch)
     - extracted
     - CI, tempco
   * - Servo phase margin, worse of gates tied and released
     - 62.5°
     - 71.6°
     - 82.4°
     - ≥ 55°
     - extracted
     - CI, servo
   * - Phase margin of the tester buffers and the boot copy, worst of six loads and three input levels
     - 70.7°
     - 78.1°
     - 80.9°
     - ≥ 55°
     - schematic
     - CI, testbuf_loop
   * - Same, at ss, 1.6 V, −40 °C with low resistors and capacitors
     - 63.6°
     -
     -
     - ≥ 55°
     - schematic
     - CI, etaquad_crossing
   * - READY after enable
     - 18.32 µs
     - 18.32 µs
     - 18.32 µs
     - ≤ 20 µs
     - extracted
     - CI, startup
   * - Output at READY against 30 µs later, zero input
     - −0.02%
     - −0.01%
     - 0.00%
     - within ±1%
     - extracted
     - CI, startup
   * - Output at READY against 40 µs later, full-scale tone from before enable, out unloaded
     - −0.42%
     - −0.06%
     - −0.04%
     - within ±1%
     - extracted
     - CI, startup_tone
   * - Same, after a change from test to normal mode, out unloaded
     - −0.42%
     - −0.07%
     - −0.04%
     - within ±1%
     - extracted
     - CI, restart
   * - READY after a change of test
     - 18.32 µs
     - 18.32 µs
     - 18.32 µs
     - ≤ 20 µs
     - extracted
     - CI, restart
   * - READY again after a 50 ns en dropout (READY falls at every corner)
     - 18.37 µs
     - 18.37 µs
     - 18.37 µs
     - ≤ 20 µs
     - extracted
     - CI, dropout
   * - Output drift over one 200 µs refresh period
     - −0.22%
     - 0.03%
     - 0.12%
     - within ±0.5%
     - extracted
     - CI, hold
   * - Output step after a refresh exit, full-scale tone
     - −0.23%
     - −0.13%
     - 0.28%
     - within ±0.5%
     - extracted
     - CI, hold
   * - Largest current into a parked input or test-bus pin
     - 0.000 µA
     - 0.000 µA
     - 0.167 µA
     - ≤ 1 µA
     - extracted
     - CI, blk_inmux
   * - Model against transistors, 300 mV peak at 10 MHz
     - −0.02 dB
     - 0.02 dB
     - 0.12 dB
     - within ±0.5 dB
     - model and extracted
     - CI, model

Every transistor figure of the CI run holds the five drawn blocks, the rows that the specification states on the
schematic or on transistors (offset, twopoint, supply) included. The figures of the core row come from
`signoff/etaquad_core.toml`, and those of the four blocks' own rows from their configurations (Layout), all of which
ended SIGNOFF PASS in the CI run. The pair and averager fits of `make model` and of the CI run are equal.

Layout
------

Five blocks are drawn, each by a short gdstk script in ``layout/`` on the shared layer table of
``layout/sky130.py``, and each has its own sign-off configuration with DRC (KLayout and Magic), LVS (netgen), a
capacitance-only extraction and one row read from a short bench of that block alone on its extraction. The figures
are from the CI run, worst corner first, all on the extracted layout.

==========  ============  ========================================================  ==============  ============
Block       Size, µm      Own row                                                   Limit           CI, extracted
==========  ============  ========================================================  ==============  ============
fg_core     162.6 × 83.7  exponent of the function deck around the core alone       1.8 to 2.2      1.914 to 1.976
mirror      95.2 × 51.7   change of iout over a 2 µA step of the pair current       0.45 to 0.55    0.498 to 0.517
servo_amp   143.6 × 64.7  phase margin as a unity-gain follower on 9 pF             ≥ 55°           104.1° to 119.3°
zero        136.8 × 67.3  held step of copy A less copy B when tracking ends        ±0.5 mV         −0.045 to 0.083 mV
averager    150.5 × 40.4  pole of R and C with the hold switch closed               ≥ 35 kHz        37.3 to 64.7 kHz
==========  ============  ========================================================  ==============  ============

The matching that each drawing holds is listed in the design review (Drawn blocks). The four other blocks (inmux,
testbuf, bias, rstboost) are schematics with estimated wire loads.

.. image:: fg_core_layout.png
.. image:: mirror_layout.png
.. image:: servo_amp_layout.png
.. image:: zero_layout.png
.. image:: averager_layout.png

Mismatch
--------

The offset row is stated at typical. `make mismatch` runs the same 30 fixed seeds of the offset bench at ss_hot and
ff_hot, and 30 seeds of startup_tone and twopoint at tt, whose figures carry the offsets of the boot copy and the
tester buffers. The startup_tone and twopoint rows that it adds (`tools/mismatch.toml`) are stretch rows and gate
nothing. The ss_hot offset comes from `signoff sim` on the sources of commit 0e57abd with the five blocks extracted.
The other figures below come from `signoff sim` on an intermediate state of these sources before the accuracy study
(not kept as a commit; the earlier fg_core drawing), with the schematic blocks around the extracted fg_core.

The offset bench reads the equivalent input as the DC differential input on the test bus that gives the output at
zero input, with the gain taken from its ±300 mV DC points. A tone of that rms gives the same output, so a tone's
peak is √2 larger than the figures below.

=======================================================  ======  ======  =====  =========  =========  =====  ======
Figure                                                   Corner  Mean    σ      Mean − 3σ  Mean + 3σ  Limit  Result
=======================================================  ======  ======  =====  =========  =========  =====  ======
Equivalent DC differential input at zero input, mV       ss_hot  28.71   4.30   15.80      41.61      ±40    missed
Equivalent DC differential input at zero input, mV       ff_hot  26.50   1.84   20.98      32.02      ±40    met
Output at READY against 40 µs later, full-scale tone, %  tt      −0.092  0.272  −0.908     0.724      ±1     met
10 MHz prediction from two test-mode DC points, dB       tt      −0.101  0.247  −0.841     0.639      ±1     met
=======================================================  ======  ======  =====  =========  =========  =====  ======

At ss_hot mean + 3σ is 41.6 mV, over the 40 mV that the specification states at typical. The samples there range
from 16.8 to 37.2 mV, and at ff_hot from 22.5 to 30.3 mV. At tt the startup_tone samples range from −0.67% to 0.61%
and the twopoint samples from −0.57 to 0.38 dB. Those two figures were not run with mismatch at the other corners.
The records ran the decks as they were before the accuracy study set their options: startup_tone under trap at reltol
3e-5, which reads −0.03% at tt on the nominal design as the present setting does (CI runs on 75fd2ab and ce09913),
and twopoint under gear at 1e-4, which reads −0.09 dB there against −0.04 dB under the present trap at 3e-5, so its
mean is about 0.05 dB low and its spread stands.

The test buffers' two nulling resistors take mismatch draws of their own, which shifts the draw of every device
after them. On the sources just before them the same 30 seeds read 47.72 mV at ss_hot (mean 26.19 mV, σ 7.18 mV) and
29.2 mV for the offset row at tt. With the two resistors in the netlist and the Miller capacitors wired to the gates
as before, each sample reads within 0.03 mV of the design's. The resistors themselves move the offset by less than
0.03 mV, and the 6 mV between the two draws at ss_hot is the spread of a 30-seed record.

To find what moves the ss_hot figure, the three worst seeds of the intermediate state (16, 5 and 26, at 39.30, 38.61
and 34.09 mV) were rerun with `.param mismatch_factor=0` inside some blocks of their netlist (the sensitivity step
of `make mismatch`). The kit still draws every device's number, so the other devices keep their draws, and the
factor set to 1 in every block gives the sign-off's figures to all digits. With no mismatch anywhere the figure is
28.24 mV, the systematic part. The table gives the change against that with one block's mismatch alone (one block
on), and what removing one block's mismatch takes from the full sample (one block off), in mV for seeds 16, 5 and
26.

==================================  ====================  ====================
Block                               One block on          One block off
==================================  ====================  ====================
all blocks                          11.06, 10.37, 5.86
testbuf boot copy (XBOOT)           2.28, 8.36, 4.80      1.81, 7.30, 5.02
zero                                1.66, 0.99, 2.58      2.75, 0.89, 1.97
mirror                              2.73, 1.68, −1.01     4.26, 1.67, −1.00
fg_core                             1.99, −0.22, −1.21    3.32, −0.30, −1.35
fg_core followers (MA, MB, MS)      1.46, −0.60, −0.72    2.58, −0.84, −0.73
fg_core pair (M1, M2)               0.37, 0.43, −0.17     0.72, 0.51, −0.16
fg_core replica (MR1, MR2)          0.04, −0.04, −0.41    0.08, −0.05, −0.40
bias                                0.92, 0.31, 0.04      1.64, 0.40, 0.10
servo_amp                           −0.38, 0.03, 0.53     −0.65, −0.35, 1.19
==================================  ====================  ====================

The boot copy's offset moves the ss_hot figure most, by 8.4 of the 10.4 mV that mismatch adds to seed 5. The zero
copier and the mirror come next, then fg_core, whose followers move it more than the pair does. The two tester
buffers, the other blocks (inmux, rstboost, averager, testbuf_bias) and fg_core's reset switches and MIM capacitors
move it by less than 0.05 mV. For the study the boot copy was given a subcircuit of its own, and each device of an
fg_core group was wrapped in place in a one-device subcircuit that sets its own factor. Neither changes a draw. The
changes do not add exactly, because the figure goes as the square root of the output at zero input.

Model
-----

The model (`model/etaquad.va`, compiled with OpenVAF) reads like its equations. For each pair device, with
w = ±k_eq·vd + vbias and UT the thermal voltage,

.. code-block:: text

    u = 2·n·UT·ln(1 + exp(w / (2·n·UT)))
    I = (β/2)·u² / (1 + θ·u)
    iout = kmirror·(I(+) + I(−) − 2·I(vbias))
    V(out) − V(outref) = rout·iout + voffset, through one pole τ

The routing, equalize, reset, hold, clear and fast controls act on it through smooth levels, so it runs under the
sequencer. `make model` runs three block runs at each corner and fits each parameter from one of them:

- the pair run (input switches, fg_core, rstboost, bias, servo and mirror, with a DC staircase of V1 − V2 from −600
  to +600 mV after the gates are released) gives β, the slope factor n, θ and vbias from the pair's current, k_eq
  from the gate and follower voltages (k_eq = (ΔVG + n·ΔVS)/2 per volt of input), and kmirror from the current at
  iout;
- the averager driven by a 1 µA step gives rout and the pole;
- the whole detector with zero input after READY gives voffset, and the same run with a 300 mV peak 10 MHz tone is
  the transistor figure that the model is compared with.

=========  =======  =======  =======  =======  =======
Parameter  tt       ss_hot   ff_cold  ss_cold  ff_hot
=========  =======  =======  =======  =======  =======
β, µA/V²   124.3    141.7    120.8    110.3    179.6
k_eq       0.501    0.496    0.553    0.543    0.505
n          1.36     1.32     1.65     1.57     1.39
θ, 1/V     1.65     3.17     1.12     0.97     4.08
vbias, mV  −14.2    −50.9    −7.2     0.0      −70.5
kmirror    0.516    0.513    0.518    0.508    0.523
rout, kΩ   500.0    585.1    428.3    535.2    468.0
voffset    1.20 mV  1.46 mV  2.17 mV  1.40 mV  0.82 mV
pole, kHz  49.0     37.4     64.7     40.9     59.1
agree, dB  0.02     0.12     −0.02    0.10     −0.01
=========  =======  =======  =======  =======  =======

The parameters are those of the model bench in the CI run on 0e57abd, whose detector run takes trap at reltol 1e-5.
Under gear at 1e-4 the same run had read the transistor output at ss_hot 0.2 dB lower (agree 0.29 dB).

β and θ trade against each other in the fit: at 125 °C the fit puts a larger θ against a larger β, so the pair's
low-field β is not a physical mobility figure there. The products that set the output (β·k_eq², θ·k_eq, n·UT/k_eq)
are what the fit determines. The model has no input bandwidth, so its output against frequency is flat within
0.003 dB from 100 kHz to 50 MHz (`make model-frequency`); the transistors lose 0.2 to 0.4 dB at 10 MHz (bandwidth
row). From −40 to 125 °C at tt the model's gain at 300 mV falls from 3.23 to 1.81 V/V², 25.4% from 0 to 85 °C, and
the transistors' output in the same runs lies within 1.5% of it (`make model-temperature`).

.. image:: square_law.png

The dots are the linearity runs on transistors (CI), the lines the model's record in 5 mV steps
(`make model-linearity`); the right panel is each one's deviation from its own fitted c·A².

.. image:: model_records.png

Test procedure
--------------

With test high, the sequencer runs the same start-up as in normal mode (gate reset, equalize, hold, zero, settle)
with the test bus routed to the squarer, and raises READY 18.3 µs after en. The tester then drives +300 mV on the
test bus, returns to zero for 30 µs, and drives −300 mV, reading atout − atref 20 µs after each step from zero. The
10 MHz output at 300 mV peak is predicted as (o₊ + o₋)/4, since the mean of the two points cancels a linear term and
a tone's mean square is half its peak squared. There is no refresh in test mode. `make testmode` runs this sequence
through the whole detector at tt and prints both DC points, the prediction and the measured 10 MHz output. In its run
on the sources of commit 6555e2f (extracted core) READY rose 18.32 µs after en, the DC points read 225.7 mV (+300 mV)
and 222.9 mV (−300 mV), and they predict 112.2 mV against 111.0 mV measured at 300 mV peak and 10 MHz (−0.09 dB).

Refresh and hold
----------------

In normal mode the sequencer refreshes the gates and both copiers every 200 µs of READY (REFRESH_PERIOD = 2000
cycles). A refresh holds out for 14.5 µs, with ready kept high. Over one period the output moves by at most 0.22% of
full scale (−0.22% at ff_hot), and the step after a refresh exit is at most 0.28% (+0.28% at ff_hot), from the hold
bench at every corner in the CI run (Electrical characteristics). The 3 ms records of
`make hold` (sources of commit 6555e2f, extracted core) give the residual at zero input at 0.1, 1 and 3 ms after READY:

============================  ==================  ==================
Case                          ss_hot              ff_hot
============================  ==================  ==================
refresh running               0.45, 0.23, 0.15    0.38, 0.37, 0.21
refresh stopped               0.44, 0.41, 0.37    0.38, 0.24, 0.22
five seeds, refresh running   0.41 to 0.47,
                              0.15 to 0.30,
                              0.04 to 0.23
stopped, pair 50 nA high                          0.55, 1.38, 3.21
stopped, pair 50 nA low                           0.19, −1.09, −3.00
============================  ==================  ==================

(% of full scale). The two skewed cases ran on the circuits of an intermediate state of these sources, not kept as a
commit, the pair's current 50 nA high or low (about 3σ). Without the refresh all six gates droop alike, by 9.8 mV
(ss_hot) and 12.3 mV (ff_hot) in 3 ms. The nominal design holds its zero within 0.41% of full scale for 3 ms at both
hot corners, but with a 3σ pair error at ff_hot it holds within the residual row's 2% for 1 ms only, so the hold time
without a refresh is 1 ms at 3σ.

The first zero needs no refresh to be complete: with the pair's current 50 nA high or low (25 nA at iout, about 3σ)
it leaves 0.33% and 0.17% of full scale at ss_cold, with both hold nodes within 0.05 mV of their final values at the
end of ZERO (schematic blocks around the extracted core, `signoff sim` of zero_skew_high and zero_skew_low on the
sources of commit 75fd2ab).

.. image:: hold.png

Standby
-------

With en low and the host's ibias removed, the current into vdd is 0.014 µA at tt and 3.36 µA at ff, 125 °C, over
the 1 µA budget there.

Sequencer
---------

The sequencer routes to the digital flow as well: in the stock OpenROAD flow on sky130hd at 10 MHz with a 5% derate
it routes with no violation, with a worst slack of 0.23 ns at the slow corner and 0.10 ns at the fast corner, both
on hold (CI, bench flow, which `make flow` also runs; the slow and fast Liberty files are ss at 100 °C, 1.60 V and ff
at −40 °C, 1.95 V, the kit's nearest to the specification's corners). Its self-checking bench around the model and
its Icarus reset test report no failure (CI, bench seqbench, which `make seqbench` also runs), and the planted logic
fault (en taken through its synchroniser only) fails that bench.

Not met
-------

- The standby current at ff, 125 °C is 3.36 µA, over the 1 µA stated at tt.
- The gain changes by −25.4% from 0 to 85 °C at tt, over the ±25% of the stretch row (tempco, trap at reltol 1e-5;
  gear at 1e-4 had read −24.0%).
- The equivalent DC differential input at zero input (the rms of a tone) reaches 41.6 mV at mean + 3σ of 30 seeds at
  ss_hot, over the 40 mV stated at typical (Mismatch).
- The test buffer settles 20 pF in 1.58 µs at tt, longer than the 1 µs planned; the twopoint row is met (blk_testbuf,
  `signoff sim` on the sources of 0e57abd, schematic).
