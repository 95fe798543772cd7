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

Not applied yet. A larger feed fraction (1/14) or a V-to-I gain that
does not fall with temperature would shorten the first phase, and more
OTA current beyond 0.1 V the second.

4 Run
-----

``step`` and ``powerup`` at slow, with the loop deck (``phase_gen`` and
``rx_core``).
