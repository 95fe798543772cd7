Receiver operating point at ss and 27 C
=======================================

1 Failure
---------

The worst-seed bench (``python3 -m haadex.worst_seed``) finds both trim
codes in the receiver at 1.2 V and 27 C at the corner's process. At slow
and slow_cold (ss models, wcs passives) the operating point of every trim
trial failed. Dynamic gmin stepping, true gmin stepping and source stepping
all failed, and ngspice then took a transient operating point, which the
bench refuses, so both samples at both ss corners give no figures. The
error run that follows at the corner's own supply and temperature took a
normal operating point. The refused searches ended at codes 3 and -29
(sample 1) and 0 and -22 (sample 2), the same at slow and slow_cold, as
they should be at one trim condition.

2 Cause
-------

Not found. The held lead closes the bench servo and the DC loop at DC, so
the operating point solves a loop of very high gain. On a scratch copy of
the slow deck of sample 1 (a lone `op` after the bench's supply lines and
trim code -1) the operating point failed at 24 and 27 C and at 1.08 and
1.2 V, and converged at -40, 27.1, 30 and 125 C. With typ passives in
place of wcs, with the temperature probe removed, with `gmin=1e-10`,
`gminfactor=2`, `itl1=1000` or `gminsteps=100` it still failed at 27 C.
The lone `op` then also failed its transient operating point, at the
photodiode's junction diode (timestep too small). At typ the same search
converged on both samples.

3 Fix
-----

None yet. The trim temperature is not moved off 27 C, because the codes
must be found where the offset bench finds them, and a transient operating
point is never accepted.

4 Runs
------

`make worst-seed` on commit e708ec1 (Runs outside CI, section 2.7), and
the scratch decks above, made from the slow run's `run.sp` with its header
and cells and run alone with `ngspice -b run.sp`.
