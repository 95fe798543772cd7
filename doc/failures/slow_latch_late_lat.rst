Slower latch moves the late-lat threshold
=========================================

1 Failure
---------

With the latch pairs at 3u x 0.4u (NMOS) and 2u x 0.25u (PMOS) and 48
bias units, the kick bench's threshold moved by 3.88 mV on vin at typ when
lat came 200 ps late, against 1 mV.

2 Cause
-------

A late lat1 rises about 330 ps after the v1 hold edge at typ, and phi2_b
starts to fall 427 ps after it. Until phi2 rises, the PMOS overlap pulls
v2 down, and v1 - v2 grows by up to 30 mV while the amplifier is still
undecided. The longer latch devices regenerate more slowly from a small
imbalance, so more of that dip reaches the decision.

3 Fix
-----

The latch pairs went back to 2.5u x 0.25u and 2u x 0.2u, and the tail to
64 bias units (640 uA). The shift is 0.46 mV at typ and 0.20 mV at
slow_cold. At fast, phi2_b starts to fall 278 ps after the hold edge,
before a late lat1 rises, and the shift is 11.66 mV (DR-1 attempt 7).

4 Run
-----

`signoff sim signoff/rx.toml kick --corner typ` and, for the timing, the
kick circuit at 0.98 V with no ramp, its phases and hold nodes written
every 5 ps.
