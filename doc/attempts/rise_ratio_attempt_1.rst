Rise ratio attempt 1: V-to-I resistor in rppd at 1.9 kohm
=========================================================

1 Change
--------

The V-to-I resistor ``xrvi`` went from rsil (w=0.5u l=170u, 2.31 kohm
at typ) to rppd w=4u l=29.2u, 1.91 kohm at typ. The value was chosen so
that slow_cold, the corner with the highest ``loop_overshoot`` (23.56 %
at 10 uA), keeps the resistance it had in rsil (2.08 kohm). Nothing else
changed (commit 79f2105). It is kept (section 5).

2 Reason
--------

Above the zero of Cz the loop gain is gm_ota R_sc G / (s C_vin), with
G = 3/R from the flipped follower and the 1:3 sink mirror. gm_ota R_sc is
a ratio of capacitors (constant-gm reference on the loop clock), and C_vin
is the photodiode's fixed 420 fF plus the receiver's own load, so the
crossover follows R, and so does the boost's time constant 8 Cz / G. The
kit's corner sheets and temperature coefficients give the values below
(DC operating point of each resistor alone, plain ngspice with each
corner's model libraries and temperature).

.. list-table::
   :header-rows: 1

   * - Resistor
     - typ
     - slow
     - slow_cold
     - fast
     - Spread
   * - rsil, w=0.5u l=170u
     - 2306 ohm
     - 3432 ohm
     - 2085 ohm
     - 1576 ohm
     - 2.18
   * - rppd, w=4u l=29.2u
     - 1910 ohm
     - 2140 ohm
     - 2080 ohm
     - 1705 ohm
     - 1.26

rsil moves with its sheet (6.02 to 7.98 ohm per square) and its
+3100 ppm/K. rppd moves with a sheet of 234 to 286 ohm per square and only
+170 ppm/K, so its hot corner is close to its cold one.

3 Runs
------

The two extremes ran first, on commit f30ed96 with the change of section 1
in the worktree (the same netlist as commit 79f2105):

- `signoff sim signoff/rx.toml stability --corner slow --at imean=10u -j 1 --out build/signoff/a1_rise_slow`
- `signoff sim signoff/rx.toml stability --corner fast --at imean=150u -j 1 --out build/signoff/a1_rise_fast`

After attempt 2 the other six ran on commit 79f2105:

- `signoff sim signoff/rx.toml stability --corner slow_cold -j 2 --out build/signoff/a3_stab_slow_cold`
- `signoff sim signoff/rx.toml stability --corner typ -j 2 --out build/signoff/a3_stab_typ`
- `signoff sim signoff/rx.toml stability --corner slow --at imean=150u -j 1 --out build/signoff/a3_stab_slow150`
- `signoff sim signoff/rx.toml stability --corner fast --at imean=10u -j 1 --out build/signoff/a3_stab_fast10`

The rise and overshoot of each run are listed below against the whole CI
run of commit 3981e29.

.. list-table::
   :header-rows: 1

   * - Run
     - rsil (CI run)
     - rppd, 1.9 kohm
   * - typ, 10 uA
     - 137.7 ns, 18.25 %
     - 112.3 ns, 16.61 %
   * - typ, 150 uA
     - 120.0 ns, 3.549 %
     - 103.8 ns, 4.586 %
   * - slow, 10 uA
     - 310.7 ns, 2.967 %
     - 141.0 ns, 6.461 %
   * - slow, 150 uA
     - 227.4 ns, 0.148 %
     - 149.5 ns, 0.923 %
   * - slow_cold, 10 uA
     - 163.8 ns, 23.56 %
     - 163.5 ns, 23.51 %
   * - slow_cold, 150 uA
     - 154.3 ns, 2.833 %
     - 153.9 ns, 2.838 %
   * - fast, 10 uA
     - 82.03 ns, 17.54 %
     - 88.70 ns, 19.12 %
   * - fast, 150 uA
     - 73.52 ns, 7.950 %
     - 77.77 ns, 7.265 %
   * - rise_ratio
     - 4.23
     - 2.10

The sink transconductance at 10 uA comes from the ``sink_ac`` deck
(`signoff sim signoff/rx.toml sink_ac --corner C`, on commit f30ed96 for
rsil at slow, slow_cold and fast and on commit e223df4 for rppd, and
plain ngspice on the same deck with the typ header for rsil at typ). It
went from 1.070, 0.682, 1.075 and 1.639 mS (typ, slow, slow_cold, fast)
to 1.271, 1.040, 1.077 and 1.524 mS. The sink's current noise at typ and 80 uA comes from a plain
ngspice ``.noise`` run of the same deck with ctrl held by a noiseless
source: 146.9 and 20.73 pA/rtHz at 100 kHz and 100 MHz with rsil, 160.6
and 22.07 pA/rtHz with rppd.

4 Result
--------

Met: 163.5 ns (slow_cold, 10 uA) over 77.77 ns (fast, 150 uA) is 2.10,
and the highest overshoot is 23.51 % at slow_cold and 10 uA, where the
loop is as before. The typical resistance fell by 17 %, so G at typ rose
by 19 %, and the sink's current noise at typ by 9 % at 100 kHz and 6.5 %
at 100 MHz. For that reason attempt 2 tried the typical value first, and
this value was kept only after attempt 2 failed at slow_cold.

The noise estimate at typ (`signoff sim signoff/rx.toml noise --corner
typ -j 1 --out build/signoff/a3_noise_typ`, commit e223df4) reads the
sink's share over one bit as 1.545 mV of 1.805 mV rms and noise_shift as
12.64 mV, against 1.44 of 1.72 mV and 12.0 mV with rsil (whole CI run of
commit 3981e29). This is the cost of the change at typ. At fast, G is
7 % lower than before.

5 Loop benches
--------------

Every loop bench then ran at the four corners on commit e223df4, which
differs from 79f2105 only in comments, two runs at a time:
`signoff sim signoff/rx.toml BENCH --corner C -j 1 --out
build/signoff/a3_BENCH_C` for ``powerup``, ``step``, ``leak``, ``scres``
and ``sink_ac``. Every row held. The figures are listed below, each
against the whole CI run of commit 3981e29 in parentheses.

.. list-table::
   :header-rows: 1

   * - Row
     - typ
     - slow
     - slow_cold
     - fast
   * - powerup_settle, mV
     - 0.307 (0.304)
     - 0.877 (0.509)
     - 0.191 (0.192)
     - 0.566 (0.391)
   * - powerup_overshoot, %
     - 0.926 (0.737)
     - 0.454 (0.135)
     - 1.285 (1.270)
     - 1.428 (1.544)
   * - powerup_vin, mV
     - 66.94 (66.92)
     - 154.8 (159.9)
     - 272.7 (272.7)
     - -51.19 (-51.19)
   * - step_settle, mV
     - 0.402 (0.380)
     - 0.757 (0.259)
     - 0.082 (0.082)
     - 0.230 (0.276)
   * - step_overshoot, %
     - 0.701 (0.568)
     - 0.218 (0.091)
     - 0.503 (0.502)
     - 1.040 (1.129)
   * - leak_offset, mV
     - 0.310 (0.307)
     - 1.101 (1.010)
     - 0.122 (0.123)
     - 0.213 (0.214)
   * - scres_error, %
     - 0.357 (0.364)
     - 9.076 (8.814)
     - 6.664 (6.665)
     - 9.415 (9.735)
   * - sink_pole, MHz
     - 63.86 (68.51)
     - 46.14 (55.43)
     - 83.12 (83.30)
     - 81.95 (79.83)

The sink pole at slow fell from 55.4 to 46.1 MHz with the lower
resistance there, and scres_error at slow moved by 0.26 points with the
control range at which that bench holds ctrl.

5 Whole CI run
--------------

The whole CI run of commit 48a7f12 (`.ci/run` in a clean clone with an
empty HOME, 8 cores) carried this resistor and met rise_ratio (2.10). The
higher V-to-I gain at typ and slow raised the sink's noise: the noise
shift at typ went from 11.08 to 11.62 mV and at slow from 12.06 to
13.13 mV (`signoff sim signoff/rx.toml noise` at the four corners, on
commit d69313b and on d69313b with this branch merged). The transistors'
bisected sensitivity went from 8.625 uA (`signoff sim signoff/rx.toml sens
--corner typ` on commit d69313b) to 9.0 uA and errors_6u from 82 to 94,
and model_error_pct read 21.2 % against its 20 %. The resistor went back to
rsil in commit 3630a67, and the whole CI run of commit fd99bdd then stopped
the step deck at fast (note: Step deck at fast with rsil and the 12-finger
tail), so rppd is kept, with the sensitivity of the 48a7f12 run.
