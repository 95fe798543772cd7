Power-up vin attempt 2: a start-up clamp on bgood
=================================================

1 Change
--------

A second PMOS, ``xmca`` (w=4u, l=0.13u), from vin to the clamp diode
``cu`` with its gate on the start-up guard's ``bgood`` and its well on
vdd. The up clamp kept its first size (w=40u ng=4).

2 Reason
--------

bgood stays near ground through the supply ramp and for about 80 ns
after it at slow_cold, so the new device holds vin about a threshold
above bgood, far below the supply, while the sink is held off. It drains
into ``cu``, so the slew boost still sees all of the light that the sink
does not take. In normal operation its gate is at vdd and vin is below
vdd, so it is off.

3 Run
-----

Plain ngspice on the run deck that `signoff sim signoff/rx.toml powerup
--corner typ` wrote at revision 234d7a3, with the slow_cold header (ss,
wcs passives, 1.08 V, -40 C) and the record cut to 400 ns; the loop
netlist in the deck's cells file was edited.

The vin excess over the supply is listed below.

=====================================  ==========  ==========  ==========
Loop                                   At 10 ns    50 ns       140 ns
=====================================  ==========  ==========  ==========
present                                329.7 mV    293.9 mV    291.5 mV
start-up clamp, up clamp w=40u         56.5 mV     -127.7 mV   292.5 mV
=====================================  ==========  ==========  ==========

4 Result
--------

Not met with margin: the highest vin after the ramp is 297.7 mV above the
supply, at 139 ns. The start-up clamp takes the peak at the end of the
ramp, but vin follows bgood up, and bgood reaches the supply about 10 ns
before the sink starts to take the light, so for those nanoseconds the up
clamp alone holds vin again. Attempt 1's wider clamp together with this
one is the fix (doc/failures/powerup_vin_above_supply.rst).
