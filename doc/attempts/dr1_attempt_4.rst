DR-1 attempt 4: slower phi_b edge at the sampling PMOS
======================================================

1 Change
--------

The share of channel charge that the PMOS leaves on the hold node falls
as its gate edge slows, because more of it drains to vin (490 fF) before
cut-off. The gate edge was slowed in three ways, each with the sampler of
attempt 1 (NMOS 0.15u or 0.3u, feedthrough MIM).

* A resistor in series with every sampler gate. This was a test only.
  At 9 to 12 kohm the line would need about 1300 to 1700 squares of rsil
  a gate, which does not fit the core.
* A weaker phase_gen pull-up on the hold edge (xa1 and xa2, 2u in the
  design) at 1u, 0.6u and 0.4u.
* A MOS transmission gate, always on, in series with phi1_b and phi2_b
  inside the sampler (0.15u or 0.3u devices, L of 0.25u or 0.5u).

2 Runs
------

The DC run of attempt 1 at typ gave the results below.

==============================  ==========  ==========  ===========
Gate edge                       Slope 0.72  Slope 0.98  Spread (mV)
==============================  ==========  ==========  ===========
series 5 kohm (NMOS 0.3u)       0.024       -0.007      0.99
series 6 kohm                   0.021       -0.007      0.90
series 9 kohm                   0.019       0.004       0.48
series 12 kohm                  0.018       0.020       -0.05
series 15 kohm (NMOS 0.3u)      0.018       0.035       -0.52
pull-up 1u                      0.024       -0.027      1.62
pull-up 0.6u                    0.015       -0.041      1.79
pull-up 0.4u                    0.006       -0.037      1.36
MOS gate 0.15u/0.5u both        0.054       0.103       -1.56
MOS gate 0.15u/0.25u both       0.019       0.115       -3.07
MOS gate 0.15u/0.5u, PMOS 0.3u  0.055       0.110       -1.75
==============================  ==========  ==========  ===========

3 Result
--------

Not kept. Only the series resistor of 9 to 12 kohm (an exponential edge
of about 100 ps time constant) brought the spread under 0.5 mV, and it
cannot be built from rsil in the core area. A weak pull-up gives a slow
linear edge that moves the slope at 0.98 V the wrong way, and the MOS
gate line leaves the gate short of vdd for long enough that the slope at
0.98 V grows to 0.1. The result also depends on the edge shape, so it
would move with the corner.
