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

The sweeps of sections 2.1 to 2.3 ran as up to three make commands, one
after another (in the order below for 2.2 and 2.3, in the reverse order
for 2.1), after `make build`:

    make -k -j8 -o build powerup-sweep SWEEP_CORNERS="slow_cold fast" SWEEP_RAMPS=... SWEEP_LIGHTS=...
    make -k -j8 -o build powerup-sweep SWEEP_CORNERS="typ_hot_low fast_hot_low slow_hot_high" SWEEP_RAMPS=... SWEEP_LIGHTS=...
    make -k -j8 -o build powerup-sweep

with the ramps and lights named in each section, and the sweep of section
2.4 as the two commands given there. Every record that was measured read
back the light and the ramp it was given.

2.1 Commit b947040
------------------

The start-up guard of this tree, repaired for 125 C (Cc onto bok, fb held
with floor; doc/failures/powerup_guard_slow_ramp.rst). slow_cold and fast ran
10 and 150 uA with 10 ns, 100 ns and 1 us ramps, the crossings 10 and
20 uA with 30, 70 and 100 ns ramps.

Every ramp of 10 to 150 ns met both rows at every corner and crossing.
The largest overshoots there were 14.8 % at fast (10 uA, 10 ns), 9.7 % at
typ, 8.9 % at slow_hot_high, 7.5 % at slow and 7.0 % at slow_cold, all at
10 uA, and the largest settle figure 3.96 mV at fast_hot_low. The 1 us
ramp failed at three corners (doc/failures/powerup_release_during_ramp.rst):

.. list-table:: Overshoot with the 1 us ramp, commit b947040
   :header-rows: 1

   * - Corner
     - 10 uA
     - 20 uA
     - 80 uA
     - 150 uA
   * - typ
     - 27.09 %
     - 16.80 %
     - 3.82 %
     - 1.60 %
   * - slow
     - 9.45 %
     - 6.75 %
     - 1.00 %
     - 0.42 %
   * - slow_cold
     - 21.94 %
     -
     -
     - 1.15 %
   * - fast
     - 153.45 %
     -
     -
     - 6.20 %

2.2 Commit dbcffa1
------------------

Attempt 1 on the 1 us ramps (doc/attempts/powerup_ramp_attempt_1.rst):
bgood charged from the bias through a 0.15 um by 1.2 um PMOS into 100 fF.
Only the first command ran (slow_cold and fast; 10 ns, 100 ns and 1 us;
10, 20 and 150 uA), and the sweep was stopped after it. Every overshoot
was met (at most 14.85 % at fast, 10 uA, 10 ns), but at slow_cold the loop
was released 1.05 to 1.52 us after the start (reach_ns), and with the 1 us
ramp at 10 and 150 uA ``haadex.post`` refused the records: vin's period
means spanned 1.14 and 4.09 mV over the last 25 periods, against 1 mV, so
the node had not settled by 3 us.

2.3 Commit 2b33f8b
------------------

Attempt 2 (doc/attempts/powerup_ramp_attempt_2.rst): bgood charged
through a 1 um by 8 um PMOS into 80 fF. The first two commands ran
(slow_cold and fast with 10 ns, 100 ns and 1 us ramps; the
three crossings with 30 ns, 100 ns and 1 us ramps; 10, 20 and 150 uA
each), and the sweep was stopped in the third. Every overshoot was met
(at most 11.52 % at fast, 10 uA, 10 ns) and every settle figure (at most
3.86 mV at fast_hot_low, 150 uA, 1 us), but at fast_hot_low with the 1 us
ramp and 10 uA ``haadex.post`` refused the record: vin's period means
spanned 1.12 mV over the last 25 periods. The loop was released near
1.3 us there, and its tail at 10 uA and 125 C was 41 mV above vset at
1.5 us and 2.5 mV at 3 us, still closing.

2.4 Commit 0a70d37
------------------

Attempt 3 (doc/attempts/powerup_ramp_attempt_3.rst): bgood charged
through the 1 um by 8 um PMOS into 65 fF. It was not kept, because it
broke the step deck's operating point at typ. Two commands ran 64
records side by side on 8 cores:

    make -k -j8 -o build powerup-sweep/typ_10n_10u ... powerup-sweep/slow_1u_150u
    make -k -j8 -o build SWEEP_CORNERS="typ_hot_low fast_hot_low slow_hot_high slow_cold fast" \
        SWEEP_RAMPS="100n 1u" SWEEP_LIGHTS="10u 20u 150u" powerup-sweep/typ_hot_low_1u_10u ...

The first named 78 records, and make ran the 48 default ones (typ and
slow, six ramps, four lights); the other 30 have no rule without the
corner variables and did not run. The second ran the 1 us ramp with 10,
20 and 150 uA at the three crossings, slow_cold and fast, and typ_hot_low
with 100 ns and 10 uA. The other ramps at the crossings, slow_cold and fast ran on commit 2b33f8b only (section 2.3),
whose guard differs in bgood's capacitor; the CI row
``powerup_ramp_overshoot`` runs 100 ns and 20 uA at the four corners on
every commit.

Every record was measured and met both rows. The largest overshoot was
18.57 % at slow_cold with 10 uA and the 1 us ramp, against 6.75 % with
80 fF; the next largest 9.44 % at fast, 10 uA, 1 us. The largest settle
figure was 4.70 mV at fast_hot_low, 150 uA, 1 us. vin rose at most
164.8 mV above vdd (slow, 150 uA, 10 ns). reach_ns ran from 600 ns (typ, 150 uA, 10 ns)
to 1439 ns (slow_hot_high, 10 uA, 1 us): this guard releases the sink
several hundred ns after the supply is up, where on commit b947040 the
sink reached 90 % of the light 188 to 538 ns after the start with ramps
of 10 to 150 ns. Each cell below gives the overshoot and the settle
figure.

.. list-table:: typ: overshoot and settle, commit 0a70d37
   :header-rows: 1

   * - Ramp
     - 10 uA
     - 20 uA
     - 80 uA
     - 150 uA
   * - 10 ns
     - 8.10 %, 0.36 mV
     - 3.06 %, 0.35 mV
     - 0.62 %, 0.33 mV
     - 0.31 %, 0.26 mV
   * - 30 ns
     - 8.08 %, 0.36 mV
     - 3.06 %, 0.35 mV
     - 0.62 %, 0.33 mV
     - 0.31 %, 0.26 mV
   * - 70 ns
     - 8.11 %, 0.36 mV
     - 3.06 %, 0.36 mV
     - 0.62 %, 0.33 mV
     - 0.31 %, 0.26 mV
   * - 100 ns
     - 8.11 %, 0.36 mV
     - 3.06 %, 0.36 mV
     - 0.62 %, 0.33 mV
     - 0.31 %, 0.26 mV
   * - 150 ns
     - 8.11 %, 0.37 mV
     - 3.05 %, 0.36 mV
     - 0.62 %, 0.33 mV
     - 0.31 %, 0.25 mV
   * - 1 us
     - 7.95 %, 0.48 mV
     - 2.95 %, 0.41 mV
     - 1.17 %, 0.33 mV
     - 0.71 %, 0.25 mV

.. list-table:: slow: overshoot and settle, commit 0a70d37
   :header-rows: 1

   * - Ramp
     - 10 uA
     - 20 uA
     - 80 uA
     - 150 uA
   * - 10 ns
     - 2.57 %, 1.05 mV
     - 0.89 %, 0.93 mV
     - 0.17 %, 0.51 mV
     - 0.09 %, 0.02 mV
   * - 30 ns
     - 2.57 %, 1.05 mV
     - 0.89 %, 0.93 mV
     - 0.17 %, 0.50 mV
     - 0.09 %, 0.04 mV
   * - 70 ns
     - 2.55 %, 1.04 mV
     - 0.89 %, 0.92 mV
     - 0.17 %, 0.47 mV
     - 0.09 %, 0.08 mV
   * - 100 ns
     - 2.54 %, 1.04 mV
     - 0.88 %, 0.91 mV
     - 0.17 %, 0.45 mV
     - 0.09 %, 0.11 mV
   * - 150 ns
     - 2.53 %, 1.04 mV
     - 0.88 %, 0.90 mV
     - 0.16 %, 0.43 mV
     - 0.09 %, 0.16 mV
   * - 1 us
     - 2.47 %, 0.76 mV
     - 0.79 %, 0.36 mV
     - 0.60 %, 0.07 mV
     - 0.20 %, 1.40 mV

.. list-table:: slow_cold: overshoot and settle, commit 0a70d37
   :header-rows: 1

   * - Ramp
     - 10 uA
     - 20 uA
     - 150 uA
   * - 1 us
     - 18.57 %, 0.43 mV
     - 6.48 %, 0.28 mV
     - 1.08 %, 0.13 mV

.. list-table:: fast: overshoot and settle, commit 0a70d37
   :header-rows: 1

   * - Ramp
     - 10 uA
     - 20 uA
     - 150 uA
   * - 1 us
     - 9.44 %, 0.34 mV
     - 6.52 %, 0.33 mV
     - 1.40 %, 0.29 mV

.. list-table:: typ_hot_low: overshoot and settle, commit 0a70d37
   :header-rows: 1

   * - Ramp
     - 10 uA
     - 20 uA
     - 150 uA
   * - 100 ns
     - 2.58 %, 1.69 mV
     -
     -
   * - 1 us
     - 2.60 %, 1.77 mV
     - 0.80 %, 1.38 mV
     - 0.28 %, 0.57 mV

.. list-table:: fast_hot_low: overshoot and settle, commit 0a70d37
   :header-rows: 1

   * - Ramp
     - 10 uA
     - 20 uA
     - 150 uA
   * - 1 us
     - 0.24 %, 1.22 mV
     - 0.13 %, 0.18 mV
     - 0.37 %, 4.70 mV

.. list-table:: slow_hot_high: overshoot and settle, commit 0a70d37
   :header-rows: 1

   * - Ramp
     - 10 uA
     - 20 uA
     - 150 uA
   * - 1 us
     - 3.26 %, 1.21 mV
     - 1.53 %, 1.01 mV
     - 0.12 %, 1.17 mV
