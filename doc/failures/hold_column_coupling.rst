Hold nodes coupled through the MIM array
========================================

1 Failure
---------

The first drawn sampler had its hold columns side by side (v1, v2, v1, v2
between two dummy columns), and the extracted netlist coupled v1 to v2 by
2.30 fF, about 5 % of a hold node.

2 Cause
-------

Adjacent TopMetal1 columns lie only 1.64 um apart and are thick, so their
sidewalls couple strongly. A further 0.9 fF came from the two Metal3 joins
of v1 and v2, which ran 0.6 um apart over 6.6 um.

3 Fix
-----

A dummy column tied to vss now separates every pair of hold columns, and
the two joins run 2.0 um apart, both over the n-well. The coupling fell to
0.20 fF, and v1 and v2 carry 9.64 and 9.81 fF of wiring.

4 Run
-----

``signoff extract signoff/sampler.toml sampler``, coupling capacitors of
build/extracted/sampler.spice.
