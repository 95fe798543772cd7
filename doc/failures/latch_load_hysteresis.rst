Comparator hysteresis from the SR latch load
============================================

1 Failure
---------

With nominal devices the kick bench put the decision threshold of sense
amplifier 1 at 7.4 mV of held step, and the offset bench found a mean
untrimmed offset of about +3 mV over 30 samples.

2 Cause
-------

The SR latch was a NAND latch driven directly by the StrongArm outputs. The
output whose NAND had to change state saw a Miller gate, the other did not,
so the load on the two outputs depended on the stored bit and favoured the
last decision.

3 Fix
-----

Each StrongArm output now drives an equal inverter (0.6u/0.3u), and the
inverters set and reset a NOR latch. The kick bench threshold is now
-0.28 mV and the mean untrimmed offset 0.5 mV.

4 Run
-----

kick.sp threshold bisection at 0.98 V, and
`signoff sim /tmp/dev_core.toml offset --corner typ --samples 30`.
