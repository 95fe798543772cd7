DR-1 attempt 1: minimum NMOS and a MIM against the feedthrough
==============================================================

1 Change
--------

The NMOS of each transmission gate in the sampler went from 4u to the
minimum 0.15u, and a smallest MIM (1.15u x 1.15u, about 2 fF) from phi1 to
v1 (phi2 to v2) takes over the cancelling of the PMOS gate feedthrough.
The hold MIM stayed at 10 fF. The hold node is then 42.6 fF with both
sense-amplifier gates, against 43.7 fF before.

2 Reason
--------

With vin from an ideal source, the pedestal of the 4u NMOS design fell
from -2.5 mV at 0.98 V to -12.4 mV at 0.70 V, with nearly all of the
change below 0.8 V. Its slope was 0.10 mV per mV at 0.72 V and zero at
0.98 V. The 4u NMOS is weakly on below about 0.75 V at typ and goes on
tracking during the 40 ps from phi1_b rising to phi1 falling. A MIM
injects the same charge at every input level.

3 Runs
------

The DC run is the kick bench circuit with vin driven by an ideal source,
lat1 held low and lat2 held high, and v1 read 0.42 ns after its hold edge.
The slope at a level is the pedestal difference between level + 20 mV and
level - 20 mV, divided by 40 mV. The expected step spread is the difference
of the slopes at 0.72 and 0.98 V times the 32 mV step.

The results at typ are listed below.

========================================  ==========  ==========  ===========
Sampler                                   Slope 0.72  Slope 0.98  Spread (mV)
========================================  ==========  ==========  ===========
NMOS 4u (before)                          0.103       0.000       3.28
NMOS 0.15u, no balance (pedestal +61 mV)  0.024       -0.011      1.13
NMOS 0.3u, MIM 1.2u x 1.2u                0.031       -0.006      1.16
NMOS 0.15u, MIM 1.15u x 1.15u (kept)      0.030       -0.008      1.20
NMOS 4u, hold MIM 96 fF (over budget)     0.024       0.009       0.47
========================================  ==========  ==========  ===========

`signoff sim /tmp/dev_kick.toml kick --corner typ` then gave the figures
below (CPU time about 330 s a run).

========================  ======  =========
Figure                    Before  Attempt 1
========================  ======  =========
step_lo_mv                33.71   32.88
step_hi_mv                30.80   31.41
step_spread_mv            2.91    1.48
threshold_mv              -0.71   0.19
threshold_shift_mv        2.18    3.92
threshold_input_mv        0.46    1.48
threshold_input_shift_mv  3.34    5.13
========================  ======  =========

The core bench still made no decision errors at typ. The threshold shift
grew because the threshold with lat on time moved by 1.6 mV, while the
threshold with lat 200 ps late stayed at -3.6 to -3.8 mV on vin. That
late threshold is set by the decision speed (attempt 5), not by the
sampler.

4 Result
--------

Kept. The spread is halved but stays above 0.5 mV. The rest comes from the
4u PMOS itself, whose injected share grows less than its channel charge as
the input level rises.
