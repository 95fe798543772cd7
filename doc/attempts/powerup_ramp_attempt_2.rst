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
slow 10 uA 2.20 %, fast 10 uA 11.2 %. `make powerup-sweep` at slow_cold,
fast and the three 125 C crossings (doc/powerup_sweep.rst 2.3): every
overshoot met, at most 11.52 %, but at ff, 1.08 V, 125 C with the 1 us
ramp and 10 uA the record was refused as unsettled at 3 us (1.12 mV over
the last 25 periods; release near 1.3 us). Not kept.
