vin above the supply at power-up
================================

1 Failure
---------

The ``powerup`` bench printed vin_over_vdd_mv = 329.7 at slow_cold on the
drawn core (`signoff sim signoff/rx.toml powerup --corner slow_cold`,
first-cut loop-deck settings of revision 234d7a3): vin was 330 mV above
the 1.08 V supply at the end of the 10 ns ramp and 292 mV above it while
the sink was held off. The PMOS devices with a diffusion on vin (the up
clamp, the sampler's transmission gates) have their wells on vdd, so the
review's limit is vdd + 0.3 V.

2 Cause
-------

The start-up guard holds the sink off for about 140 ns at slow_cold, and
meanwhile the up clamp, whose gate is on vset, carries all of the light.
At the end of the ramp it also carries the photodiode's displacement
current from the vpd ramp (420 fF at 108 mV/ns, about 45 uA). The slow,
cold PMOS needs vin 0.52 V above vset for 80 uA and 0.56 V for 125 uA.

3 Fix
-----

The up clamp is twice as wide (w=80u ng=8, replica two fingers, so the
balance current taken off is still four times the clamp's), and a
start-up clamp ``xmca`` (w=4u) with its gate on bgood holds vin a
threshold above bgood while the guard holds the sink. Neither alone was
enough (doc/attempts/powerup_vin_attempt_1 and 2). With the guard of
that fix the highest vin came at about 139 ns, when bgood was up and the
wide clamp held vin until the sink took the light.

4 Runs
------

`signoff sim signoff/rx.toml BENCH --corner C` on the drawn core, before
the fix at revision a432ae3 and after it at revision 84713e6, gave the
figures below (overshoot, settle and, for ``powerup``, vin_over_vdd_mv).
A negative vin_over_vdd_mv means that vin stayed under the supply.

.. list-table::
   :header-rows: 1

   * - Run
     - Before
     - After
   * - powerup typ
     - 0.760 %, 0.295 mV, 110.4 mV
     - 0.737 %, 0.304 mV, 66.9 mV (the sweep's 80 uA, 10 ns run)
   * - powerup slow_cold
     - 1.309 %, 0.184 mV, 329.7 mV
     - 1.270 %, 0.192 mV, 272.7 mV
   * - powerup fast
     - not run
     - 1.544 %, 0.391 mV, -51.2 mV
   * - step slow_cold
     - 0.496 %, 0.045 mV
     - 0.502 %, 0.082 mV
   * - step fast
     - not run
     - 1.129 %, 0.276 mV
   * - stability slow_cold, 10 uA
     - 23.7 % (CI run of revision 74e0078)
     - 23.56 %, rise 163.8 ns
   * - stability fast, 10 uA
     - 17.7 % (CI run of revision 74e0078)
     - 17.54 %, rise 82.0 ns

The stability runs keep the first cut's solver settings, as in the CI run
that gave their figures before the fix. The leak, kick, error and
sensitivity benches were not rerun on the revised clamps, which double the
up clamp's capacitance on vin and add the start-up clamp's.
