==============================
Haadex design review findings
==============================

1 Scope
=======

The receiver plan was reviewed before any design work, by reading and hand
calculation against the specification. Every finding below was accepted and
the plan was changed as stated. This table keeps each finding's failing case,
its fix and the test or run of this project that covers it. A second set of
cases (R2-1 and R2-2), also found by reading the plan, was run against the
first transistor-level receiver.

2 Findings
==========

The last column names the test and what it showed in the CI run recorded
in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - Sense amplifier 1's reset returns charge to v2 while v2 still tracks
       through about 5 kohm, and lat fires before the PMOS of the
       transmission gate is off, so a vin-dependent kick stays on the sample.
     - serious
     - lat1 and lat2 change together, derived from phi_b through two gates,
       so one amplifier's reset and the other's evaluation land on held
       nodes as a cancelling pair.
     - ``kick`` bench (rows ``kick_step_spread`` at most 0.5 mV and
       ``kick_threshold_shift`` under 1 mV, at typ, fast and slow_cold).
       Missed: spread 1.44 to 2.15 mV, shift 8.03 mV at fast (pending).
   * - DR-2
     - A 10 um long sink behind a 1:10 mirror puts a pole of 0.5 to 2 MHz
       under the crossover, and its drain loads vin.
     - serious
     - Sink and mirror about 1 um long, ratio at most 1:3, mirror pole at
       least 10 times the highest crossover at the lowest mean.
     - ``sink_ac`` bench (row ``sink_pole``, transconductance and pole at
       5, 10, 150 and 180 uA, every corner). Missed at slow by 0.2 MHz
       (pending).
   * - DR-3
     - A single-device V-to-I makes the loop gain follow the mean current
       by 7 to 12 times.
     - serious
     - The sink-control gain is set by a resistor or a bias current, and the
       OTA has a constant-gm bias.
     - ``stability`` bench prints the overshoot and the sink's 10 to 90 %
       rise time at 10 and 150 uA; goal ``rise_ratio`` at most 3.
       Missed: 8.83 (pending).
   * - DR-4
     - Error benches that start from the DC point push vin eight steps off
       centre and bias the node mean.
     - serious
     - The photocurrent's DC value is the pattern mean, and every error run
       starts with an uncounted preamble.
     - ``errors`` bench: the common-level meter prints the first and last
       period means and vin's extremes, and refuses a record whose means
       differ by more than 10 mV or whose vin leaves 0.69 to 1.01 V.
       Records refused at fast (pending).
   * - DR-5
     - From 0 V the sink-control node needs about 4.5 us to reach the
       sink's turn-on at the step's slew.
     - serious
     - A start-up floor brings the control node to the bottom of its range
       in nanoseconds and never acts at 5 uA and above.
     - Rows ``powerup_overshoot`` and ``powerup_settle`` at every corner.
       The sweep of 10, 80 and 150 uA with 10 ns and 1 us supply ramps is
       not built yet (signoff/pending). Powerup settle missed at slow
       (pending).
   * - DR-6
     - At slow_cold the SC resistor's switches sit in their dead zone over
       the control-node range, so the ripple pole falls onto the crossover.
     - serious
     - The control-node range is stated at every corner and the SC switches
       conduct over all of it.
     - ``scres`` bench (row ``scres_error``, effective value within 10 % of
       1/(f C) over 0.2 to 0.8 V). Met at typ and fast, missed at slow
       and slow_cold (pending).
   * - DR-7
     - With a 0.2 fF unit on a 10 fF node the trim step is about 4 mV, and
       the trim weight drifts with temperature and input level.
     - serious
     - Bias-set tail, trim elements defined over the node's swing, LSB at
       most 0.7 mV at typ with 6 bits a node, input pair carrying at least
       75 % of the offset variance.
     - ``offset`` bench prints ``lsb_mv`` and the worst residue over input
       levels of 0.72, 0.85 and 0.98 V (row ``offset``). The second seed
       set at slow and slow_cold is not built yet (signoff/pending).
       Missed at slow, 7.36 mV (pending).
   * - DR-8
     - The loop window cannot meet droop and overshoot at its top, and
       linear acquisition of a 100 uA step is impossible.
     - serious
     - Crossover 1.3 to 4 MHz, poles at least 5 times above it, and a
       rate-limited slew boost beyond about 200 mV from vset.
     - ``errors`` bench prints ``last_step_ratio`` (row ``last_step``,
       at least 0.8); rows of the stability, step and powerup benches.
       The last step is 1.00 to 1.06 of the mean step where measured.
   * - DR-9
     - The CI time of the bench table does not close in 4 CPU hours.
     - serious
     - Loop rows on a lighter deck without the SR latches, short stability
       runs, faults on short rows.
     - CI wall time and every bench's CPU seconds in the README. Missed:
       36 min 44 s against 35 min (pending).
   * - DR-10
     - The receiver loads vin with 60 to 100 fF, not the planned 50 fF.
     - minor
     - C_in budgeted at 70 fF and the 6 uA step at 24.5 mV.
     - ``errors`` bench prints ``cin_ff``, the receiver's own capacitance
       measured from the step: 116 to 124 fF at typ, so the 6 uA step
       is about 22 mV, not 24.5 mV.
   * - DR-11
     - The transmission gate's NMOS is off over the whole vin window.
     - minor
     - Timing refers to the PMOS cut-off. The NMOS is kept at minimum
       width, because a wide one still tracks weakly below 0.75 V, and a
       small MIM from phi to each hold node balances the PMOS's
       feedthrough in its place.
     - Covered by the ``kick`` bench of DR-1.
   * - R2-1
     - Error and sensitivity runs have no offset and no noise, so a budget
       overspent on kickback or droop still reads zero errors while a real
       part with 4 mV of trimmed offset and 6 mV of noise fails.
     - serious
     - The ``sens`` bench also runs the 6 uA pattern with each sense
       amplifier's trim code moved 19 LSB (about 10 mV at the typical
       LSB) from balance, in opposite directions on the two amplifiers.
       The noise share is the error budget's 6 mV, since the .noise
       estimate is not built yet.
     - Row ``errors_6u_offset`` at typ, met with 0 errors in the CI run.
       The first cut of the sense amplifier gave 39 errors here, from an
       undivided trim MSB whose weight moved with the input level.
   * - R2-2
     - Runs and the preamble are even, so sense amplifier 2 alone decides
       the last bit of every run and d1 and d2 carry the same stream.
     - serious
     - One uncounted bit at the mean light is sent after the first 100
       counted bits, so later runs start on the other sense amplifier and
       the two outputs differ.
     - The pattern of ``haadex.pattern``, used by the ``errors``,
       ``sens`` and ``latency`` benches. The pytest case
       ``test_swapped_phases`` counts errors when d1 and d2 are exchanged.
