Gap between the slew boost and the OTA
======================================

1 Failure
---------

A 10 % step at 150 uA took 590 to 760 ns (10 to 90 %) at typ and slow,
and vin was still 170 to 400 mV above vset 1.1 us after the step, against
60 to 100 ns at 10 uA.

2 Cause
-------

A 15 uA step drives vin onto the up clamp within nanoseconds. The boost
had a fixed dead zone of about 20 to 80 nA (two tail units) at the diode
that feeds ctrl, so it stopped once the clamp current fell below about
0.6 to 1.2 uA, while the OTA, saturated at about 10 nA, moves the sink by
only about 0.6 uA through the SC resistor and integrates at 2.5 uA/us.
The last microamp of the step was left to the saturated OTA. Stacking the
ratio-defining mirror as well halved the feed unnoticed.

3 Fix
-----

The dead zone that keeps the boost off at balance is now a replica: one
clamp finger with its source on vset carries the clamp's own current at
vin = vset, and four times that is taken off at the clamp's diode. The
second dead zone, at the feed diode, only has to absorb the leakage of
the stage before, about 15 nA. The boost then follows the clamp's excess
smoothly into the OTA's range, and the feed ratio is 1/8 with the diode
stacked like the feed.

4 Run
-----

Loop-only transient, 10 % step at 10 and 150 uA from the clocked state,
at every corner; then the ``stability`` bench.
