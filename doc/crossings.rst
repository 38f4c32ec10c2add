Crossings
=========

The sign-off corners put slow transistors with slow passives, cold and at the lowest supply, and the
reverse. A real part can mix them, so each block's shortest bench was run once, outside CI, at the crossings
of the specification's ranges below. `make -j4 crossings` runs them from ``benches/crossings.toml``, which
adds these corners to the sign-off configuration and judges the same rows.

.. list-table::
   :header-rows: 1
   :widths: 24 12 10 10 20

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_lowrc
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_hot_lowvdd
     - ff
     - 1.62 V
     - 85 C
     - typical
   * - ff_cold_highvdd
     - ff
     - 1.98 V
     - -40 C
     - typical
   * - tt_hot_lowvdd
     - tt
     - 1.62 V
     - 85 C
     - typical
   * - ss_hot_highrc_highvdd
     - ss
     - 1.98 V
     - 85 C
     - high

The benches are refstart (the reference and its start-up), headroom (the preamplifier's stack at a steady
250 uA), trim (one step of every time constant around the code that the trim search finds), reset (every
pair of nodes that RST shorts), pulse (the whole chain's peaking time with the sequencer acting) and loops
(every feedback loop at codes 0, 31 and the calibrated one, under signal).

Results
-------

Every block works at every crossing. The reference starts within 500 ns, the preamplifier keeps its
booster load 50 mV or more out of triode at a steady 250 uA, every reset pair holds within 30 mV, every
loop keeps 50 degrees or more, and the chain's peaking time stays between 37.3 and 42.0 ns with the
sequencer acting.

The trim does not cover the two crossings that put the passives against the transistors. At ss, 1.62 V
and -40 C with low R and C the time constants are about 0.73 of nominal, the trim search ends on code 31,
and the step at the top of the arrays reads 1.55%. At ss, 1.98 V and 85 C with high R and C they are about
1.31 of nominal, the search ends on code 2, and the bottom step reads 3.11%. Both miss our own trim-step
row (1.6 to 3.0%), although the peaking time there is still met (37.3 and 42.0 ns). The arrays span 0.70 to
1.40 of nominal in 31 steps, and the sign-off corners already take codes 4 to 29, so these two cases need
a wider array. They are listed in the pending list.

The search also ends on code 31 at ff with low R and C at -40 C, at both 1.62 V and 1.98 V, with the
replica still above its threshold at every strobe. The peaking time stays inside its row there. These
two cases are not among the crossings that ``make crossings`` runs, so the table below has no row for
them, and they stand in the same pending row.

The table below is written by ``python3 tools/crossings_table.py build/crossings`` from the runs of
``make -j3 crossings`` on the schematic. The refstart, headroom and trim runs are of commit ef28381. The
reset, pulse and loops runs are of commit efed5b9, which differs from it only in the switches of C_f2's
two smallest trim bits (1 um wide instead of 0.47 and 0.94 um) and in comments. All of them predate the
drawn stage 1: they simulate its schematic with estimated wire loads, C_f1 at 3.62 pF and C_c and C_f2
4% larger than now. They were not run again on the extracted stage 1.

.. list-table::
   :header-rows: 1
   :widths: 12 22 20 46

   * - Bench
     - Crossing
     - Row
     - Figure and verdict
   * - headroom
     - ff_cold_highvdd
     - booster_headroom
     - met: 560.757 mV (at least 50)
   * - headroom
     - ff_hot_lowvdd
     - booster_headroom
     - met: 348.517 mV (at least 50)
   * - headroom
     - ss_cold_lowrc
     - booster_headroom
     - met: 179.643 mV (at least 50)
   * - headroom
     - ss_hot_highrc_highvdd
     - booster_headroom
     - met: 604.82 mV (at least 50)
   * - headroom
     - tt_hot_lowvdd
     - booster_headroom
     - met: 318.198 mV (at least 50)
   * - loops
     - ff_cold_highvdd
     - pm_rgc
     - met: 74.7925 deg (at least 50)
   * - loops
     - ff_cold_highvdd
     - pm_cm1
     - met: 66.4607 deg (at least 50)
   * - loops
     - ff_cold_highvdd
     - pm_cm2
     - met: 81.1765 deg (at least 50)
   * - loops
     - ff_cold_highvdd
     - pm_dm1
     - met: 64.8659 deg (at least 50)
   * - loops
     - ff_cold_highvdd
     - pm_dm2
     - met: 74.2033 deg (at least 50)
   * - loops
     - ff_hot_lowvdd
     - pm_rgc
     - met: 79.3964 deg (at least 50)
   * - loops
     - ff_hot_lowvdd
     - pm_cm1
     - met: 74.4447 deg (at least 50)
   * - loops
     - ff_hot_lowvdd
     - pm_cm2
     - met: 85.1382 deg (at least 50)
   * - loops
     - ff_hot_lowvdd
     - pm_dm1
     - met: 65.6893 deg (at least 50)
   * - loops
     - ff_hot_lowvdd
     - pm_dm2
     - met: 76.3139 deg (at least 50)
   * - loops
     - ss_cold_lowrc
     - pm_rgc
     - met: 76.334 deg (at least 50)
   * - loops
     - ss_cold_lowrc
     - pm_cm1
     - met: 65.7023 deg (at least 50)
   * - loops
     - ss_cold_lowrc
     - pm_cm2
     - met: 90.0408 deg (at least 50)
   * - loops
     - ss_cold_lowrc
     - pm_dm1
     - met: 58.3981 deg (at least 50)
   * - loops
     - ss_cold_lowrc
     - pm_dm2
     - met: 69.4943 deg (at least 50)
   * - loops
     - ss_hot_highrc_highvdd
     - pm_rgc
     - met: 77.4467 deg (at least 50)
   * - loops
     - ss_hot_highrc_highvdd
     - pm_cm1
     - met: 58.8927 deg (at least 50)
   * - loops
     - ss_hot_highrc_highvdd
     - pm_cm2
     - met: 75.5423 deg (at least 50)
   * - loops
     - ss_hot_highrc_highvdd
     - pm_dm1
     - met: 57.9154 deg (at least 50)
   * - loops
     - ss_hot_highrc_highvdd
     - pm_dm2
     - met: 78.0799 deg (at least 50)
   * - loops
     - tt_hot_lowvdd
     - pm_rgc
     - met: 79.3869 deg (at least 50)
   * - loops
     - tt_hot_lowvdd
     - pm_cm1
     - met: 66.4289 deg (at least 50)
   * - loops
     - tt_hot_lowvdd
     - pm_cm2
     - met: 80.576 deg (at least 50)
   * - loops
     - tt_hot_lowvdd
     - pm_dm1
     - met: 61.2679 deg (at least 50)
   * - loops
     - tt_hot_lowvdd
     - pm_dm2
     - met: 75.7265 deg (at least 50)
   * - pulse
     - ff_cold_highvdd
     - peaking_time
     - met: 40.6873 ns (at least 34, at most 46)
   * - pulse
     - ff_cold_highvdd
     - ready_pulse
     - met: 0.00859548 % (at most 1)
   * - pulse
     - ff_hot_lowvdd
     - peaking_time
     - met: 40.2001 ns (at least 34, at most 46)
   * - pulse
     - ff_hot_lowvdd
     - ready_pulse
     - met: 0.00412206 % (at most 1)
   * - pulse
     - ss_cold_lowrc
     - peaking_time
     - met: 37.3032 ns (at least 34, at most 46)
   * - pulse
     - ss_cold_lowrc
     - ready_pulse
     - met: 0.00430997 % (at most 1)
   * - pulse
     - ss_hot_highrc_highvdd
     - peaking_time
     - met: 41.9862 ns (at least 34, at most 46)
   * - pulse
     - ss_hot_highrc_highvdd
     - ready_pulse
     - met: 0.0123211 % (at most 1)
   * - pulse
     - tt_hot_lowvdd
     - peaking_time
     - met: 40.3273 ns (at least 34, at most 46)
   * - pulse
     - tt_hot_lowvdd
     - ready_pulse
     - met: 0.0205234 % (at most 1)
   * - refstart
     - ff_cold_highvdd
     - reference_start
     - met: 261.538 ns (at most 500)
   * - refstart
     - ff_cold_highvdd
     - reference_ramp_start
     - met: 1 (at least 1)
   * - refstart
     - ff_hot_lowvdd
     - reference_start
     - met: 278.254 ns (at most 500)
   * - refstart
     - ff_hot_lowvdd
     - reference_ramp_start
     - met: 1 (at least 1)
   * - refstart
     - ss_cold_lowrc
     - reference_start
     - met: 263.407 ns (at most 500)
   * - refstart
     - ss_cold_lowrc
     - reference_ramp_start
     - met: 1 (at least 1)
   * - refstart
     - ss_hot_highrc_highvdd
     - reference_start
     - met: 312.299 ns (at most 500)
   * - refstart
     - ss_hot_highrc_highvdd
     - reference_ramp_start
     - met: 1 (at least 1)
   * - refstart
     - tt_hot_lowvdd
     - reference_start
     - met: 277.589 ns (at most 500)
   * - refstart
     - tt_hot_lowvdd
     - reference_ramp_start
     - met: 1 (at least 1)
   * - reset
     - ff_cold_highvdd
     - reset_hold
     - met: 0.955429 mV (at most 30)
   * - reset
     - ff_hot_lowvdd
     - reset_hold
     - met: 1.27953 mV (at most 30)
   * - reset
     - ss_cold_lowrc
     - reset_hold
     - met: 13.6235 mV (at most 30)
   * - reset
     - ss_hot_highrc_highvdd
     - reset_hold
     - met: 1.02589 mV (at most 30)
   * - reset
     - tt_hot_lowvdd
     - reset_hold
     - met: 1.41086 mV (at most 30)
   * - trim
     - ff_cold_highvdd
     - trim_step_min
     - met: 2.06058 % (at least 1.6)
   * - trim
     - ff_cold_highvdd
     - trim_step_max
     - met: 2.18994 % (at most 3)
   * - trim
     - ff_hot_lowvdd
     - trim_step_min
     - met: 2.18205 % (at least 1.6)
   * - trim
     - ff_hot_lowvdd
     - trim_step_max
     - met: 2.27366 % (at most 3)
   * - trim
     - ss_cold_lowrc
     - trim_step_min
     - missed: 1.54508 % (at least 1.6)
   * - trim
     - ss_cold_lowrc
     - trim_step_max
     - met: 1.65611 % (at most 3)
   * - trim
     - ss_hot_highrc_highvdd
     - trim_step_min
     - met: 2.87665 % (at least 1.6)
   * - trim
     - ss_hot_highrc_highvdd
     - trim_step_max
     - missed: 3.11406 % (at most 3)
   * - trim
     - tt_hot_lowvdd
     - trim_step_min
     - met: 2.17384 % (at least 1.6)
   * - trim
     - tt_hot_lowvdd
     - trim_step_max
     - met: 2.2748 % (at most 3)
