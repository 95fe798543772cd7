Decision time attempt 2: twice the input pair
=============================================

1 Change
--------

Each input device went from 4 um (two fingers) to 8 um (four fingers) at
0.4 um length, with the tail of commit a095880.

2 Reason
--------

At 0.72 V the input pair has at most about 0.27 V of gate drive over its
threshold once the tail has fallen, so it, rather than the tail, may limit
the current that discharges the inner nodes. A wider pair carries more of
the tail's current at the same gate drive.

3 Run
-----

`signoff sim signoff/sense_amp.toml decision --schematic` on commit a095880
with the change, in a scratch worktree.

========  ==========  ==========
Corner    Before (ns) After (ns)
========  ==========  ==========
typ       0.82        0.74
slow      1.12        0.98
fast      0.62        0.58
========  ==========  ==========

The slow corner gains 12 %, against the 64 % it needs, while the pair's gate
doubles the load on each hold node (43 fF within the 45 fF that the sampler
is sized for). The change was not kept.
