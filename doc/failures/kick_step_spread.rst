Held step varies with the input level
=====================================

1 Failure
---------

The kick bench holds a 32 mV ramp step of 33.7 mV at 0.72 V and 30.8 mV at
0.98 V, a spread of 2.9 mV against 0.5 mV. With lat from bench sources
200 ps late, the threshold of sense amplifier 1 moves by 2.2 mV against
1 mV.

2 Cause
-------

Not found. The vin step itself is the same at both levels (31.7 and
31.9 mV). The hold node carries a level-dependent share of the sampling
charge, and the comparator kicks (about 0.1 to 0.2 V on both hold nodes)
have not settled when the other hold node starts to track, so a late lat
decides on a moving node. A smaller hold MIM (10 fF in place of 16 fF, to
keep the node within 45 fF) raised the spread from 2.4 to 2.9 mV.
Left floating, vin also drifted by about 20 mV in the first 10 ns near
0.7 V, so the hold nodes pump about 1 uA into vin there. The bench now clamps vin until the
ramp starts.

3 Fix
-----

None yet. These made no decisive change: the TG NMOS at 0.3u to 4u (spread
1.3 to 2.4 mV with 16 fF), a half-size PMOS dummy on each hold node
(1.5 mV), and lat2 falling anywhere from 65 ps before to 700 ps after lat1
rises (1.7 to 2.5 mV).

4 Run
-----

`signoff sim /tmp/dev_core.toml kick --corner typ`, and ramp-only copies of
kick.sp with the sampler and lat timing changed.
