Power-up ramp attempt 3: the unit-width release current into 65 fF
==================================================================

1 Change
--------

As attempt 2, with bgood's capacitor 65 fF (commit 0a70d37), so the
release comes about 200 ns earlier.

2 Reason
--------

Attempt 2 released the loop near 1.3 us at ff, 1.08 V and 125 C, where the
loop's tail at 10 uA was still closing at 3 us.

3 Run
-----

`make powerup-sweep` (doc/powerup_sweep.rst 2.4): all 64 records measured
and met both power-up rows, at most 18.57 % of overshoot (slow_cold,
10 uA, 1 us) and 4.70 mV of settle. The whole CI run of commit bd2c448
(this guard) then failed the ``step`` deck at typ: ngspice found no
operating point (gmin and source stepping failed, "Transient op failed,
timestep too small"). The same deck with xmok3's gate back on ground
found it. Why Newton fails was not found: a nodeset of bgood at vdd did
not help, and an .ic on ctrl, zero and floor did, which the step deck
does not use, since it starts from its own operating point. Not kept:
the guard is that of commit b947040, and the 1 us ramps stay pending.
