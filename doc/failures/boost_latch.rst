Slew boost that holds the loop at the wrong end
===============================================

1 Failure
---------

With the zero-side and ctrl-side feeds of the slew boost taken from
separate mirrors, a loop that started 0.36 V off settled with vin near
0.2 V and the sink at 170 to 340 uA against 10 to 165 uA of light, and
stayed there.

2 Cause
-------

The boost charges Cz by pushing a current into ctrl and taking the same
current out of zero. When one side saturates first, the difference flows
through the SC resistor and moves zero, and ctrl rides on zero through
Cz. If the zero-side feed is the stronger one, that proportional kick
goes against the boost: with vin far below vset the down clamp fed zero
with tens of uA while the ctrl side (two stacked 0.3u devices) saturated
near a few uA, so ctrl rose, the sink grew and vin fell further.

3 Fix
-----

Both feeds are copies of one diode (bu for the up boost, bd for the
down boost) through identical stacked devices, and the zero side passes
through one more 1:1 mirror (zd, zu). They saturate together, so the
zero side never outruns the ctrl side.

4 Run
-----

Loop-only transient (``dc_loop``, ``bias``, bench phases, 120 fF on vin),
10 % step at 10 and 150 uA from a start 0.36 V off, at every corner.
