Decision time attempt 3: a longer, lower-threshold input pair
=============================================================

1 Change
--------

Each input device became 8 um (four fingers) at 0.8 um length, with the
tail of commit a095880.

2 Reason
--------

In this kit the NMOS threshold falls with length (0.50 V at 0.13 um, 0.20 V
at 10 um), so a longer pair has more gate drive at 0.72 V. The wider pair
keeps its W/L close to that of attempt 2.

3 Run
-----

`signoff sim signoff/sense_amp.toml decision --schematic` on commit a095880
with the change, in a scratch worktree.

========  ==========  ==========
Corner    Before (ns) After (ns)
========  ==========  ==========
typ       0.82        1.00
slow      1.12        1.32
fast      0.62        0.76
========  ==========  ==========

The fourfold gate area on the inner nodes and the hold nodes costs more than
the lower threshold gains. The change was not kept.

4 What is left
--------------

Twice the tail, twice the pair and a lower-threshold pair move the worst time
by at most 12 %. The time is set by regeneration with the trim banks on the
inner nodes, whose 100 mV to half-supply part alone takes about 0.15 ns at
typ. The 0.4 ns would need about a third of today's time at slow, which takes
another comparator structure, for example a preamplifier ahead of the latch
or a trim that does not load the inner nodes, rather than a size change.
