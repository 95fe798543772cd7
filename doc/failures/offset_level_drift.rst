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
sign at 0.72 and 0.98 V. Its sign follows the sign of the code more than
its size. At typ a sample with code 3 (1.8 mV trimmed) kept +0.8 and
-1.3 mV, while the sample with code 0 kept -0.25 and +0.18 mV.

The cause is bit 5 of trim_bank, the only bit whose MIM has no divider to
vss. Any code of 2 or more about mid-scale turns bit 5 off on one node and
bits 0 to 4 on. With its switch open, only the switch's junction holds the
middle node of bit 5, so that node follows the internal node of the
StrongArm towards and below ground, where the open switch no longer
isolates it. How far the internal node falls before the decision depends
on the input level, so the weight of bit 5 does too.

This was shown on nominal devices at typ with the offset bench circuit,
the input offset bisected at each level for fixed codes, with bit 5 as it
is (alone) and with a divider as a test. The results are listed below,
in mV at the input levels 0.72, 0.85 and 0.98 V.

====  ==========  ==========  ==========  ============  ============  ============
Code  Alone 0.72  Alone 0.85  Alone 0.98  Divider 0.72  Divider 0.85  Divider 0.98
====  ==========  ==========  ==========  ============  ============  ============
2     +1.09       -0.11       -1.30       -0.87         -1.00         -1.15
8     -2.29       -3.86       -5.43       -3.51         -3.95         -4.39
====  ==========  ==========  ==========  ============  ============  ============

The code-8 weight moves by about 41 % between the levels with bit 5 as
it is, and by about 11 % with bit 5 built like bit 4 at twice its size
(2.28u x 4.56u over a 3.4u x 6.8u divider, 1.2u switch). The 11 % that
remains is within the 20 % allowed.

3 Fix
-----

Bit 5 now has its own divider and is built like bit 4 at twice its size.
It adds about 10 fF to each internal node of the StrongArm. The tail
current went from 24 to 48 bias units in the same change, for the kick
bench's threshold shift, so the decision is still faster than before.

The offset bench at typ with 30 samples gave the figures below.

======================  ==================  ======================
Figure                  Alone, 24 units     Divider, 48 units
======================  ==================  ======================
offset_mv, worst of 30  3.65                3.03
untrimmed_mv, sigma     6.11                6.07
lsb_mv, range           0.44 to 0.63        0.52 to 0.61
======================  ==================  ======================

The tail of 48 units with bit 5 alone gave 4.75 mV, and 36 units gave
5.49 mV. The slow corner was not run again.

4 Run
-----

`signoff sim /tmp/dev_kick.toml offset --corner typ --samples 30 -j 3`
(about 390 CPU seconds), and a nominal deck of the offset bench circuit
with codes 0, 1, 2, -2, 8 and -8 at 0.72, 0.85 and 0.98 V (51 CPU
seconds a trim bank).
