Integration accuracy on the floating gates
==========================================

The six floating gates have no DC path, so whatever charge the simulator loses or gains on them stays.
Under a full-scale 10 MHz tone this shows in two ways, and they answer to different settings:

- **Drift.** The gates walk by the Newton error of every time step, which scales with reltol and not with
  the step. A bench that compares out at two times reads it as unsettled output (startup_tone,
  restart, the hold drift). Tightening reltol removes it. Tightening the step alone does not: reltol
  1e-5 with xtrtol 21, which keeps the time steps of reltol 3e-5 (ngspice's step control scales with
  trtol times reltol), reads the same drift as reltol 1e-5 with the default trtol, and a 2 ns maximum
  step at reltol 1e-5 reads three times the drift of the 10 ns step, since every extra step leaves its
  own error.
- **Level.** The output of a 10 MHz tone is the mean of a rectified current, and its level moves with
  the truncation error of the steps (function, bandwidth, twopoint, the model's detector run, tempco).
  These figures follow trtol times reltol and the maximum step. xtrtol 21 gives them no more than
  reltol 3e-5 gives, and a 2 ns maximum step at reltol 1e-5 reads what reltol 1e-6 reads.

Gear at reltol 1e-4, the sign-off's global setting, is good enough for neither kind near 10 MHz. The
benches that read no 10 MHz level and no drift under a tone (linearity, residual, startup, dropout,
standby, offset, model_pair, blk_inmux) moved by less than a hundredth of their margin.

Method
------

``make accuracy`` (``tools/accuracy.py``) runs each row's bench once at its worst corner, with signoff
sim, in a copy of the committed sources in which every deck's transient carries the setting under test.
It runs the sign-off's setting, trap at 3e-5, 1e-5 and 3e-6, and trap at 1e-5 with xtrtol 21. The trap
1e-6 column and the 2 ns runs were made with its ``--settings``, ``--benches`` and ``--corners``
options on the benches and corners that they show.
"sign-off" is the deck's own setting before this study: gear at reltol 1e-4 from the configuration,
and trap at reltol 3e-5 in startup_tone, restart and hold. The decks now carry the chosen settings, so
a new run of ``make accuracy`` reads those under that name. The worst corner is the one with the least
margin in the last CI run, or ff_hot where the drift is largest. The runs are schematic blocks around
the extracted fg_core.

The runs were made on four intermediate states of these sources, not kept as commits, whose circuits
differ only in netlist form and in the fg_core drawing: the sign-off, trap 3e-5, trap 1e-5 and trap
3e-6 columns on the earlier fg_core drawing, trap 1e-5 with xtrtol 21 and the rest on the present
drawing, whose gates carry 1.3 to 1.9 fF more wiring and move the exponent by at most 0.0002.

Results
-------

A tenth of the margin is taken from the tightest run to the nearer limit. "Chosen" is the setting that
CI now runs, and "off" is its distance from the tightest run.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Figure (limit)
     - sign-off
     - trap 3e-5
     - trap 1e-5
     - trap 3e-6
     - trap 1e-6
     - 1e-5, xtrtol 21
     - 1e-5, 2 ns step
     - Tenth of margin
     - Chosen, off
   * - function, tt
     - fs_mv (>= 400)
     - 417.04
     - 420.45
     - 421.14
     - 421.48
     -
     - 419.81
     -
     - 2.1
     - trap 3e-5, 1.0
   * - function, ff_cold
     - exponent (1.8 to 2.2)
     - 1.9041
     - 1.9126
     - 1.9140
     - 1.9153
     -
     - 1.9164
     -
     - 0.0115
     - trap 3e-5, 0.0027
   * - function, ff_hot
     - exponent (1.8 to 2.2)
     - 1.9542
     - 1.9769
     -
     - 1.9807
     -
     -
     -
     - 0.0219
     - trap 3e-5, 0.0038
   * - bandwidth, ss_hot
     - ratio_db (-1 to 1)
     - -0.388
     - -0.223
     - -0.187
     - -0.173
     - -0.167
     - -0.223
     - -0.167
     - 0.083
     - trap 1e-5, 0.020
   * - bandwidth, ff_cold
     - ratio_db (-1 to 1)
     - -0.284
     - -0.158
     - -0.124
     - -0.107
     -
     - -0.157
     - -0.098
     - 0.089
     - trap 1e-5, 0.017
   * - twopoint, ss_hot
     - err_db (-1 to 1)
     - -0.379
     - -0.216
     - -0.181
     - -0.167
     - -0.160
     - -0.218
     -
     - 0.084
     - trap 3e-5, 0.056
   * - model, ss_hot
     - agree_db (-0.5 to 0.5)
     - 0.292
     - 0.142
     - 0.109
     - 0.094
     - 0.088
     - 0.145
     - 0.086
     - 0.041
     - trap 1e-5, 0.021
   * - tempco, tt (stretch)
     - gain_change_pct (-25 to 25)
     - -24.00
     - -25.32
     - -25.41
     - -25.42
     -
     - -25.35
     -
     - missed
     - trap 1e-5, 0.006
   * - startup_tone, ff_hot
     - settle_pct (-1 to 1)
     - -0.531
     - (sign-off)
     - -0.063
     - -0.062
     -
     - -0.081
     - -0.202
     - 0.094
     - 1e-5 xtrtol 21, 0.019
   * - restart, ff_hot
     - settle_pct (-1 to 1)
     - -0.349
     - (sign-off)
     - -0.068
     - -0.070
     -
     - -0.078
     -
     - 0.093
     - 1e-5 xtrtol 21, 0.008
   * - hold, ss_cold
     - drift_pct (-0.5 to 0.5)
     - 0.107
     - (sign-off)
     - 0.061
     - 0.051
     -
     - 0.061
     -
     - 0.045
     - 1e-5 xtrtol 21, 0.010
   * - hold, ss_cold
     - step_pct (-0.5 to 0.5)
     - -0.257
     - (sign-off)
     - -0.257
     - -0.258
     -
     - -0.256
     -
     - 0.024
     - 1e-5 xtrtol 21, 0.003
   * - linearity, ss_cold
     - dev_pct (<= 6)
     - 2.264
     - 2.268
     - 2.269
     -
     -
     -
     -
     - 0.37
     - sign-off, 0.005
   * - residual, ff_cold
     - zero_pct (-2 to 2)
     - 0.480
     - 0.480
     - 0.480
     -
     -
     -
     -
     - 0.15
     - sign-off, 0.001

The benches with no tone, each run under the sign-off's setting and under trap 1e-5 with xtrtol 21,
read: startup at ff_hot -0.0545 and -0.0551% (settle_pct), dropout at tt 18.372 us both, standby at
ff_hot 3.359 uA both, offset at tt 22.388 and 22.409 mV (eq_mv, nominal), model_pair at ff_cold k_eq
0.5524 and kmirror 0.5185 both, blk_inmux at ff_hot 0.1674 uA both.

Choices
-------

- function (and core and typ, which share its deck), twopoint: trap at 3e-5. Trap at 1e-5 would halve
  what is left, for about 1.5 times the time of each run.
- bandwidth, the model's detector run and tempco: trap at 1e-5. bandwidth runs at two corners and
  tempco at one, and the model's margin is the smallest.
- startup_tone, restart and hold: trap at 1e-5 with xtrtol 21, which holds the drift of reltol 1e-5 at
  the cost of reltol 3e-5.
- linearity and residual keep gear at 1e-4. linearity runs 1 MHz tones and fits its own run, and
  residual is a ratio to its own full scale, so neither moved.

With the chosen settings some rows' worst corner moved, and the CI run on ce09913 reads them there. startup_tone
and restart are now worst at ss_hot, -0.36% and -0.35%, which trap at 3e-5 read too (-0.36% and -0.35% in the CI run
on 75fd2ab), so the drift there is settling and not the integrator's. The hold drift is worst at ss_hot, 0.098%
against 0.11% under trap at 3e-5, which is within a tenth of its margin.

The stretch row tempco reads -25.3 to -25.4% under every setting tighter than the sign-off's, over the
25% it asks for. It gates nothing and is printed as missed.

Not studied
-----------

- servo and testbuf_loop are .ac analyses with no transient.
- seqbench and flow run no analog simulation.
- core runs function's deck around the extracted fg_core alone and takes function's setting. Its
  exponent under gear read 1.9542 at ff_hot against 1.9808 at reltol 1e-6 (signoff sim core, on an intermediate state of these sources).
- The block benches, the make targets (cmstep, hold_record, zero_skew, the crossings) and ``make
  mismatch`` were not run under tighter settings. hold_record reads its residuals at zero input, where
  no tone is present.
