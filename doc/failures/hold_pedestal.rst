Hold pedestal of 40 mV
======================

1 Failure
---------

Each hold node settled about 40 mV above vin after its hold edge.

2 Cause
-------

The 4u PMOS of the transmission gate samples alone, and its channel charge
and overlap feedthrough on phi_b rising were balanced only by the overlap of
a 1.2u NMOS on phi falling.

3 Fix
-----

The NMOS was widened to 4u. The pedestal was then -3 mV at 0.72 V and
+3 mV at 0.98 V with a 16 fF hold MIM, and is -7 mV and -2 mV with the
10 fF MIM that keeps the hold node within 45 fF.

4 Run
-----

The ramp of kick.sp at 0.72 and 0.98 V, hold nodes against vin at the hold
edges.
