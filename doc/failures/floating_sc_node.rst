Floating switched capacitor at the operating point
==================================================

1 Failure
---------

A run started from the operating point at 20 uA lost 7 uA of sink current
in its first clock periods and recovered only slowly.

2 Cause
-------

The bench phases were both low at t = 0, so at DC the switched capacitor
of the SC resistor (``scr``) was tied to nothing but leakage and the
operating point left it near ground. The first phi1 shared that charge
with ``zero``, and through Cz with ``ctrl``, which fell by 20 mV.

3 Fix
-----

Every bench starts with one phase high. ``phase_gen`` driven from the
bench clock pair has ``clk_n`` high at t = 0, which holds phi2 high. In
the ping-pong SC resistor that ties one capacitor (``ra``) to ``floor``
and the other (``rb``) to ``zero``, so neither floats. The bottom plate of Cz has its own DC path
(``xmbl``, over 1 Mohm to ``floor``), whose effect on the SC resistor is
part of the value that ``scres`` measures.

4 Run
-----

Transient of ``dc_loop`` and ``bias`` with bench phases that were both
low at t = 0 and a 40 fF hold node, 20 uA of light, at typical.
