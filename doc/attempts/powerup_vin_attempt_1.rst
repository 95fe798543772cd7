Power-up vin attempt 1: up clamp of twice the width
===================================================

1 Change
--------

The up clamp ``xmcu`` went from w=40u ng=4 to w=80u ng=8, and its replica
``xmru`` from one 10u finger to two (w=20u ng=2), so the replica is still
a quarter of the clamp and ``xmruk`` still takes four times the clamp's
balance current. Nothing else changed.

2 Reason
--------

During power-up the start-up guard holds the sink off for about 140 ns at
slow_cold, and the light has no path but the up clamp, whose gate is on
vset. At slow_cold the clamp needs vin 0.52 V above vset to carry the 80 uA
of light, and 0.56 V at the end of the 10 ns ramp, where the photodiode's
420 fF also couples the vpd ramp onto vin (about 45 uA more). A DC sweep of
the clamp alone with its diode stack (ss, -40 C, well at 1.08 V) gave
vin = 1.373 V at 80 uA with the present clamp, 1.348 V at twice and
1.335 V at three times the width.

3 Runs
------

Plain ngspice on the run deck that `signoff sim signoff/rx.toml powerup
--corner typ` wrote at revision 234d7a3, with the slow_cold header (ss,
wcs passives, 1.08 V, -40 C) and the record cut to 150 ns; the loop
netlist in the deck's cells file was edited. The drawn-core figure with
the whole record is from `signoff sim signoff/rx.toml powerup --corner
slow_cold` with the first cut's solver settings (revision 234d7a3, with
the deck's ramp made a parameter of the same 10 ns).

The vin excess over the supply is listed below.

=====================================  ============  =============
Clamp                                  At 10 ns      Held, 100 ns
=====================================  ============  =============
w=40u ng=4 (present), whole record     329.7 mV      291.7 mV
w=80u ng=8                             314.9 mV      267.1 mV
=====================================  ============  =============

4 Result
--------

Not met. The held level drops by 25 mV, but the peak at the end of the
ramp is still 315 mV against 300 mV, and a wider clamp gains little more
(1.335 V at three times the width in the DC sweep) while it loads vin
with more capacitance.
