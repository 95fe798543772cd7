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
first transistor-level receiver. Findings DR-12 to DR-21 come from the
review of that first receiver, and DR-22 to DR-28 from the review of the
revised plan. P-1 is a finding of the project's own power-up sweep at
125 C. Findings DR-29 to DR-40 come from the review of the drawn core
(whole CI run of commit 15f9548) and of the revised plan after it; no
change has been made for them yet, and section 3 lists them with the test
that the review names.

2 Findings
==========

The last column names the test and its status. The figures themselves are
in the README's results table, which names the run that made them.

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
       ``kick_threshold_shift`` under 1 mV, at typ, fast and slow_cold),
       with the threshold referred to vin since DR-21. Pending: see
       signoff/pending and doc/attempts (seven attempts on the spread).
   * - DR-2
     - A 10 um long sink behind a 1:10 mirror puts a pole of 0.5 to 2 MHz
       under the crossover, and its drain loads vin.
     - serious
     - Sink and mirror about 1 um long, ratio at most 1:3, mirror pole at
       least 10 times the highest crossover at the lowest mean.
     - ``sink_ac`` bench (row ``sink_pole``, transconductance and pole at
       5, 10, 150 and 180 uA, every corner). Met after the loop's revision
       (55 to 83 MHz in `signoff sim` runs of each corner); the planted
       fault ``long_sink_mirror`` is judged on it.
   * - DR-3
     - A single-device V-to-I makes the loop gain follow the mean current
       by 7 to 12 times.
     - serious
     - The sink-control gain is set by a resistor or a bias current, and the
       OTA has a constant-gm bias.
     - ``stability`` bench prints the overshoot and the sink's 10 to 90 %
       rise time at 10 and 150 uA; goal ``rise_ratio`` at most 3.
       2.10 with the V-to-I resistor in rppd (whole CI run of commit
       48a7f12), from 4.23 with rsil (commit 3981e29) and 8.83 in the
       first cut (note: Loop crossover spread over corners).
   * - DR-4
     - Error benches that start from the DC point push vin eight steps off
       centre and bias the node mean.
     - serious
     - The photocurrent's DC value is the pattern mean, and every error run
       starts with an uncounted preamble.
     - ``errors`` bench: the common-level meter prints the first and last
       period means and vin's extremes, and refuses a record whose means
       differ by more than 10 mV or whose vin leaves 0.69 to 1.01 V
       (every period since DR-13).
   * - DR-5
     - From 0 V the sink-control node needs about 4.5 us to reach the
       sink's turn-on at the step's slew.
     - serious
     - A start-up floor brings the control node to the bottom of its range
       in nanoseconds and never acts at 5 uA and above.
     - Rows ``powerup_overshoot`` and ``powerup_settle`` at every corner.
       The sweep of 10, 80 and 150 uA with 10 ns and 1 us supply ramps is
       not built yet (signoff/pending).
   * - DR-6
     - At slow_cold the SC resistor's switches sit in their dead zone over
       the control-node range, so the ripple pole falls onto the crossover.
     - serious
     - The control-node range is stated at every corner and the SC switches
       conduct over all of it.
     - ``scres`` bench (row ``scres_error``, effective value within 10 % of
       1/(f C) over the control range, floor path included since DR-17).
   * - DR-7
     - With a 0.2 fF unit on a 10 fF node the trim step is about 4 mV, and
       the trim weight drifts with temperature and input level.
     - serious
     - Bias-set tail, trim elements defined over the node's swing, LSB at
       most 0.7 mV at typ with 6 bits a node, input pair carrying at least
       75 % of the offset variance.
     - ``offset`` bench prints the LSB and the residue at input levels of
       0.72, 0.85 and 0.98 V (row ``offset``); the second seed set at slow
       and slow_cold is recorded in doc/runs.rst. Pending, see DR-16.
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
     - Every bench's CPU seconds in the README; superseded by the CPU
       budget of DR-19 and DR-22.
   * - DR-10
     - The receiver loads vin with 60 to 100 fF, not the planned 50 fF.
     - minor
     - C_in budgeted at 70 fF and the 6 uA step at 24.5 mV.
     - ``errors`` bench prints ``cin_ff``, the receiver's own capacitance
       measured from the step (the README's results table).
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
     - Superseded by DR-12: every error and sensitivity run carries the
       shift, so the row ``errors_6u_offset`` was retired into
       ``errors_6u``.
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
   * - DR-12
     - Error and sensitivity runs carry no trimmed offset and no noise, so
       the bisected 0.75 uA describes no real part.
     - serious
     - Every error and sensitivity run moves sense amplifier 1's trim code
       up and sense amplifier 2's down from the balance code by 4 mV plus
       seven sigma of the .noise estimate, converted with the corner's
       smallest LSB.
     - ``errors`` and ``sens`` benches print ``balance_code``,
       ``shift_codes``, ``shift_mv`` and ``noise_shift_mv`` at every
       corner. Taken at every corner in CI; the shift is 30 to 40 codes (about 13
       to 16 mV), and the README's results table gives the errors and the
       bisected sensitivity with it.
   * - DR-13
     - The stability bench starts from the DC point and its overshoot is
       read before the peak; the common-level meter compares only the
       first and last period.
     - serious
     - The stability bench starts from the clocked state with a settled
       sink, and every loop measure and the common-level meter refuse a
       record that is still moving.
     - ``stability`` bench from the clocked state with the intended step
       (benches/stability.sp); haadex.loop refuses a record that still
       moves, and the common-level meter judges every period's mean
       (pytest cases in tests/test_loop.py and
       tests/test_common_level.py).
   * - DR-14
     - The OTA's 1:20 and 1:25 output paths leave 10 to 14 mV of
       systematic offset at 125 C.
     - serious
     - Equal mirror ratios on both output paths.
     - Rows ``powerup_settle`` and ``step_settle`` at every corner, and
       the ``leak`` bench's zero-current point (row ``leak_offset``).
   * - DR-15
     - The clamp phase of a 100 uA step takes 2 us at slow, so the mean is
       28 to 35 mV off at 3 us.
     - serious
     - A larger boost feed into Cz and a V-to-I gain set by its resistor.
     - Rows ``powerup_settle`` and ``step_settle`` at every corner.
   * - DR-16
     - The trim weight rises 34 % over the input range and 13 % at 125 C,
       and with 6.1 mV of untrimmed sigma the held code misses 4 mV.
     - serious
     - A tail that holds its current over the input range at 1.08 V, and an
       untrimmed sigma of about 4 mV.
     - Row ``offset`` at every corner; the offset bench prints the LSB at
       each input level. The held code still misses at slow after three
       recorded attempts (doc/attempts/offset_attempt_1 to 3), and the
       second seed set misses at slow and slow_cold (doc/runs.rst).
   * - DR-17
     - The SC resistor is 27 % and 87 % off at slow and slow_cold, and its
       bench leaves out the floor path.
     - serious
     - Switches that settle the sampling capacitor within a quarter phase
       at slow_cold, and a bench that measures the resistance the loop
       sees.
     - Row ``scres_error`` at every corner, from a bench that measures
       the resistance through the floor path.
   * - DR-18
     - A closed-loop secant step overshoots at fast, so vin starts 67 to
       105 mV off and the records are refused.
     - serious
     - Every error run starts with a 160 ns lead in its own record: vin
       held at vset while a bench servo charges Cz with the held current,
       so every clocked node reaches its state before the pattern
       (doc/failures/error_start_new_loop.rst).
     - ``errors`` bench at every corner; it prints the held current left
       at release and refuses a record whose period means span more than
       10 mV. Every record at the four corners and the three crossings
       was accepted (doc/attempts/errors_attempt_1.rst,
       doc/crossings.rst).
   * - DR-19
     - About 16,500 CPU seconds of benches take 2.3 hours on 2 cores.
     - serious
     - A budget of 12,000 CPU seconds and 12 minutes a run.
     - The README's CPU table and the shell's CPU seconds printed at the
       end of .ci/run. The whole CI runs of commits 960870f and 145121b
       on a clean clone, on the same circuits and benches, took 10,284
       and 11,796 CPU s, with no run over 303 s (README 5.1); the
       attempts of the earlier runs are in doc/attempts (ci_time).
   * - DR-20
     - The up clamp holds vin at 1.34 V with a 1.08 V supply at power-up.
     - minor
     - vin below vdd + 0.3 V after the supply has ramped: a wider up
       clamp and a start-up clamp on bgood
       (doc/failures/powerup_vin_above_supply.rst).
     - The ``powerup`` bench prints the highest vin after the supply
       ramp, and the row ``powerup_vin`` holds it under 300 mV.
   * - DR-21
     - Kick threshold read on the held node, step sample points fixed to
       the typical hold edge, MIMs under 1.3 um2, cascode and V-to-I out
       of headroom at slow.
     - minor
     - Thresholds referred to vin, sample points at each corner's own
       comparator clock after its hold edge, MIMs of at least 1.3 um2,
       headroom at slow.
     - ``kick`` bench on vin with hold edges from a replica at each
       corner; ``errors`` bench steps read where each corner's comparator
       clock starts to rise (doc/failures/step_sample_point.rst, pytest case
       test_steps_follow_a_late_hold_edge); every MIM at least 1.15 x
       1.15 um, checked by the drawn cells' DRC.
   * - DR-22
     - The revised CI budget did not close at about 17,600 CPU seconds.
     - serious
     - The budget rebuilt from measured costs, with the offset-free
       bisection outside CI.
     - As DR-19; the offset-free bisection is the make target
       sensitivity-offset-free (doc/runs.rst).
   * - DR-23
     - With opposite shifts, one polarity's last bit could always get
       help.
     - serious
     - The idle bit after 100 counted bits moves the run ends to the other
       amplifier, so each polarity meets the adverse shift once.
     - ``errors`` and ``sens`` benches print the errors of each half of the
       record (``errors_first_half``, ``errors_second_half``).
   * - DR-24
     - The loop's crossover spreads about 4 times over corners with a
       fixed zero.
     - serious
     - The OTA's gm tracks the SC resistor through a constant-gm
       reference on the loop clock, and the V-to-I resistor is rppd, which
       spreads 1.26 times over the corners against rsil's 2.18
       (doc/attempts/rise_ratio_attempt_1.rst).
     - Rows ``loop_overshoot`` and the goal ``rise_ratio`` at every
       corner.
   * - DR-25
     - The model would count the noise twice.
     - serious
     - The comparison runs with the shift and the random term off.
     - The ``model`` bench runs the model with the transistors' shifted
       codes and its noise term off (goal ``model_error_pct``); the
       bit-error records of ``make model-ber`` have the 4 mV offset and
       the noise term on (doc/model.rst).
   * - DR-26
     - A drawn cell's own offset is not in the balance code.
     - serious
     - The balance code is found within each error and sensitivity run, on
       the netlist that run simulates (the extracted one where a cell is
       drawn).
     - ``balance_code`` printed by the ``errors`` and ``sens`` benches at
       every corner.
   * - DR-27
     - The worst-seed run reuses a seed number in another deck; a
       0.375 uA bisection step is 12 % of the figure; a model fault moves
       the transistors too.
     - minor
     - The worst-seed run finds its code within that run; the bisection
       stops at 5 % of its value; the model fault names its gating row.
     - ``sens`` prints ``resolution_pct``. The worst-seed bench
       (``worst_seed``, ``make worst-seed``) finds both codes within its
       own receiver run at 1.2 V and 27 C. Its records at typ and fast
       made no errors, the meter refuses them, and the ss corners fail the
       trials' operating point (signoff/pending, doc/runs.rst 2.7). The model's fault
       ``half_sc_capacitors`` fails row ``scres_error``, and its record in
       doc/model.rst shows how the model's loop figures moved.
   * - DR-28
     - At ff, 1.08 V and 125 C the boost paths leak tens of nanoamps into
       the control node and the loop settles 64 to 79 mV above vset.
     - serious
     - Boost paths that cut off inside the 200 mV window, so every leakage
       into the control node stays under a tenth of the OTA's range.
     - Row ``leak_offset`` at every corner; the ff, 1.08 V, 125 C crossing
       in doc/crossings.rst (4.39 mV).
   * - P-1
     - At 125 C with 70 to 120 ns supply ramps the start-up guard never
       engaged; the sink overshot three to six times.
     - serious
     - Cc onto bok; fb held with floor; 1 us ramps pending.
     - Row ``powerup_ramp_overshoot``; ``make powerup-sweep``
       (doc/powerup_sweep.rst).

3 Open findings
===============

The findings of the review of the drawn core and of the revised plan after
it. None has a change in the design or the benches yet; the last column
names the test that the review asks for, and what of it runs today.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - Id
     - Failing case
     - Severity
     - Test named by the review; today
   * - DR-29
     - The noise bench holds ``ctrl`` and leaves out the loop filter's
       noise.
     - serious
     - The noise bench prints the sink term with ``ctrl`` held and free;
       today it holds ``ctrl`` only.
   * - DR-30
     - The sink path is about five times noisier than its devices'
       channel and shot noise.
     - serious
     - The noise bench's sink term at every corner; not yet run with
       ``ctrl`` free.
   * - DR-31
     - The shift converted with the smallest LSB overshoots by up to 37 %
       at the top of the swing.
     - serious
     - The offset bench's LSB at 0.72, 0.85 and 0.98 V; the errors and
       sens benches do not yet print the shift at the three levels.
   * - DR-32
     - The deciding amplifier kicks its own floating hold nodes by about
       4 mV.
     - serious
     - Rows ``kick_step_spread`` and ``kick_threshold_shift``, both in
       signoff/pending; the held-difference gain is not yet printed.
   * - DR-33
     - The other hold node starts tracking before a marginal decision
       ends.
     - serious
     - ``kick_threshold_shift`` at fast, ``decision_time`` and
       ``errors_8u`` at fast, all in signoff/pending.
   * - DR-34
     - CI took 17,505 CPU s, and its time-outs fail beside other load.
     - serious
     - The README's CPU table from one whole run: 11,796 CPU s for
       commit 145121b (10,284 s for 960870f). The sens bench still runs three records at once
       whatever the machine's cores; time-outs on 2 cores beside the rest
       of CI are not shown.
   * - DR-35
     - Each amplifier meets the adverse shift in one direction only.
     - serious
     - Counts by amplifier and direction in the errors and sens records;
       the benches run one assignment today.
   * - DR-36
     - A self-timed track edge takes its time from the tracking window.
     - serious
     - The hold node's settling at slow_cold; the core has no self-timed
       track edge.
   * - DR-37
     - Charge shared at reconnection is in no budget term.
     - serious
     - The errors bench's smallest held step of a run, the budget's step
       term and ``model_error_pct`` (pending); not yet printed.
   * - DR-38
     - Bias filters well below the crossover break power-up.
     - serious
     - ``powerup_settle`` and ``powerup_overshoot`` at every corner, met;
       the filters of bias.sp have their poles near 0.2 and 0.5 GHz,
       so no filter below the crossover is in yet.
   * - DR-39
     - One assignment per mean leaves an amplifier's worse direction
       untested at one mean.
     - serious
     - Counts by amplifier and direction at each mean; as DR-35.
   * - DR-40
     - The CPU budget rested on a solver tolerance that had moved held
       steps by 1.4 mV.
     - serious
     - The README's CPU table from one whole run, as DR-34; the decision
       benches keep reltol=1e-4.
