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
high, and its off leakage is the only DC path afterwards. All six floating-gate devices have the same switch, the same
capacitance and the same diffusion on the gate side, so their leakage droop is common and the servo cancels it.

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
four capacitor units follow out through the boot buffer (fast), so a tone present at enable settles within SETTLE.
The averager is shorted to outref in OFF and RESET, so each sequence settles from the zero. READY rises 18.3 us after
en at every corner. A change of test restarts the sequence at RESET with the new routing. en low is taken
asynchronously: a dropout shorter than a clock still drops READY and restarts the sequence.

In normal mode the sequencer refreshes the gates and both copiers every 200 us (REFRESH_PERIOD = 2000 cycles, a
parameter of etaquad_seq). A refresh runs RESET to ZERO with out held, ready kept high and the inputs cut from its
first cycle, then PRECHARGE (50 cycles), in which the boot buffer, which runs whenever en is high, drives iout to
V(out) and the inputs are routed again before the pass switch closes. The sequence then returns to READY without
SETTLE, 14.5 us after the refresh began, so out is held for 14.5 us of every 214.5. Test mode has no refresh, since each DC
point is read within 20 us of its step.

Operating notes for the host:
- While EQUALIZE to ZERO run (4 us), the routed source is shorted by the equalize switch through its own source
  resistance, and the inputs float from the pins.
- A pin or test-bus line may be parked anywhere from 0 V to vdd; a parked pin draws at most 5 nA at 125 C.

## Results

fg_core is drawn (`make layout`), passes Magic's and KLayout's DRC, matches the schematic in netgen, and its
capacitance-only extraction (436 fF of wiring, 13,601 um2) replaces the schematic in every bench of
`signoff/etaquad.toml`; the other blocks are schematics with estimated wire loads. The figures below come from the
clean-clone run of `.ci/run` on commit f6af111 (2026-12-24, `signoff run signoff/etaquad.toml` and `signoff run
signoff/etaquad_core.toml`), except where a row names another run. That CI run did not finish within the session:
the rows after twopoint in the table were taken from single `signoff sim signoff/etaquad.toml BENCH --corner CORNER`
runs on the same netlists while the design was closed, named in the last column. Corners: tt (1.8 V, 27 C), ss_hot
(1.6 V, 125 C, res and cap high), ff_cold (1.98 V, -40 C, res and cap low), ss_cold (1.6 V, -40 C, res and cap high),
ff_hot (1.98 V, 125 C, res and cap low).

| Row | Limit | tt | ss_hot | ff_cold | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|---|
| Full scale V(out) - V(outref), 600 mV at 10 MHz | >= 400 mV at tt | 423 mV | | | 561 mV | 309 mV | function |
| Exponent, 150 to 600 mV at 10 MHz | 1.8 to 2.2 | 1.936 | | | 1.914 | 1.995 | function |
| Exponent around the drawn core alone | 1.8 to 2.2 | 1.840 to 1.995 over the five corners | | | | | core (etaquad_core, SIGNOFF PASS) |
| Supply current with full scale, vdd and ibias | <= 140 uA at tt | 103.6 uA | | | | 109.2 uA | function |
| Deviation from the fitted square law, 60 to 600 mV | <= 6% | 1.43% | 1.57% | 1.59% | 2.58% | 0.65% | linearity |
| Residual at zero input | -2 to 2% | 0.30% | 1.65% | 0.47% | 0.24% | 0.40% | residual |
| Equivalent input at zero input, 30 samples | -40 to 40 mV at tt | mean 24.0 mV, 3 sigma 3.7 mV | | | | | offset |
| Two-point prediction of the 10 MHz output at atout - atref | -1 to 1 dB | 0.03 dB | -0.57 dB | | | | twopoint |
| Servo phase margin, gates tied / released | >= 55 deg | 71.6 / 84.2 | 75.2 / 86.5 | 67.8 / 81.6 | 82.3 / 91.8 | 62.6 / 77.8 | servo (signoff sim, all corners) |
| READY after enable | <= 20 us | 18.32 us | | | 18.32 us | 18.32 us | startup (signoff sim) |
| Zero-input output at READY against 30 us later | -1 to 1% | 0.13% | | | 0.10% | 0.18% | startup (signoff sim) |
| Full-scale tone from before enable: READY against 40 us later | -1 to 1% | -0.22% | | | -2.57% (listed) | | startup_tone (signoff sim) |
| Test to normal mode with a full-scale tone: READY against 40 us later | -1 to 1% | -0.18% | | | -2.56% (listed) | | restart (signoff sim) |
| READY again after a 50 ns en dropout | <= 20 us | 18.37 us | | | 18.37 us | 18.37 us | dropout (signoff sim) |
| Standby current into vdd, ibias removed | <= 1 uA at tt | | | | 0.01 uA | 3.36 uA | standby (signoff sim) |
| Output drift over one 200 us refresh period | -0.5 to 0.5% | -0.14% | -0.39% | | | 5.94% (listed) | hold (signoff sim) |
| Output step after a refresh exit | -0.5 to 0.5% | -0.60% (listed) | -1.36% (listed) | | | -3.15% (listed) | hold (signoff sim) |

An empty cell was not measured in a finished run this session. The hold rows are on `signoff/pending`: the
full-scale drift at ff_hot and the step at every corner are missed, with the three attempts in doc/failures.rst.

![Square law at the five corners](doc/square_law.png)

The plot is drawn by `tools/plot_square_law.py` from the linearity runs of the CI run above (extracted fg_core).
The layout is drawn by `tools/plot_layout.py`:

![fg_core](doc/fg_core_layout.png)

Design-review figures: output cascode margin at 600 mV of 370 mV at ss_cold (linearity, cascode_margin_mv, CI run);
op-amp tail V_DS - V_DSAT of 181 mV at ss_cold (servo, in_margin_mv). The zero block's own bench (blk_zero, block
runs) gives an output drift of 0.88 and -0.97% of full scale per ms at ss_hot and 0.41 and -0.85% per ms at ff_hot
with the residual before the zero at +3 and -3 sigma, from which the refresh period of 200 us was set. The test
buffer settles 20 pF in 1.6 us at tt and 2.1 us at ss_cold (blk_testbuf), longer than the 1 us budget of the plan,
and its offset mismatch was estimated (not simulated) at about 6 mV at 3 sigma against a 2 mV budget.

Not run to the end this session: the 3 ms hold records of `make hold` (started, and stopped so that the CI run had
the cores) and `make crossings` (doc/crossings.rst). The CI wall time could not be measured, since the clean-clone
run did not end within the session; from the benches' CPU times it is about 95 to 105 minutes on 8 cores, well over
the 30-minute aim, and the longest bench is hold (220 us of whole-detector transient, about 30 minutes a corner).

What is not built yet stands in `signoff/pending`: the Verilog-A model, the sequencer's own bench and flow, the logic
and model faults, the two hold rows, and startup_tone and restart_settled at ss_cold.

## Use

Required tools: ngspice 45 with XSPICE d_cosim, Icarus Verilog, Magic, netgen, GNU make, Python 3 with numpy, scipy,
pytest and gdstk, the SKY130 kit under `$PDK_ROOT`, and the sign-off command `signoff`. `signoff run
signoff/etaquad.toml` (every block, with the drawn fg_core extracted) and `signoff run signoff/etaquad_core.toml` (the
drawn fg_core alone, with DRC, LVS and its own row) are the project's sign-off, and the last line of each is its
verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make typ        # whole detector at typical with a 600 mV peak 10 MHz tone: output level and READY time
make layout     # draws fg_core into build/gds/fg_core.gds (gdstk); signoff checks and extracts it
make test       # pytest cases of the measurement code
```

Other targets: `make tables` (gm/ID tables at the five corners and the sizes taken from them), `make inmux-ron` (input
switch on-resistance at ss_cold and ss_hot), `make cmstep` (common-mode step after the zero), `make hold` (3 ms hold
records at ss_hot and ff_hot), `make crossings` (each block's own bench at the crossings of the specification's
ranges, through `tools/crossings.toml`), `make signoff`. `tools/plot_layout.py` draws doc/fg_core_layout.png from the
GDS through the klayout module (`$PYTHON_EXE tools/plot_layout.py`).

`.ci/run` builds the sequencer for d_cosim and the layout, runs the tests and the whole sign-off on every configuration
in `signoff/` side by side, and prints `signoff/pending`.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block, and the top cell `etaquad` |
| rtl/ | the sequencer `etaquad_seq` |
| benches/ | ngspice decks of the rows; benches/blocks/ holds each block's own bench |
| etaquad/ | Python measurement code: square-law fit, two-point predictor, gm/ID tables, tempco and hold runners |
| tests/ | pytest cases; tests/cases/ holds the logs they read, tests/faults/ the planted faults |
| layout/ | the gdstk script that draws fg_core |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | design review table, design failures, crossings, plots |
| tools/ | plot scripts and the crossings configuration |
