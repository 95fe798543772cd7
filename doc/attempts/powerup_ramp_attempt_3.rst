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

Two make commands ran 64 records side by side on 8 cores, the 48 of the
default sweep (typ and slow, six ramps, four lights) and then::

    make -k -j8 -o build SWEEP_CORNERS="typ_hot_low fast_hot_low slow_hot_high slow_cold fast" \
        SWEEP_RAMPS="100n 1u" SWEEP_LIGHTS="10u 20u 150u" powerup-sweep/typ_hot_low_1u_10u ...

naming the 1 us ramp with 10, 20 and 150 uA at the three crossings,
slow_cold and fast, and typ_hot_low with 100 ns and 10 uA. All 64 records
were measured and met both power-up rows, at most 18.57 % of overshoot
(slow_cold, 10 uA, 1 us) and 4.70 mV of settle (fast_hot_low, 150 uA,
1 us). With the 1 us ramp the overshoot was, at 10, 20 and 150 uA: typ
7.95, 2.95 and 0.71 %; slow 2.47, 0.79 and 0.20 %; slow_cold 18.57, 6.48
and 1.08 %; fast 9.44, 6.52 and 1.40 %; typ_hot_low 2.60, 0.80 and
0.28 %; fast_hot_low 0.24, 0.13 and 0.37 %; slow_hot_high 3.26, 1.53 and
0.12 %. The release came 600 ns (typ, 150 uA, 10 ns) to 1439 ns
(slow_hot_high, 10 uA, 1 us) after the start (reach_ns). The whole CI run
of commit bd2c448 (this guard) then failed the ``step`` deck at typ: ngspice found no
operating point (gmin and source stepping failed, "Transient op failed,
timestep too small"). The same deck with xmok3's gate back on ground
found it. Why Newton fails was not found: a nodeset of bgood at vdd did
not help, and an .ic on ctrl, zero and floor did, which the step deck
does not use, since it starts from its own operating point. Not kept:
the guard is that of commit b947040, and the 1 us ramps stay pending.
