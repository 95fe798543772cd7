=======================================
Loop decks on the drawn core, run time
=======================================

1 Settings
==========

The three loop decks (``powerup``, ``step``, ``stability``) simulate the
whole receiver with the drawn sampler and the extracted sense amplifiers,
which are held in reset as transistors. ``powerup`` and ``step`` run with
the settings below, each given in the deck after the configuration's
options. ``stability`` keeps the first cut's (reltol=1e-3, trtol=7,
0.25 ns), for the reason in section 4.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - ``reltol``
     - 1e-3
     - doc/attempts/loop_ci_time.rst compares it with 1e-4
   * - ``trtol``
     - 20 (default 7)
     - the truncation error sets the step around every clock edge
   * - step ceiling
     - 1 ns (``tran 1n``)
     - the 0.25 ns step of the first cut also capped the internal step
   * - method
     - gear, from the configuration
     - trapezoidal moved vin's mean by 1 mV (section 3)
   * - saved vectors
     - the measured ones only
     - as before

The records keep their lengths, because every row is read where the
specification places it: ``powerup`` and ``step`` still end 3.03 and
3.04 us after their events, and the settle row reads vin's mean from 3 us.
The stability record was checked for slack and has none (section 2).

2 Where the time goes
=====================

The first 400 ns of the ``step`` run deck at typ (the deck that
``signoff sim signoff/rx.toml step --corner typ`` wrote at revision
234d7a3, with ``.option acct`` and ``rusage all`` added, plain ngspice)
gave the account below.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - circuit equations
     - 1455 (7164 non-zeroes)
   * - MOS instances
     - 371, of which 208 in the two held sense amplifiers
   * - CPU
     - 130.7 s, of which 120.9 s matrix load, 4.8 s factor, 1.5 s solve
   * - initial solution
     - 2473 iterations, about 9.5 s
   * - timepoints
     - 8019, of which 1363 rejected (17 %)
   * - iterations
     - 31714, 4.0 a timepoint

Device evaluation takes 93 % of the time, so the linear solver is not
the limit: KLU (``.option klu``) ran the same piece in 132.1 s. The drawn
sense amplifier's tail mirror is 64 separate fingers where the schematic
had one instance with m=64, so the held amplifiers alone are 208
evaluations an iteration against 50 on the schematic core, and the
whole receiver 371 against 211.

The whole typ records of the first cut have 49,948 (``powerup``) and
50,469 (``step``) points over about 3 us, 66 a clock period. 70 % of the
steps lie in the 0.5 ns after each clock edge, where phase_gen, the
sampler and the SC switches move, and only 12 % (6021 steps) are held to
the 0.25 ns ceiling in the quiet part of each half period.

The stability record has no slack. At typ and 10 uA its sink's period
means are still 1.3 % of the step away from the final level at 980 ns,
against the 2 % band within which ``haadex.loop`` accepts the final
window, so its 1.1 us record stays.

3 Screening
===========

The same 400 ns piece was run with one setting changed at a time. The
table gives the CPU seconds, the Newton iterations and timepoints of the
transient, and the largest difference of vin's and the sink's means over
one clock period from the first cut's, from 200 to 400 ns (the 100 uA
step is at 20 to 40 ns). Two runs of the first cut itself (with and
without KLU) differ by 0.15 mV and 0.03 uA there, which is the noise of
this comparison. The CPU seconds were taken with up to six other
simulations on the machine, so the iterations are the better guide.

.. list-table::
   :header-rows: 1

   * - Variant
     - CPU s
     - Iterations
     - Accepted
     - Rejected
     - vin
     - Sink
   * - first cut (gear, trtol=7, 0.25 ns)
     - 130.7
     - 31714
     - 6656
     - 1363
     - 0
     - 0
   * - KLU
     - 132.1
     - 31744
     - 6663
     - 1363
     - 0.15 mV
     - 0.03 uA
   * - 1 ns ceiling
     - 121.3
     - 31156
     - 6428
     - 1346
     - 0.12 mV
     - 0.03 uA
   * - trtol=20
     - 97.0
     - 25094
     - 5201
     - 875
     - 0.29 mV
     - 0.04 uA
   * - trtol=20, abstol=1e-11, vntol=1e-5
     - 85.2
     - 24101
     - 5202
     - 877
     - 0.26 mV
     - 0.04 uA
   * - trapezoidal
     - 93.5
     - 24930
     - 5205
     - 1006
     - 1.41 mV
     - 0.05 uA
   * - trapezoidal, trtol=20
     - 81.5
     - 19168
     - 4186
     - 193
     - 1.06 mV
     - 0.08 uA
   * - trtol=50, 1 ns ceiling
     - 81.0
     - 18259
     - 3798
     - 14
     - 0.48 mV
     - 0.07 uA
   * - trtol=200, 1 ns ceiling
     - 61.2
     - 16064
     - 3004
     - 14
     - 2.60 mV
     - 0.26 uA
   * - clock edges from tanh of a sine, no breakpoints
     - 134.2
     - 39584
     - 4576
     - 2128
     - 10.2 mV
     - 0.41 uA

The trapezoidal rule moves vin's mean by more than 1 mV in the settled
part, and trtol=200 by 2.6 mV, so neither is used. A smooth clock without
breakpoints was slower and moved the figures. trtol=50 with the 1 ns
ceiling saves 42 % of the iterations and leaves the means within 0.5 mV
and 0.07 uA, and trtol=20 saves 21 % and stays within 0.3 mV. Both were
then run on whole records (section 4).

4 Figures before and after
==========================

Whole records were run with `signoff sim signoff/rx.toml BENCH --corner
C` under `/usr/bin/time -v` on the drawn core with the loop of revision
234d7a3, first with the first cut's settings (revision 234d7a3, the
power-up deck's ramp already a parameter of the same 10 ns), then with
trtol=50 and the 1 ns ceiling (revision 42afc28), then with trtol=20
and the 1 ns ceiling (the settings of section 1, revision a432ae3).
slow_cold is the slowest corner here: its ``step`` run took the longest. The CPU seconds are user
plus system time of the whole ``signoff sim`` (extraction included), with
four to six other simulations on the machine.

The figures and CPU seconds are listed below. A refused run is one that
``haadex.loop`` would not read, with its reason.

.. list-table::
   :header-rows: 1

   * - Run
     - First cut
     - trtol=50
     - trtol=20 (kept)
   * - powerup typ
     - 737 s: 0.753 %, 0.309 mV, 110.4 mV
     - 483 s: 0.768 %, 0.401 mV, 110.2 mV
     - 480 s: 0.760 %, 0.295 mV, 110.4 mV
   * - powerup slow_cold
     - 825 s: 1.346 %, 0.159 mV, 329.7 mV
     - 341 s: refused, vin's period means span 1.33 mV over the final 25 periods
     - 352 s: 1.309 %, 0.184 mV, 329.7 mV
   * - step typ
     - 722 s: 0.571 %, 0.289 mV
     - 353 s: 0.584 %, 0.272 mV
     - 449 s: 0.577 %, 0.381 mV
   * - step slow_cold
     - 1073 s: 0.499 %, 0.052 mV
     - 376 s: refused, vin's period means span 1.38 mV
     - 639 s: 0.496 %, 0.045 mV
   * - stability typ, 10 uA
     - 413 s: 18.68 %, rise 135.0 ns
     - 171 s: refused, the sink's period means span 52.9 nA before the step (limit 30.3 nA)
     - 261 s: refused, 47.9 nA (limit 29.9 nA)

The figures are overshoot, settle and (for ``powerup``) vin_over_vdd_mv.
Every kept run is within 0.04 % points of overshoot and 0.10 mV of settle
of the first cut, against the 1 % point and 0.5 mV allowed.

At trtol=50 the means over one clock period scatter by about 0.5 mV in
vin, where the first cut's scatter by 0.1 mV, and at slow_cold that was
enough for ``haadex.loop`` to refuse both records as still moving (1 mV
band). At trtol=20 the final 25 periods of vin span 0.54 mV (``powerup``
typ), 0.55 mV (``step`` typ), 0.26 mV (``powerup`` slow_cold) and 0.25 mV
(``step`` slow_cold), against 0.16 to 0.19 mV in the first cut. For
``powerup``, trtol=20 cost about as much CPU time as trtol=50.

The stability bench checks its start on the sink within 3 % of a 1 uA
step, so its sink's period means must scatter by less than 30 nA. The
first cut scatters by 20 nA there, and both looser settings by about
50 nA, so ``stability`` keeps the first cut's settings.

5 Budget
========

The 16 loop runs of a CI run are estimated below from the runs of
section 4 (typ and slow_cold measured) and, for the kept settings, the
fast runs of doc/failures/powerup_vin_above_supply.rst (488 s for
``powerup`` and 528 s for ``step``). A corner without a run is taken as
the mean of the others.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - First cut
     - Kept settings
     - Longest run
   * - powerup
     - 4
     - about 3,120 s
     - about 1,760 s
     - 488 s (fast)
   * - step
     - 4
     - about 3,590 s
     - about 2,150 s
     - 639 s (slow_cold)
   * - stability
     - 8
     - about 3,300 s
     - about 3,300 s
     - about 410 s
   * - all
     - 16
     - about 10,000 s
     - about 7,210 s
     -

The loop decks therefore still miss their budget of about 2,500 CPU s
and 6 minutes a run. The time is device evaluation, and more than half of
it is the two held sense amplifiers, whose drawn tail mirrors are 64
instances each. The looser step settings that would save more scatter the
clock-period means by more than the stillness checks of ``haadex.loop``
allow, and ``stability`` cannot take even trtol=20.
