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
typ,slow,slow_cold,fast``) on commit dfa71d4 printed the figures below, on
the drawn and extracted sampler and sense amplifiers. The four runs took
2919 s of run time in all (``python3 -m haadex.cputime``).

.. list-table:: Terms at 6 uA of swing, mV
   :header-rows: 1
   :widths: 34 12 12 12 12

   * - Term
     - typ
     - slow
     - slow_cold
     - fast

   * - Step
     - 20.45
     - 20.23
     - 20.42
     - 20.43

   * - Trimmed offset
     - 4.00
     - 4.00
     - 4.00
     - 4.00

   * - In-circuit threshold
     - 3.06
     - 3.07
     - 5.36
     - 3.12

   * - Kick
     - 1.27
     - 1.31
     - 1.52
     - 1.38

   * - Charge injection
     - 0.05
     - 0.11
     - 0.04
     - 0.06

   * - Loop droop over a run
     - 0.62
     - 0.15
     - 0.66
     - 1.27

   * - Noise, 7 sigma (.noise estimate)
     - 12.02
     - 12.84
     - 10.92
     - 12.29

   * - Margin
     - -0.58
     - -1.25
     - -2.07
     - -1.68


.. list-table:: Terms at 8 uA of swing, mV
   :header-rows: 1
   :widths: 34 12 12 12 12

   * - Term
     - typ
     - slow
     - slow_cold
     - fast

   * - Step
     - 27.26
     - 26.97
     - 27.22
     - 27.25

   * - Trimmed offset
     - 4.00
     - 4.00
     - 4.00
     - 4.00

   * - In-circuit threshold
     - 3.06
     - 3.07
     - 5.36
     - 3.12

   * - Kick
     - 1.27
     - 1.31
     - 1.52
     - 1.38

   * - Charge injection
     - 0.06
     - 0.15
     - 0.05
     - 0.08

   * - Loop droop over a run
     - 0.83
     - 0.20
     - 0.88
     - 1.69

   * - Noise, 7 sigma (.noise estimate)
     - 12.02
     - 12.84
     - 10.92
     - 12.29

   * - Margin
     - 6.01
     - 5.40
     - 4.50
     - 4.70

3 Reading
=========

At 6 uA the budget has no margin at any corner, and the noise estimate is
the largest term. At 8 uA it leaves 4.5 to 6.0 mV, but the transistors'
error runs still make 6 to 19 errors at 8 uA (doc/attempts/errors_attempt_3.rst).
Those errors fall at the second and third bit of a run on the amplifier
whose shift is adverse. The threshold that fails them moves with the kicks
on the hold nodes while ``vin`` moves, and the core and threshold decks
measure it with ``vin`` still or on a single step, so the budget does not
hold it. The in-circuit threshold at slow_cold (5.36 mV, amplifier 2 at
-6.68 mV) is the largest of the static terms.
