=====================
Haadex error budget
=====================

1 Design
========

``haadex.budget`` splits the per-bit step on the held difference into its
error terms. It runs the model's block benches at the corner in force
(``benches/model_loop.sp``, ``benches/model_core.sp``,
``benches/model_threshold.sp`` for each amplifier, the offset deck's LSB
and balance code, and the noise bench) on the same netlists as the error
benches, and prints each term and the margin at 6 and 8 uA of swing. It
can also read the figures that the ``model`` bench printed
(``python3 -m haadex.budget FILE``).

The terms are defined below.

.. list-table::
   :header-rows: 1
   :widths: 26 64

   * - Term
     - Definition
   * - Step
     - swing x 2 ns / C_vin, times the hold gain (C_vin from the core deck's steps)
   * - Trimmed offset
     - the specification's 4 mV
   * - In-circuit threshold
     - the larger of the two amplifiers' thresholds at mid-scale in the receiver, less the threshold that the balance code cancels (balance code x LSB at 0.85 V)
   * - Kick
     - the larger of the two amplifiers' kicks on the held difference during the decision
   * - Charge injection
     - the hold gain's shortfall from 1 on the step, the part of the hold pedestal that follows the level
   * - Loop droop over a run
     - the sink's change over an eight-bit run, scaled to the swing, integrated over one bit on C_vin
   * - Noise
     - seven sigma of the .noise estimate (doc/noise_estimate.rst), an estimate and not a transient figure
   * - Margin
     - the step less every other term

2 Figures
=========

``make budget`` (``signoff sim runs/outside_ci.toml budget --corner
typ,slow,slow_cold,fast``, run with ``-j 2``) on commit d69313b printed the
figures below, on the drawn and extracted sampler and sense amplifiers
(12-finger tail) and with the noise estimate on 600 fF. The four runs took
1399 s of run time in all (``python3 -m haadex.cputime``).

.. list-table:: Terms at 6 uA of swing, mV
   :header-rows: 1
   :widths: 34 12 12 12 12

   * - Term
     - typ
     - slow
     - slow_cold
     - fast

   * - Step
     - 19.61
     - 19.39
     - 19.56
     - 19.64

   * - Trimmed offset
     - 4.00
     - 4.00
     - 4.00
     - 4.00

   * - In-circuit threshold
     - 3.39
     - 3.11
     - 5.35
     - 3.12

   * - Kick
     - 1.31
     - 1.31
     - 1.53
     - 1.38

   * - Charge injection
     - 0.03
     - 0.08
     - 0.01
     - 0.07

   * - Loop droop over a run
     - 0.50
     - 0.07
     - 0.51
     - 1.11

   * - Noise, 7 sigma (.noise estimate)
     - 11.08
     - 12.06
     - 10.10
     - 11.24

   * - Margin
     - -0.69
     - -1.23
     - -1.92
     - -1.29


.. list-table:: Terms at 8 uA of swing, mV
   :header-rows: 1
   :widths: 34 12 12 12 12

   * - Term
     - typ
     - slow
     - slow_cold
     - fast

   * - Step
     - 26.15
     - 25.86
     - 26.09
     - 26.18

   * - Trimmed offset
     - 4.00
     - 4.00
     - 4.00
     - 4.00

   * - In-circuit threshold
     - 3.39
     - 3.11
     - 5.35
     - 3.12

   * - Kick
     - 1.31
     - 1.31
     - 1.53
     - 1.38

   * - Charge injection
     - 0.04
     - 0.11
     - 0.01
     - 0.10

   * - Loop droop over a run
     - 0.66
     - 0.09
     - 0.68
     - 1.48

   * - Noise, 7 sigma (.noise estimate)
     - 11.08
     - 12.06
     - 10.10
     - 11.24

   * - Margin
     - 5.67
     - 5.19
     - 4.43
     - 4.86

3 Reading
=========

At 6 uA the budget has no margin at any corner (-0.69 to -1.92 mV), and
the noise estimate is the largest term. At 8 uA it leaves 4.4 to 5.7 mV,
but the transistors' error runs still make 6 and 13 errors at 8 uA at typ
(``signoff sim signoff/rx.toml errors --corner typ --at imean=10u,150u --at
iswing=8u`` on commit d69313b).
Those errors fall at the second and third bit of a run on the amplifier
whose shift is adverse. The threshold that fails them moves with the kicks
on the hold nodes while ``vin`` moves, and the core and threshold decks
measure it with ``vin`` still or on a single step, so the budget does not
hold it. The in-circuit threshold at slow_cold (5.35 mV, amplifier 2 at
-6.68 mV) is the largest of the static terms.
