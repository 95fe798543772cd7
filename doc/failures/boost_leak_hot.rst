Boost leakage into the control node at hot corners
==================================================

1 Failure
---------

The ``leak`` bench (control node held, vin stepped about vset) found the
control current zero at vin - vset = -15.7 to -71 mV at ff, 1.08 V and
125 C in early versions of the new boost, and -3.4 mV at slow, against
the 5 mV row. The first cut had +109 mV there (DR-28).

2 Cause
-------

At 125 C and ff every device that is off at balance leaks nanoamps per
micron: 1 um of 0.13 um PMOS carries about 10 nA at Vgs = 0 with 0.85 V
across it, 0.5 um long about 1.5 nA, and a 0.5 or 1 um NMOS about 30 nA,
against an OTA whose whole range is about 9 nA. Three paths leaked into
ctrl: the boost's output devices themselves, the feed mirrors ahead of
them (short NMOS with 1 V across them, whose leakage the PMOS turn then
copied into ctrl), and the clamps, whose own current at balance (about
100 nA at hot) reached the feed. A fixed dead zone small enough to leave
no gap to the OTA could not absorb them.

3 Fix
-----

The clamps' balance current is cancelled by a replica taken four times.
The feed mirror and the feed diode are stacks of two short devices, and
each feed diode has a pull-up or pull-down of about 15 nA that absorbs
what the stage before leaks. The devices on ctrl are stacks of two, the
PMOS 0.5 um long and 0.5 um wide and the NMOS 0.13 um long and 0.3 um
wide, whose leakages at hot (about 0.4 nA each way) cancel within about
0.1 nA. The OTA's cascode biases are stacks of cascode units, so its
mirrors keep 0.1 to 0.15 V across them at every corner.

The ``leak`` bench gives 0.2 to 0.3 mV at the four corners and 5.0 mV at
ff, 1.08 V and 125 C (doc/crossings.rst), where the current at balance is
0.42 nA against an OTA range of 7.2 nA.

4 Run
-----

``leak`` at every corner, and at the crossing with the fast corner's
header, ``.temp 125`` and a 1.08 V supply; probes on each branch into
ctrl at 10 uA.
