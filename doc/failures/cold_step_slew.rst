Small step at slow_cold limited by the OTA's output
===================================================

1 Failure
---------

With the V-to-I resistor in rppd at 2.3 kohm (the typical value of the
rsil before it), the ``stability`` record at slow_cold and 10 uA was
refused: the sink's period means spanned 25.71 nA over the last 25
periods against 20.38 nA (`signoff sim signoff/rx.toml stability
--corner slow_cold -j 2 --out build/signoff/b_stab_slow_cold`, commit
f30ed96 with the resistor changed). The sink's period means peaked 30.9 %
of the 1 uA step above the light at 668 ns, against 25 % for
``loop_overshoot``.

2 Cause
-------

The 1 uA step charges vin at about 2 mV/ns. At slow_cold vin then sits
up to 180 mV above vset (432 ns), beyond the OTA's linear range and below
the level where the cold up clamp conducts more than four times its
balance current, so the boost is still off. Only the OTA's saturated
output, about 12 nA, charges Cz, and the sink slews at G times that
current over Cz (1.7 uA/us from 300 to 600 ns at G = 0.90 mS). vin comes
back only once the sink has passed the light, so a lower G lets the sink
run further past it. With rsil the same step peaked at 23.56 %, so the
dead band sets the overshoot of this corner, and its G may not drop.

3 Fix
-----

The resistor's value was set so that slow_cold keeps the resistance it
had in rsil (rppd at 1.9 kohm, Rise ratio attempt 1).
The dead band itself remains. A wider OTA output range with the same gm,
or a boost that starts nearer vset at cold, could remove it.
