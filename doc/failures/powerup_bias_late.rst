Sink runaway while the bias comes up
====================================

1 Failure
---------

After the 10 ns supply ramp with 80 uA of light, the sink rose to 170 to
230 uA within 50 ns, pulled vin down to 0.15 V, then fell to zero and
recovered only after about 500 ns: powerup_overshoot read 84 to 182 %.

2 Cause
-------

nbias trails the supply by 50 to 100 ns, because the 10 uA bias current
also charges the sense amplifiers' tail gates (about 1 pF on sabias)
through the common diode. Without nbias the flipped-follower V-to-I stage
has no current in xm1's load, xm1 pulls its gate node vd down, and xm2
and xm3 turn fully on. The floor follower loses its bias too and drifts
up, and the slew boost charges Cz meanwhile, so when the bias arrived the
control node was far above the bottom of its range.

3 Fix
-----

A start-up guard: bok stays high until nbias passes about 0.3 V, and
bgood then rises over about 100 ns. While bok and bhold are high the
floor and the down feed are pulled to ground, and while bgood is low the
V-to-I gate node and the up feed are held at vdd. The floor is released
first and the sink about 100 ns later, from the bottom of its range. A
threshold taken from a replica of the bias diode, meant to release
closer to nbias's final value, never released at three corners and was
dropped. The guard was changed since for 125 C
(doc/failures/powerup_guard_slow_ramp.rst).

4 Run
-----

The ``powerup`` deck cut to 500 ns at every corner, with the loop's
internal nodes saved.
