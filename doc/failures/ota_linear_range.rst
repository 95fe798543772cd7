OTA linear range
================

1 Failure
---------

A 10 % step at 10 uA overshot by 31 %.

2 Cause
-------

A 1 uA step moves ``vin`` by about 0.1 V before a 2 to 3 MHz loop can
answer. A single weak-inversion pair is linear only over about n times
U_T, some 40 mV at ``vin``. The OTA therefore slewed at its saturation
current, Cz kept integrating, and the sink overshot. A larger tail current
or SC resistor helped (12 to 13 %), but raised the crossover above 5 MHz.

3 Fix
-----

Two more pairs with 15:1 width ratios, offset by about 0.1 V each way,
widen the linear range at the same transconductance. With the tails at
0.18 uA each, the crossover is 2.2 MHz at 10 uA and 2.7 MHz at 150 uA,
and the overshoot is 20 %.

4 Run
-----

Transient of ``dc_loop`` and ``bias`` with the photodiode model, bench
phases and a 40 fF hold node, 10 to 11 uA step at 50 ns, 0.65 us, and an
AC run of the same loop opened at the gate of ``xmvi`` with the SC
resistor replaced by its equivalent, at typical.
