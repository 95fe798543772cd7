Power-up ramp attempt 2: a unit-width release current into 80 fF
=================================================================

1 Change
--------

As attempt 1, with xmok3 1 um by 8 um on pbias, 1/8 of a 1u/1u unit at
its width, and bgood's capacitor 80 fF (commit 2b33f8b).

2 Reason
--------

Attempt 1's narrow device spread its current two times over the corners.
At the unit's width the DC operating points gave 0.136 to 0.147 uA at tt
27 C, ss 125 C, ss -40 C, ff -40 C, tt 125 C and ff 125 C.

3 Run
-----

`signoff sim runs/outside_ci.toml powerup_sweep` with the 1 us ramp:
slow_cold 10 uA 6.75 %, 150 uA 0.91 %, typ 10 uA 7.39 %, 20 uA 3.54 %,
slow 10 uA 2.20 %, fast 10 uA 11.2 %. Then `make powerup-sweep` at
slow_cold and fast (10 ns, 100 ns and 1 us ramps) and at the three 125 C
crossings (30 ns, 100 ns and 1 us ramps), 10, 20 and 150 uA each, as two
make commands with the corners, ramps and lights given; the default sweep
of typ and slow was stopped. Every overshoot was met (at most 11.52 % at
fast, 10 uA, 10 ns) and every settle figure measured (at most 3.86 mV at
fast_hot_low, 150 uA, 1 us), but at ff, 1.08 V, 125 C with the 1 us ramp
and 10 uA ``haadex.post`` refused the record as unsettled at 3 us (vin's
period means spanning 1.12 mV over the last 25 periods): the loop was
released near 1.3 us, and its tail at 10 uA was 41 mV above vset at 1.5 us
and 2.5 mV at 3 us, still closing. Not kept.
