Slew boost with a fixed current
===============================

1 Failure
---------

A 10 % step at 150 uA overshot by 59 %.

2 Cause
-------

The first boost was a pair of detectors that switched a fixed 1.75 uA
across Cz once ``vin`` left the 0.2 V window. A 15 uA step drives ``vin``
to the photodiode clamp near 1.8 V, so the boost keeps ramping the sink
until ``vin`` has discharged back into the window. With the sink rising at
about 300 uA/us, that takes long enough to add 9 uA beyond the final
value.

3 Fix
-----

The boost is now proportional. A PMOS clamp from ``vin`` (gate on ``vset``)
and its NMOS twin take the whole mismatch between light and sink once
``vin`` is about 0.2 V away, which holds ``vin`` below 0.5 V from
``vset``. 1/28 of the clamp current flows across Cz, so the sink
approaches the light exponentially. The same step now overshoots by
0.3 %, and the 20 to 120 uA step by 0.3 %.

4 Run
-----

Transient of ``dc_loop`` and ``bias`` with the photodiode model, bench
phases and a 40 fF hold node, 150 to 165 uA step at 50 ns, 0.65 us, at
typical.
