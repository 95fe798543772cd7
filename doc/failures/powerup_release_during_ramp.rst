Loop released during a 1 us supply ramp
=======================================

1 Failure
---------

The power-up sweep of commit b947040 (doc/powerup_sweep.rst) passed every
ramp of 10 to 150 ns, but with the 1 us ramp of supply, bias and clock the
sink overshot by 27.1 % at typ and 10 uA, 16.8 % at typ and 20 uA, 21.9 %
at slow_cold and 10 uA and 153 % at fast and 10 uA (limit 25 %). Commit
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

bgood is charged by 1/8 of a 1 uA bias unit into 65 fF instead of by a
long PMOS from the supply into 20 fF. The current ramps with the bias, so
on a 1 us ramp the release comes after the ramp's end. The pull-up is a
1 um by 8 um PMOS on pbias, at the unit's width: 0.136 to 0.147 uA over
the corners. Two first cuts failed the node's settling instead: a 0.15 um
by 1.2 um device into 100 fF (commit dbcffa1) gave 0.10 to 0.22 uA and
released the loop at about 1.4 us at slow_cold, and the unit-width device
into 80 fF (commit 2b33f8b) near 1.3 us at ff, 1.08 V and 125 C. With
the 1 us ramp the records there at 10 uA, and at slow_cold at 150 uA as
well, had not settled by 3 us (doc/powerup_sweep.rst).

4 Runs
------

The power-up sweeps of commits b947040, dbcffa1, 2b33f8b and 0a70d37 are
in doc/powerup_sweep.rst.
