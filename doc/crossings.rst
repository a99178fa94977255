Crossings of the specification's ranges
=======================================

``make crossings`` runs each block's own bench (blk_fg_core, blk_rstboost, blk_inmux, blk_bias,
blk_servo_amp, blk_mirror, blk_zero, blk_averager, blk_testbuf) once at four crossings that the sign-off
corners leave out. The corners are defined in ``tools/crossings.toml``, which includes the sign-off
configuration, so the blocks, benches and options are the same.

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

Results
-------

``make crossings`` ran once to the end on commit 89ade20 (2026-12-24, ``signoff sim tools/crossings.toml``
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
   * - blk_zero hold_err_mv
     - 9.3
     - 0.02
     - 0.19
     - 8.0
   * - blk_zero zero_pos_pct / zero_neg_pct (first zero, residual at +3 / -3 sigma)
     - -5.68 / 0.32
     - 0.16 / 0.07
     - 0.14 / 0.09
     - -5.58 / 0.49
   * - blk_zero zero_refresh_pos_pct (after one refresh)
     - 0.40
     - 0.19
     - 0.18
     - 0.60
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

- Zero block at the two cold crossings with vdd at 1.98 V: with the residual before the zero forced to
  +3 sigma, the first copy is 9.3 mV (ss) and 8.0 mV (ff) from its final value at the end of ZERO, and the
  first zero leaves -5.7% and -5.6% of full scale, against the residual row's 2%. One refresh brings it to
  0.40% and 0.60%. This was measured with ZERO at 20 cycles. blk_zero was run again with ZERO at 35 cycles
  (its first ZERO now ends at 14.7 us) on commit 6555e2f's circuits, at the two cold crossings and at the
  sign-off corner ss_cold (``signoff sim tools/crossings.toml blk_zero``): the first zero leaves -5.7% (ss,
  1.98 V), -6.1% (ff, 1.98 V) and -6.0% (ss_cold, 1.6 V), with the first copy 9.4, 8.7 and 15.1 mV from
  its final value, so the longer ZERO does not help and the case is not peculiar to the crossings. The
  first copy's hold node sits at its ZERO level until 18 to 19 us and only then moves to its final value:
  in this bench the replica diode node dr is still at 1.74 V at 9.2 us and falls at about 0.14 V/us while the bench's
  110 nA replica source discharges it, so the mirror's subtraction current is still missing when ZERO
  ends. Whether the whole detector behaves the same at -40 C with the residual at +3 sigma was not run
  (the residual row runs without mismatch and passes at ss_cold; the offset row's 30 seeds run at tt).
  Listed in ``signoff/pending`` (zero-first-cold).
- Boot copy at the two cold crossings: its offset is 11.6 and 17.4 mV with out at 0.3 V, against under
  0.2 mV at the hot crossings. The rows that the boot copy serves (startup_tone, restart, hold) were not run
  at the crossings. Listed in ``signoff/pending`` (crossing-boot-offset).

No other failure was seen in the figures above; the rest of each bench's printed figures were not read one
by one. The whole-detector rows were not run at the crossings.
