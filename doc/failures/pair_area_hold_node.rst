Input pair area held by the hold-node budget
============================================

1 Failure
---------

The first cut's untrimmed offset sigma was 6.06 mV over 30 samples at
typ, against about 4 mV in the plan. The input pair of 5u x 0.3u carried
5.2 mV of it and the latch pairs 2.2 mV. A pair of about 3 um2 each would
bring the pair's share near 3.3 mV.

2 Cause
-------

The gate of an input pair is not only loaded in evaluation. Sense
amplifier 1 evaluates from the v1 hold edge to the v2 hold edge, and after
its decision its tail and both internal nodes sit near ground. The pair is
then in deep triode with its whole channel under the gate while v2 tracks
vin. Its gate adds about 13 fF per um2 to the tracking node, against about
1.2 fF per um of width for the pair of the other amplifier, which is in
reset with its tail lifted.

An AC run of rx_core with the phases held (phi2 off, lat1 high, lat2 low)
gave the v2 node capacitance listed below at typ and 0.85 V.

=====================  =========
Input pair             Hold node
=====================  =========
5u x 0.3u (first cut)  44.2 fF
4u x 0.4u, 2 fingers   42.6 fF
4.4u x 0.4u, 2 fingers 45.1 fF
=====================  =========

With the sampler's 10 fF hold MIM, 2 fF feedthrough MIM and the
transmission gate, the pair's area can grow only to about 1.7 um2 before
the node passes 45 fF.

3 Fix
-----

The pair is 4u x 0.4u in two fingers (1.6 um2, 42.6 fF hold node), and
the longer channel halves the share of the 2 nm length mismatch. Nominal
decks with mismatch on one group of devices at a time gave 4.9 mV from
the pair and 2.7 mV from the latch pairs, so the pair carries 77 % of the
offset variance. Longer latch devices lowered their share to 1.9 mV but
slowed the decision, and the kick bench's threshold shift failed (see
DR-1 attempt 7).

The untrimmed sigma of the offset row is 5.60 mV at typ. About 4 mV needs
a pair of about 2.5 um2, which fits only if the sampler's 10 fF hold MIM
gives way to the pair's gates. That changes the hold pedestal and the kick
rows, so it was not done.

4 Run
-----

The hold-node AC run above, and
`signoff sim signoff/rx.toml offset --corner typ -j 3` for the sigma.
