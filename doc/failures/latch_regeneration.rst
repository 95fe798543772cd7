Slow StrongArm regeneration
===========================

1 Failure
---------

The first sense amplifier took 815 ps from lat rising to an output crossing
vdd/2 with a 30 mV input, and both outputs hung near 0.65 V for several
hundred picoseconds.

2 Cause
-------

The latch NMOS were 2u/0.5u and the latch PMOS 2u/0.3u. Once the internal
nodes had fallen, the long NMOS had little overdrive against the PMOS, and
their small g_m against a large drain load made the regeneration time
constant near 100 ps.

3 Fix
-----

The latch devices were shortened to 1.5u/0.15u (NMOS) and 1u/0.15u (PMOS).
The decision then came 330 ps after lat with 5 mV at the input.

4 Run
-----

A sense-amplifier bench at typ (sense_amp with its SR latch, inputs
through 2 kohm and 30 fF, lat through 200 ohm), output and internal nodes
printed every 50 ps.
