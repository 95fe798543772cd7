Loop crossover spread over corners
==================================

1 Failure
---------

The goal rise_ratio (slowest over fastest 10 to 90 % sink rise of the
stability bench, 10 and 150 uA, all corners) read 4.23 against 3 in the
whole CI run of commit 3981e29: 73.52 ns at fast and 150 uA to 310.7 ns
at slow and 10 uA. The first cut read 8.83, and the loop before the wider
up clamp 3.29 (241 ns at slow and 10 uA).

2 Cause
-------

The crossover is gm_ota x R_sc x G / C_vin. The OTA's tails come from a
beta multiplier whose resistor is a switched capacitor on the loop clock,
so gm_ota x R_sc is a ratio of capacitors: the ``leak`` bench reads gm_ota
0.115 to 0.123 uS at the four corners. The V-to-I gain G is set by its
resistor alone (a flipped voltage follower, no 1/gm in it), but the
resistor was rsil, which spreads 2.18 times between slow (wcs, 125 C) and
fast (bcs, -40 C) with its +3100 ppm/K. The ``sink_ac`` deck read G at
10 uA as 1.070, 0.682, 1.075 and 1.639 mS at typ, slow, slow_cold and
fast. The slew boost's time constant, 8 Cz / G, follows G in the same
way, so the 150 uA steps (boost-dominated) and the 10 uA steps spread
alike. The follower and the mirror deliver 0.75 of 3/R at ss against
0.87 at ff, which adds 16 % to the spread.

3 Fix
-----

The V-to-I resistor is rppd (w=4u l=29.2u), whose sheet spreads 234 to
286 ohm per square and whose temperature coefficient is +170 ppm/K, so it
spreads 1.26 times over the corners. Its value, 1.9 kohm at typ, keeps
the resistance that slow_cold had with rsil (2.08 kohm), because the
10 uA step there is slew-limited and overshoots further with less gain
(note: Small step at slow_cold limited by the OTA's output). G at 10 uA
is now 1.271, 1.040, 1.077 and 1.524 mS, and rise_ratio is 2.10 in the
whole CI run of commit 48a7f12. The higher gain at typ and slow raises the
sink's noise, and the bisected sensitivity went from 8.625 to 9.0 uA. The runs and figures are in Rise
ratio attempt 1.
