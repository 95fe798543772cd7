DR-1 attempt 7: threshold shift read on vin, faster decision
============================================================

1 Change
--------

The kick bench now reads its thresholds as the vin step between the two
hold edges, and each hold edge is the time phi_b rises through vin less
the |Vgs| of a replica of the sampling PMOS at 100 nA a square, so it
follows the corner. The held reading is still printed
(threshold_held_shift_mv).

For the sense amplifier of the first sizes commit (4u x 0.4u pair,
3u x 0.4u and 2u x 0.25u latch, 48 bias units), the tail then went to 64
units and the latch back to the first cut's 2.5u x 0.25u and 2u x 0.2u,
each in two fingers.

2 Reason
--------

On vin the first cut's shift was 1.32 mV at typ, and the sizes commit
made it 3.88 mV. With lat 200 ps late, lat1 rises about 330 ps after the
v1 hold edge at typ, and phi2_b starts to fall 427 ps after it. While the
amplifier is still undecided, phi2_b pulls v2 down through the PMOS
overlap before phi2 rises, and v1 - v2 grows by up to 30 mV. At fast,
phi2_b starts to fall 278 ps after the hold edge, before a late lat1
rises at about 290 ps.

3 Runs
------

The kick deck at typ, run with ngspice on the cells of the sizes commit
with one change at a time, gave the vin-referred shifts below.

==========================================================  ========
Sense amplifier                                             Shift
==========================================================  ========
first cut                                                   1.32 mV
first cut, 64 units                                         0.84 mV
sizes commit (081673c)                                      3.88 mV
sizes commit, 64 units                                      2.40 mV
sizes commit, 5u x 0.3u pair                                2.82 mV
sizes commit, first-cut latch, 8u switch                    1.57 mV
sizes commit, first-cut latch, 8u switch, 64 units          1.00 mV
sizes commit, first-cut latch, 8u switch, 72 units          0.85 mV
sizes commit, first-cut latch, 12u switch, 64 units (kept)  0.90 mV
==========================================================  ========

`signoff sim signoff/rx.toml kick --corner CORNER` with the kept sizes
gave the figures below. The typ run is on commit 79632ba, the fast and
slow_cold runs on the same cells with the previous trim dividers
(0.147 fF unit).

========================  =====  =========  =====
Figure                    typ    slow_cold  fast
========================  =====  =========  =====
threshold_shift_mv        0.46   0.20       11.66
threshold_held_shift_mv   0.70   0.41       6.91
step_spread_mv            1.40   2.08       1.52
========================  =====  =========  =====

4 Result
--------

Kept. The shift is met at typ and slow_cold. At fast the late lat rises
after phi2_b has started to fall, which a faster decision cannot mend, so
kick_threshold_shift stays pending there. The step spread did not change.
