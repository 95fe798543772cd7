Loop crossover spread over corners
==================================

1 Failure
---------

The goal rise_ratio (slowest over fastest 10 to 90 % sink rise of the
stability bench, 10 and 150 uA, all corners) reads 3.29 against 3: 73 ns
at fast and 150 uA, 76 ns at fast and 10 uA, 241 ns at slow and 10 uA and
225 ns at slow and 150 uA. The first cut read 8.83.

2 Cause
-------

The crossover is gm_ota x R_sc x G / C_vin. The OTA's tails come from a
beta multiplier whose resistor is a switched capacitor on the loop clock,
so gm_ota x R_sc is a ratio of capacitors: the ``leak`` bench reads gm_ota
0.115 to 0.123 uS at the four corners. The V-to-I gain G is now set by its
resistor alone (a flipped voltage follower, no 1/gm in it) and moves by
only 9 to 11 % from 10 to 150 uA, but the resistor is rsil, which spreads
2.2 times between slow (wcs, 125 C) and fast (bcs, -40 C): G is 0.61 mS
at slow and 1.64 mS at fast at 10 uA (``sink_ac``). The slew boost's time
constant, 8 Cz / G, follows G in the same way, so the 150 uA steps
(boost-dominated) and the 10 uA steps (linear) spread alike.

3 Fix
-----

Not complete. A V-to-I resistor that tracks the SC resistor would remove
the rest; the kit's rsil is the only resistor of the plan. The reference
was meant to run in strong inversion so that the OTA's weak-inversion gm
would rise with temperature (as I over mu), which would offset most of
rsil's +3100 ppm/K, but its units sit near moderate inversion and gm_ota
came out flat over temperature. Longer reference units (W/L of 1/30 or
less) are the next step, with the overshoot at fast and 10 uA (17.7 %)
watched, since a slower fast corner lowers its damping.

4 Run
-----

``stability`` at every corner at 10 and 150 uA; ``sink_ac`` and ``leak``
at every corner.
