=====================
Power-up sweep
=====================

1 Design
========

The ``powerup`` deck takes the light (``imean``, default 80u) and the
supply ramp (``tramp``, default 10n) as parameters. The supply, vpd, the
bias current and the clock amplitude ramp together from zero over
``tramp``, and the light is on from the start. signoff writes the run's
parameters ahead of the deck and again after it, so a value given with
``--at`` wins over the deck's default. The sweep checks this on every run:
``light_ua`` is read from the photodiode model's current in the record and
``ramp_ns`` from v(vdd), not from the parameters.

``make powerup-sweep`` runs the bench ``powerup_sweep`` of
``runs/outside_ci.toml`` (the same deck, with ``haadex.post
powerup_sweep``) once for each corner in ``SWEEP_CORNERS`` (typ and slow
unless given), ramp in ``SWEEP_RAMPS`` (10n, 30n, 70n, 100n, 150n and 1u)
and light in ``SWEEP_LIGHTS`` (10u, 20u, 80u and 150u). Each record is its
own make target, so ``make -k -j N`` runs N of them side by side; each
writes ``build/runs/powerup_sweep_CORNER_RAMP_LIGHT.txt``, and the target
collects their figures in ``build/runs/powerup_sweep.txt``. Besides the
power-up rows' figures (overshoot, settle and vin_over_vdd_mv) it prints
``reach_ns``, the time from the start of the ramp at which the sink's mean
over a clock period first reaches 90 % of the light. The 125 C crossings
typ_hot_low (tt, 1.08 V), fast_hot_low (ff, 1.08 V) and slow_hot_high
(ss, 1.32 V) are corners of ``runs/outside_ci.toml`` (doc/runs.rst).
Every record simulates bias, phase_gen and dc_loop from their schematic
netlists and the sampler and sense amplifiers from their drawn, extracted
layout, as signoff prints for each run; no figure here comes from the
model.

The limits are the power-up rows': sink overshoot at most 25 % and the
node's mean within 10 mV of vset by 3 us. vin_over_vdd_mv is judged by the
``powerup_vin`` row (vdd + 0.3 V) at 80 uA only.

2 Results
=========

The sweep ran on commit 960870f, whose start-up guard is that of commit
b947040 (Cc onto bok, fb held with floor;
doc/failures/powerup_guard_slow_ramp.rst), as three make commands, one
after another, after `make build`::

    make -k -j8 -o build powerup-sweep
    make -k -j8 -o build powerup-sweep SWEEP_CORNERS="slow_cold fast" \
        SWEEP_RAMPS="10n 100n 1u" SWEEP_LIGHTS="10u 20u 150u"
    make -k -j8 -o build powerup-sweep SWEEP_CORNERS="typ_hot_low fast_hot_low slow_hot_high" \
        SWEEP_RAMPS="30n 70n 100n 1u" SWEEP_LIGHTS="10u 20u 150u"

102 records ran: typ and slow with six ramps and four lights, slow_cold
and fast with three ramps and three lights, and the three crossings with
four ramps and three lights. 101 were measured, and each read back the
light and the ramp it was given. ``haadex.post`` refused one, fast_hot_low
with the 1 us ramp and 150 uA: vin's period means spanned 1.12 mV over
the last 25 periods, against 1 mV. In that record vin's 2 ns mean was
about 11 mV above vset at 2.5 us and about 6 mV at 2.95 us, still falling,
so the meter takes no settle figure from it and the row is not shown met
there.

Every ramp of 10 to 150 ns met both rows at every corner and crossing:
at most 14.76 % of overshoot (fast, 10 uA, 10 ns) and 3.96 mV of settle
(fast_hot_low, 20 uA, 100 ns). The sink reached 90 % of the light 188 ns
(fast, 150 uA, 10 ns) to 538 ns (slow, 10 uA, 150 ns) after the start.
vin rose at most 298.96 mV above vdd (slow_cold, 150 uA, 10 ns), 229.7 mV
at 20 uA there; the ``powerup_vin`` row judges 80 uA only.

The 1 us ramp fails the overshoot at typ with 10 uA (27.09 %) and at fast
with 10 and 20 uA (153.45 and 59.67 %), and the settle at fast_hot_low
with 150 uA; it meets both rows at slow, slow_cold (at most 21.94 %),
typ_hot_low and slow_hot_high (at most 21.58 %). The loop is released
during the ramp (doc/failures/powerup_release_during_ramp.rst); there the
sink reached 90 % of the light 549 to 1155 ns after the start.
Each cell below gives the overshoot and the settle figure.

.. list-table:: typ: overshoot and settle, commit 960870f
   :header-rows: 1

   * - Ramp
     - 10 uA
     - 20 uA
     - 80 uA
     - 150 uA
   * - 10 ns
     - 9.33 %, 0.30 mV
     - 4.30 %, 0.30 mV
     - 0.91 %, 0.31 mV
     - 0.45 %, 0.29 mV
   * - 30 ns
     - 9.23 %, 0.30 mV
     - 4.49 %, 0.30 mV
     - 0.91 %, 0.31 mV
     - 0.45 %, 0.29 mV
   * - 70 ns
     - 9.64 %, 0.30 mV
     - 4.77 %, 0.30 mV
     - 0.90 %, 0.31 mV
     - 0.45 %, 0.29 mV
   * - 100 ns
     - 9.68 %, 0.30 mV
     - 5.23 %, 0.30 mV
     - 0.90 %, 0.31 mV
     - 0.45 %, 0.30 mV
   * - 150 ns
     - 9.31 %, 0.30 mV
     - 5.91 %, 0.30 mV
     - 0.92 %, 0.31 mV
     - 0.44 %, 0.30 mV
   * - 1 us
     - 27.09 %, 0.25 mV
     - 16.80 %, 0.28 mV
     - 3.82 %, 0.12 mV
     - 1.60 %, 0.15 mV

.. list-table:: slow: overshoot and settle, commit 960870f
   :header-rows: 1

   * - Ramp
     - 10 uA
     - 20 uA
     - 80 uA
     - 150 uA
   * - 10 ns
     - 4.90 %, 1.08 mV
     - 3.59 %, 1.06 mV
     - 0.38 %, 0.85 mV
     - 0.13 %, 0.48 mV
   * - 30 ns
     - 5.11 %, 1.08 mV
     - 3.73 %, 1.06 mV
     - 0.40 %, 0.86 mV
     - 0.13 %, 0.47 mV
   * - 70 ns
     - 5.88 %, 1.08 mV
     - 4.06 %, 1.06 mV
     - 0.43 %, 0.87 mV
     - 0.13 %, 0.45 mV
   * - 100 ns
     - 6.42 %, 1.08 mV
     - 4.20 %, 1.07 mV
     - 0.49 %, 0.88 mV
     - 0.14 %, 0.44 mV
   * - 150 ns
     - 7.46 %, 1.09 mV
     - 4.45 %, 1.08 mV
     - 0.60 %, 0.91 mV
     - 0.14 %, 0.43 mV
   * - 1 us
     - 9.45 %, 1.48 mV
     - 6.75 %, 1.56 mV
     - 1.00 %, 1.84 mV
     - 0.42 %, 1.55 mV

.. list-table:: slow_cold: overshoot and settle, commit 960870f
   :header-rows: 1

   * - Ramp
     - 10 uA
     - 20 uA
     - 150 uA
   * - 10 ns
     - 6.98 %, 0.26 mV
     - 6.14 %, 0.24 mV
     - 0.32 %, 0.06 mV
   * - 100 ns
     - 6.94 %, 0.27 mV
     - 7.78 %, 0.25 mV
     - 0.31 %, 0.04 mV
   * - 1 us
     - 21.94 %, 0.52 mV
     - 17.38 %, 0.59 mV
     - 1.15 %, 0.40 mV

.. list-table:: fast: overshoot and settle, commit 960870f
   :header-rows: 1

   * - Ramp
     - 10 uA
     - 20 uA
     - 150 uA
   * - 10 ns
     - 14.76 %, 0.29 mV
     - 6.75 %, 0.41 mV
     - 0.70 %, 0.37 mV
   * - 100 ns
     - 14.68 %, 0.31 mV
     - 6.69 %, 0.24 mV
     - 0.70 %, 0.03 mV
   * - 1 us
     - 153.45 %, 0.25 mV
     - 59.67 %, 0.39 mV
     - 6.20 %, 0.34 mV

.. list-table:: typ_hot_low: overshoot and settle, commit 960870f
   :header-rows: 1

   * - Ramp
     - 10 uA
     - 20 uA
     - 150 uA
   * - 30 ns
     - 3.60 %, 1.67 mV
     - 2.39 %, 1.63 mV
     - 0.12 %, 1.16 mV
   * - 70 ns
     - 3.72 %, 1.68 mV
     - 2.63 %, 1.64 mV
     - 0.12 %, 1.15 mV
   * - 100 ns
     - 3.92 %, 1.68 mV
     - 2.84 %, 1.64 mV
     - 0.12 %, 1.15 mV
   * - 1 us
     - 9.43 %, 1.65 mV
     - 6.77 %, 1.41 mV
     - 0.14 %, 1.09 mV

.. list-table:: fast_hot_low: overshoot and settle, commit 960870f
   :header-rows: 1

   * - Ramp
     - 10 uA
     - 20 uA
     - 150 uA
   * - 30 ns
     - 0.24 %, 3.48 mV
     - 0.19 %, 3.92 mV
     - 0.04 %, 1.53 mV
   * - 70 ns
     - 0.24 %, 3.44 mV
     - 0.19 %, 3.93 mV
     - 0.04 %, 1.47 mV
   * - 100 ns
     - 0.24 %, 3.41 mV
     - 0.20 %, 3.96 mV
     - 0.04 %, 1.43 mV
   * - 1 us
     - 0.23 %, 0.11 mV
     - 0.13 %, 1.73 mV
     - refused

.. list-table:: slow_hot_high: overshoot and settle, commit 960870f
   :header-rows: 1

   * - Ramp
     - 10 uA
     - 20 uA
     - 150 uA
   * - 30 ns
     - 7.40 %, 1.45 mV
     - 3.84 %, 1.40 mV
     - 0.23 %, 0.97 mV
   * - 70 ns
     - 8.19 %, 1.45 mV
     - 4.19 %, 1.40 mV
     - 0.23 %, 0.96 mV
   * - 100 ns
     - 8.90 %, 1.45 mV
     - 4.52 %, 1.40 mV
     - 0.22 %, 0.96 mV
   * - 1 us
     - 21.58 %, 1.29 mV
     - 12.60 %, 1.09 mV
     - 0.37 %, 0.95 mV

3 Attempts on the 1 us ramp
===========================

Three attempts charged bgood from the bias, so that the release would
follow the supply's ramp (commits dbcffa1, 2b33f8b and 0a70d37,
doc/attempts/powerup_ramp_attempt_1 to 3). Each met the overshoot with
every ramp it ran, but the first two left the node unsettled at 3 us at
slow_cold and at fast_hot_low, and the third lost the step deck's
operating point at typ. None was kept; each note gives its sweep's
commands and figures.
