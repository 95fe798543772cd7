Power-up ramp attempt 1: bgood charged from the bias into 100 fF
================================================================

1 Change
--------

bgood's pull-up xmok3 taken from pbias (0.15 um by 1.2 um, about 1/8 of a
1 uA unit) instead of a 0.15 um by 8 um PMOS with its gate on ground, and
bgood's capacitor 100 fF instead of 20 fF (commit dbcffa1).

2 Reason
--------

With a 1 us ramp of supply, bias and clock the guard releases the V-to-I
stage at about 0.86 V, and the loop acquires while floor, the V-to-I
stage's bias and the clamps move with the supply: 27.1 % at typ, 10 uA,
153 % at fast, 10 uA (doc/failures/powerup_release_during_ramp.rst). A
diagnostic record at typ with the release held by a source until the
ramp's end gave 9.6 %. A current taken from the bias ramps with the
supply, so bgood would reach the release only after a 1 us ramp.

3 Run
-----

Records of the powerup deck with the internal nodes saved (typ, slow,
slow_cold and fast at 10 uA with the 1 us ramp): 9.8 % (120 fF),
3.4 %, 6.9 % and 14.3 %. Then `make -k -j8 -o build powerup-sweep
SWEEP_CORNERS="slow_cold fast" SWEEP_RAMPS="10n 100n 1u" SWEEP_LIGHTS="10u
20u 150u"` (the sweep was stopped after it): every overshoot met, at most
14.85 % at fast, 10 uA, 10 ns, but the device gave 0.10 to 0.22 uA over
the corners, the loop was released 1.05 to 1.52 us after the start at
slow_cold (reach_ns), and ``haadex.post`` refused the records with the
1 us ramp at 10 and 150 uA there as unsettled at 3 us (vin's period means
spanning 1.14 and 4.09 mV over the last 25 periods, against 1 mV). Not
kept.
