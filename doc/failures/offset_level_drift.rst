Trimmed offset moves with the input level
=========================================

1 Failure
---------

At slow (ss, 1.08 V, 125 C) the held trim code left up to 6.5 mV of offset
in 10 samples, and 5 of them were above 4 mV. At typ the worst of 30 was
3.65 mV.

2 Cause
-------

The residue is small at 0.85 V, where the code is chosen, and of opposite
sign at 0.72 and 0.98 V, in proportion to the offset that was trimmed
(-3.0 and +2.6 mV for a -7.8 mV sample at typ). The trim weight therefore
changes by about 35 % over the input levels, against the 20 % allowed.
The bias device and clock switch under the pair have less headroom at
0.72 V, so the tail is not a pure current source there. This is suspected,
not yet shown.

3 Fix
-----

None yet.

4 Run
-----

`signoff sim /tmp/dev_core.toml offset --corner slow --samples 10`, and
the residues in the run logs of the typ run with 30 samples.
