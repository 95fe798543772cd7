DR-1 attempt 3: NMOS dummy on phi_b
===================================

1 Change
--------

An NMOS dummy with source and drain on the hold node and its gate on
phi1_b (phi2_b) was added to the sampler of attempt 1. It turns on as
phi_b rises and takes electrons from the node only while the node is low
enough for its channel to form, so it was meant to lower the slope at
0.72 V alone. Its gate overlap was balanced by a larger feedthrough MIM
in one case.

2 Runs
------

The DC run of attempt 1 at typ gave the results below.

========================  ==========  ==========  ===========
Dummy width, balance MIM  Slope 0.72  Slope 0.98  Spread (mV)
========================  ==========  ==========  ===========
0.15u, 1.15u x 1.15u      0.027       -0.011      1.22
0.6u, 1.15u x 1.15u       0.022       -0.019      1.33
1.2u, 1.15u x 1.15u       0.016       -0.030      1.46
0.6u, 1.25u x 1.25u       0.023       -0.018      1.32
========================  ==========  ==========  ===========

3 Result
--------

Not kept. The dummy lowered the slope at 0.72 V as intended but lowered
it more at 0.98 V, so the spread grew.
