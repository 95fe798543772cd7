Decision time attempt 1: twice the tail current
===============================================

1 Change
--------

The sense amplifier's bias device doubled from 12 to 24 fingers of 8 um
(about 1.26 mA at typ against 630 uA), everything else as on commit a095880.

2 Reason
--------

decision_time (at most 0.4 ns from lat1 rising to the outputs half a supply
apart, 1 mV held at 0.72 and 0.98 V) is 0.82 to 1.41 ns on the drawn cell
and 0.62 to 1.12 ns on the schematic, worst at 0.72 V at slow. A probe of
the drawn cell at typ, 0.72 V and about 1.5 mV held showed the inner nodes 0.45 V down after
0.32 ns, the outputs 10 mV apart after 0.54 ns, 100 mV after 0.87 ns and
half a supply after 1.02 ns. If the tail discharge and the integration on
the inner nodes set the time, more tail current shortens it.

3 Run
-----

`signoff sim signoff/sense_amp.toml decision --schematic` on commit a095880
with the change, in a scratch worktree.

========  ==========  ==========
Corner    Before (ns) After (ns)
========  ==========  ==========
typ       0.82        0.78
slow      1.12        1.08
fast      0.62        0.58
========  ==========  ==========

Twice the current gains 4 to 6 %, so the tail is not what sets the time. The
change was not kept.
