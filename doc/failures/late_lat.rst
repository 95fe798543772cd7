Comparator clock too late for the non-overlap
=============================================

1 Failure
---------

With inverter buffers after the NAND latch of phase_gen, lat1 rose 233 ps
after the hold edge and sense amplifier 1 decided 10 ps after phi2 began to
track, so v2 was no longer the old sample when the decision was made.

2 Cause
-------

The buffers added two gate delays and the latch NANDs were small (1u) for
their load.

3 Fix
-----

The buffers were removed and lat1 and lat2 are the outputs of a 4u NAND
latch set and reset by 2u NANDs. lat1 now rises 125 ps after the hold edge,
and the decision falls within the 0.58 ns non-overlap.

4 Run
-----

The phase_gen and rx_core timing deck at typ, edges measured with
`meas` after 9 ns.
