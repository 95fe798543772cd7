Loop released during a 1 us supply ramp
=======================================

1 Failure
---------

The power-up sweep of the guard of commit b947040 (run on commit 960870f,
doc/powerup_sweep.rst) passed every ramp of 10 to 150 ns, but with the
1 us ramp of supply, bias and clock the sink overshot by 27.1 % at typ and
10 uA and by 153 and 59.7 % at fast and 10 and 20 uA (limit 25 %), and at
ff, 1.08 V, 125 C with 150 uA the node was still moving at 3 us. Commit
b36442c, before the start-up guard's repair for 125 C, gave 29.5 % at typ
and 10 uA (`signoff sim runs/outside_ci.toml powerup_sweep --corner typ
--at tramp=1u --at imean=10u`).

2 Cause
-------

Once bok fell, bgood followed the supply, so the V-to-I stage was released
at about 0.86 V, 280 ns before the end of the ramp at typ. The loop then
acquired while floor, the V-to-I stage's bias and the clamps still moved
with the supply. vin was pulled 170 mV under vset, the sink peaked at
12.7 uA, and at the ramp's end ctrl dropped 2 mV within 10 ns. The same
record with the bias current at full from 10 ns gave 201 %, and with the
release held until the ramp's end by a diagnostic source 9.6 %.

3 Fix
-----

Not fixed. Charging bgood from the bias, so that its ramp follows the
supply's, met the overshoot with every ramp, but two cuts left the node
unsettled at 3 us at slow_cold and at ff, 1.08 V and 125 C, and the third
(65 fF) broke the step deck's operating point at typ
(doc/attempts/powerup_ramp_attempt_1 to 3). The guard is that of commit
b947040, and the 1 us ramps stay in signoff/pending.

4 Runs
------

The power-up sweep of this guard is in doc/powerup_sweep.rst, and the
sweeps of the three attempts are in their notes.
