Offset attempt 2: tail current and bias-unit length
===================================================

1 Change
--------

With the pair and latch of attempt 1 (first fingerless version), the tail
went from 48 bias units to 32 and to 64, and in a nominal check the bias
units went from 2u x 0.5u to 2u x 1u (24 and 32 units) and 2u x 0.75u (36
units).

2 Reason
--------

The trim weight rises with the input level because the tail current does
(see the note on the tail current). Fewer units lower the pair's V_GS and
lift the tail at 0.72 V, more units lower the tail at 0.98 V, and longer
units have less output conductance.

3 Runs
------

A scratch deck with the offset bench's circuit and control of that time
(bias from one bare unit diode, 5 ps step), on the kit's ss models with
mismatch, seeds 1 to 30 of its own (not signoff's draws), at slow:

==========================  ======  ==========  ============
Tail                        Worst   Over 4 mV   Sigma
==========================  ======  ==========  ============
48 units (attempt 1)        6.27    2           4.93
32 units                    6.35    5           5.50
64 units                    7.21    7           5.61
==========================  ======  ==========  ============

The nominal LSB at typ moved by 9 to 13 % either side of 0.85 V with the
longer units, against 13 %, and the 24-unit tail took 515 to 750 ps to
decide with 2 mV of input.

4 Result
--------

Not kept. No tail count or unit length brought the drift over level under
about 10 % either side, and each moved the slow figure the wrong way or
slowed the decision.
