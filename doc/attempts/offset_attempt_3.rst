Offset attempt 3: latch that engages sooner
===========================================

1 Change
--------

With the pair of attempt 1, the latch NMOS went to 3u x 1u, whose lower
threshold turns the latch on after a smaller fall of the internal nodes.
A second run used a 5u x 0.3u pair, whose higher threshold lowers the
tail, with a 5u x 0.5u latch NMOS, a 3u x 0.3u latch PMOS and a 16u
switch.

2 Reason
--------

At 0.98 V and 1.08 V the tail sits near 0.5 V, and the internal nodes must
fall by about one NMOS threshold before the latch engages. The pair then
leaves saturation before the decision, and the offset of a sample moves
with the level.

3 Runs
------

The scratch deck of attempt 2 at slow, seeds 1 to 30:

===========================  ======  ==========  ============
Variant                      Worst   Over 4 mV   Sigma
===========================  ======  ==========  ============
attempt 1                    6.27    2           4.93
latch NMOS 3u x 1u           7.87    9           5.89
pair 5u x 0.3u               7.40    6           5.71
===========================  ======  ==========  ============

4 Result
--------

Not kept. Both were worse than attempt 1. The offset row stays pending at
slow with 6.21 mV, the figure of attempt 1.
