Held node creeps while the other node tracks
============================================

1 Failure
---------

In the kick bench the held node v2 rose by 3.3 mV in the 1.1 ns before
sense amplifier 1 fired, at both 0.72 and 0.98 V, while v1 tracked vin. The
reset of the sense amplifier also kicked both hold nodes up by about 0.2 V.

2 Cause
-------

With lat low the tail node floated. The reset PMOS lifted the internal
nodes to vdd, and the input pair then pulled the tail up as a source
follower, first fast and then in subthreshold. The rising source carried
the pair's gates with it through the gate-channel capacitance.

3 Fix
-----

A PMOS (2u/0.13u, gate lat) now lifts the tail to vdd in reset. The pair is
off during reset and the held node stays flat after the kicks have settled.

4 Run
-----

The ramp of kick.sp at 0.72 and 0.98 V, v1, v2 and vin written every 5 ps and
read every 100 ps.
