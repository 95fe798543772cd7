Mirror ratios from unequal finger widths
========================================

1 Failure
---------

A 1:3 sink mirror drawn as one 6u finger against one 18u finger, both
1 um long, copied 4.0 to 7.8 times its input at 1 to 50 uA instead of 3.
A 2u against a 6u finger gave 0.23 to 0.27 instead of 0.33. The loop's
V-to-I gain rose 1.6 times from 150 uA to 10 uA with it.

2 Cause
-------

This kit's MOS model moves the threshold with the finger width, so a
ratio drawn by width is not the ratio of the currents, and the error
grows in weak inversion. Three fingers of 6u (``ng=3`` or ``m=3``) gave
3.31 at 1 uA and 2.84 at 50 uA at typ, the rest being the drain voltage.

3 Fix
-----

Every ratioed pair in ``dc_loop`` is built from one unit finger: the sink
mirror (one 4.8u finger against three), the OTA's diodes and outputs
(0.15u units), the outer OTA pairs (12 fingers of 0.5u against one), the
boost's diodes and feeds, the reference and the OTA's tails (one 0.3u/2u
unit). The OTA's two paths then divide by the same 20 and its systematic
offset stays within about 1 mV at every corner (``leak`` bench).

4 Run
-----

Operating-point sweep of a diode at 1, 3.33, 10 and 50 uA against its
mirror with 0.3 and 0.55 V on the output, at typ, slow and fast; DC
sweep of ``dc_loop`` with ctrl driven (the ``sink_ac`` circuit) for the
V-to-I gain at 5 to 180 uA.
