Sink output conductance on vin
==============================

1 Failure
---------

After a 20 to 120 uA step the sink reached the light within 0.4 us, but
``vin`` then crept down from 95 mV to 32 mV above ``vset`` over a further
microsecond, too slowly for 10 mV at 3 us.

2 Cause
-------

The plain 1 um sink has an output resistance near 100 kohm at 120 uA. On
``vin`` this acts as a resistor beside the 490 fF, so below about 3 MHz
the node is no longer an integrator and the loop gain at low frequency
collapses.

3 Fix
-----

The sink is cascoded with its gate on ``vset``. The sink current now
changes by 0.2 % between ``vin`` of 0.85 and 0.69 V, and the same step
settles to 0.3 mV at 1.45 us.

4 Run
-----

Transient of ``dc_loop`` and ``bias`` with the photodiode model, bench
phases and a 40 fF hold node in place of ``phase_gen`` and ``rx_core``,
20 to 120 uA step, 1.5 us, at typical.
