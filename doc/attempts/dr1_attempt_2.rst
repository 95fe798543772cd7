DR-1 attempt 2: PMOS dummy on each hold node
============================================

1 Change
--------

A PMOS dummy with source and drain on the hold node and its gate on phi1
(phi2) was added to each node, with the transmission-gate NMOS at 0.3u
and no balance MIM. The dummy turns on as phi falls and takes back a
channel charge that grows with the input level, like the charge the
sampling PMOS injects.

2 Runs
------

The DC run of attempt 1 (ideal vin source, lat1 low, lat2 high, v1 read
0.42 ns after its hold edge) at typ gave the results below.

===========  ==================  ==========  ==========  ===========
Dummy width  Pedestal at 0.85 V  Slope 0.72  Slope 0.98  Spread (mV)
===========  ==================  ==========  ==========  ===========
1.6u         +5.4 mV             0.001       -0.034      1.09
2.0u         -6.9 mV             -0.005      -0.039      1.08
2.4u         -18.8 mV            -0.010      -0.043      1.09
===========  ==================  ==========  ==========  ===========

3 Result
--------

Not kept. The dummy moves the slope by the same amount at both levels
(about -0.023 per 1.6u), so it cannot remove the difference between them,
and it adds about 3 fF of channel capacitance to a hold node that is
already near 45 fF.
