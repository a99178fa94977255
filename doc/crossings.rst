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

Status
------

The crossings have not been run to the end yet. One run was started with the target's command at two jobs
and stopped after about 20 minutes so that the clean-clone CI run had the machine's cores, before any
bench had printed its figures. No result is recorded here, so no block is known to work or to fail at
these crossings.
