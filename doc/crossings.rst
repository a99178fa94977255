Crossings of the specification's ranges
=======================================

``make crossings`` runs each block's own bench (blk_fg_core, blk_rstboost, blk_inmux, blk_bias,
blk_servo_amp, blk_mirror, blk_zero, blk_averager, blk_testbuf) and the buffers' loop bench (testbuf_loop)
once at five crossings that the sign-off corners leave out. The corners are defined in
``tools/crossings.toml``, which includes the sign-off configuration, so the blocks, benches and options are
the same.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_high_vdd
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ff_hot_low_vdd
     - ff
     - 1.6 V
     - 125 C
     - low
   * - ss_hot_passives_low
     - ss
     - 1.6 V
     - 125 C
     - low
   * - ff_cold_passives_high
     - ff
     - 1.98 V
     - -40 C
     - high
   * - ss_cold_passives_low
     - ss
     - 1.6 V
     - -40 C
     - low

Results
-------

The first four crossings and the nine block benches were run first, ss_cold_passives_low and testbuf_loop
later (below). ``make crossings`` ran once to the end on commit 89ade20 (2026-12-24, ``signoff sim tools/crossings.toml``
with the nine block benches at the four crossings, schematic netlists with the drawn fg_core extracted);
every run gave its figures. The figures that matter for the design:

.. list-table::
   :header-rows: 1

   * - Block and figure
     - ss_cold_high_vdd
     - ff_hot_low_vdd
     - ss_hot_passives_low
     - ff_cold_passives_high
   * - blk_fg_core exponent
     - 1.982
     - 2.049
     - 2.032
     - 1.999
   * - blk_inmux ron_max_ohm
     - 112
     - 221
     - 274
     - 77
   * - blk_inmux ipark_pin_ua (parked_pin, at most 1)
     - 0.000002
     - 0.090
     - 0.005
     - 0.00008
   * - blk_servo_amp pm_deg_tied / pm_deg_free
     - 94.8 / 107.3
     - 84.5 / 88.0
     - 83.5 / 86.8
     - 89.2 / 109.2
   * - blk_mirror margin_top_mv
     - 235
     - 165
     - 178
     - 222
   * - blk_averager tau_us
     - 3.87
     - 2.68
     - 2.51
     - 4.14
   * - blk_zero hold_err_mv (second run, see below)
     - 0.000
     - 0.002
     - 0.005
     - 0.000
   * - blk_zero zero_pos_pct / zero_neg_pct (first zero, residual at +3 / -3 sigma, second run)
     - 0.46 / 0.27
     - 0.19 / 0.05
     - 0.18 / 0.04
     - 0.65 / 0.44
   * - blk_zero zero_refresh_pos_pct (after one refresh, second run)
     - 0.46
     - 0.22
     - 0.22
     - 0.66
   * - blk_testbuf boot_offset_low_mv (boot copy at 0.3 V in)
     - 11.6
     - -0.13
     - 0.09
     - 17.4
   * - blk_bias idd_ua
     - 10.9
     - 11.0
     - 10.9
     - 11.0

Failures
--------

- Zero block at the two cold crossings with vdd at 1.98 V: in the first run, with the residual before
  the zero forced to +3 sigma, the first copy was 9.3 mV (ss) and 8.0 mV (ff) from its final value at the
  end of ZERO, and the first zero left -5.7% and -5.6% of full scale, against the residual row's 2%; with
  ZERO at 35 cycles it was -5.7% and -6.1% there and -6.0% at ss_cold. The cause was the bench: its replica and
  reference diodes were driven by fixed currents that rose only with the supply, where in the detector
  the bias block's start-up and the servo pull them to level within about 2.5 us of en (Design
  failures, "Zero block: first zero at -40 C with a +3 sigma residual"). After the bench was mended,
  blk_zero ran again at the four crossings (``signoff sim tools/crossings.toml blk_zero`` on the sources of
  commit 75fd2ab, schematic of mirror, zero and averager);
  the three blk_zero rows of the table above are that second run. Both hold nodes are within 0.005 mV
  of their final values at the end of ZERO and the first zero leaves at most 0.65% at every crossing.
  The whole detector with the same forced residual (zero_skew_high, zero_skew_low, schematic blocks around
  the extracted fg_core) was run at the sign-off corner ss_cold only: 0.33% and 0.17%.
- Boot copy at the two cold crossings: its offset is 11.6 and 17.4 mV with out at 0.3 V, against under
  0.2 mV at the hot crossings. The rows that the boot copy serves were then run at those two crossings
  (``signoff sim tools/crossings.toml startup_tone restart hold`` on the sources of commit 75fd2ab, with trap
  at reltol 3e-5 as in CI, schematic blocks around the extracted fg_core), and every one is met:

  .. list-table::
     :header-rows: 1

     * - Row (limit)
       - ss_cold_high_vdd
       - ff_cold_passives_high
     * - startup_tone settle_pct (-1 to 1%)
       - -0.18
       - -0.52
     * - restart_settled settle_pct (-1 to 1%)
       - -0.19
       - -0.51
     * - restart_ready (at most 20 us)
       - 18.32
       - 18.32
     * - hold_drift drift_pct (-0.5 to 0.5%)
       - 0.06
       - 0.13
     * - hold_step step_pct (-0.5 to 0.5%)
       - -0.15
       - -0.14

  The offset itself is not a row. A first run of these three benches with bypass=1 read hold missed at
  both crossings; that was the option, not the circuit (Design failures, "CI wall time: what the
  simulator options can give").

No other failure was seen in the figures above; the rest of each bench's printed figures were not read one
by one. Of the whole-detector rows only startup_tone, restart and hold were run at these four crossings, and only
at the two cold ones.

Low passives at ss and -40 C
----------------------------

ss_cold_passives_low and testbuf_loop came later. testbuf_loop ran at the five crossings, and the nine block
benches at ss_cold_passives_low, once on the sources of commit 0e57abd (``signoff sim tools/crossings.toml``,
the five drawn blocks extracted, inmux, rstboost, bias and testbuf as schematics).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_high_vdd
     - ff_hot_low_vdd
     - ss_hot_passives_low
     - ff_cold_passives_high
     - ss_cold_passives_low
   * - testbuf_loop pm_deg (testbuf_pm, at least 55)
     - 86.9
     - 69.8
     - 69.7
     - 84.5
     - 63.6

The block benches at ss_cold_passives_low:

.. list-table::
   :header-rows: 1

   * - Block and figure
     - ss_cold_passives_low
   * - blk_fg_core exponent
     - 1.983
   * - blk_inmux ron_max_ohm
     - 319
   * - blk_inmux ipark_pin_ua (parked_pin, at most 1)
     - 0.000002
   * - blk_servo_amp pm_deg_tied / pm_deg_free
     - 88.8 / 94.4
   * - blk_mirror ratio / ratio_top
     - 0.491 / 0.485
   * - blk_averager tau_us
     - 2.30
   * - blk_zero hold_err_mv
     - 0.000
   * - blk_zero zero_pos_pct / zero_neg_pct
     - 0.37 / 0.13
   * - blk_zero step_pct (refresh step of the block's bench)
     - 0.92
   * - blk_testbuf settle_ns / boot_offset_low_mv
     - 1607 / 1.70
   * - blk_bias idd_ua
     - 10.5

Two cases stood out at this crossing:

- testbuf_loop is the lowest of the five crossings here, 63.6 degrees, with the resistor in series with each
  Miller capacitor that this crossing called for (Design failures, "Tester buffers' phase margin at ss,
  -40 C, 1.6 V with low passives"). The case stays as the row testbuf_pm_crossing of
  ``signoff/etaquad_crossing.toml``, which CI runs.
- blk_zero's refresh step reads +0.92% of full scale here against -0.17% at the sign-off corner ss_cold
  (``signoff sim`` of blk_zero on the same sources), and 0.91% without the buffers' resistors. The whole
  detector does not show it: hold at this crossing reads a drift of +0.03% and a step of +0.15% (``signoff
  sim tools/crossings.toml hold`` on the same sources), within the rows' 0.5%. What moves the block bench's
  reading at this crossing was not traced.
