Offset attempt 1: pair and latch sizes within the hold-node budget
==================================================================

1 Change
--------

The input pair went from 5u x 0.3u to 4u x 0.4u in two fingers, the latch
NMOS from 2.5u x 0.25u to 3u x 0.4u, the latch PMOS from 2u x 0.2u to
2u x 0.25u and the clock switch from 8u to 12u. The trim unit became a
1.15u x 1.15u MIM with larger dividers (0.147 fF switched).

2 Reason
--------

The pair's area cannot grow past the hold-node budget (see the note on the
input pair area), so the longer channel cuts the length-mismatch share and
the larger latch cuts the latch share of the offset.

3 Runs
------

`signoff sim signoff/rx.toml offset --corner CORNER -j 3` on commit
9808284 gave the figures below. The first cut's figures are from the
whole CI run on commit f1d5a3e.

======================  =========  ===========
Figure                  First cut  Attempt 1
======================  =========  ===========
offset_mv typ           2.91       2.38
offset_mv slow          7.36       6.21
offset_mv slow_cold     3.42       3.01
offset_mv fast          3.65       1.99
untrimmed_mv, sigma     6.06       5.05
lsb_mv at typ, range    0.52-0.60  0.49-0.74
======================  =========  ===========

The kick bench's late-lat threshold shift then failed at typ, and the
tail went to 64 units with the first-cut latch pairs (DR-1 attempt 7),
with trim dividers that keep the LSB near 0.7 mV. The same command on
commit 79632ba gave the figures in the last column.

======================  ===========  =============
Figure                  Attempt 1    Commit 79632ba
======================  ===========  =============
offset_mv typ           2.38         2.54
offset_mv slow          6.21         5.82
offset_mv slow_cold     3.01         3.71
offset_mv fast          1.99         2.38
untrimmed_mv, sigma     5.05         5.60
lsb_mv at typ, range    0.49-0.74    0.45-0.72
======================  ===========  =============

4 Result
--------

Kept with the tail of DR-1 attempt 7. The row is met at typ, slow_cold
and fast. At slow 2 of 30 samples stay above 4 mV, both at 0.98 V, and
the worst is sample 4 (5.82 mV).
