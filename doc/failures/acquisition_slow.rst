Slow acquisition at the slow corner
===================================

1 Failure
---------

At the slow corner (ss, 1.08 V, 125 C) the mean of ``vin`` is still 34 mV
from ``vset`` 3 us after the 20 to 120 uA step, and 28 mV 3 us after
power-up, against 10 mV. The other corners reach 2 to 8 mV.

2 Cause
-------

At 125 C the V-to-I gain falls to 280 to 360 uS (465 to 570 uS at
typical), so the clamp feed, whose time constant is Cz / (gain / 28),
takes about 2 us to bring the sink to the light. ``vin`` then still sits
190 mV above ``vset``, where the OTA is saturated and its transconductance
has fallen with temperature, and the last 200 mV take more than a
microsecond.

3 Fix
-----

The V-to-I stage is now a flipped voltage follower: its input device
carries a fixed 12 uA, so the gain is set by the 2.3 kohm resistor with
no 1/gm in it, and it holds its gain to 180 uA at slow (0.61 mS at slow,
1.07 mS at typ, 1.64 mS at fast at 10 uA). The boost's feed is 1/8
of the clamp current beyond the clamp's own balance current (see
boost_handover.rst), so the clamp phase's time constant is about
8 Cz / G = 80 ns at slow. The OTA's two paths divide by the same 20, so
the slow tail no longer approaches +13 mV (DR-14).

The step bench now settles to 0.1 to 0.3 mV and the powerup bench to 0.2
to 0.5 mV at every corner, 3 us after the event.

4 Run
-----

``step`` and ``powerup`` at slow, with the loop deck (``phase_gen`` and
``rx_core``).
