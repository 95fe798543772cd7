OTA output mirrors as single wide devices
=========================================

1 Failure
---------

The mean of ``vin`` sat 18 to 24 mV above ``vset`` over 5 to 180 uA of
light, against the 10 mV allowed for settling.

2 Cause
-------

The 20:1 and 5:1 output mirrors of the OTA were drawn as one 3 um device
against one 0.15 um device. Narrow-width effects moved the ratio by about
50 %, and in weak inversion such a ratio error appears at the input as
that fraction of n times U_T.

3 Fix
-----

The wide devices are built as fingers of the 0.15 um output unit
(``ng=20``, ``ng=4``). The first cut then made the PMOS turn 1:5 rather
than 1:4 to offset the higher drain voltage on that side, which left the
two paths at 1/20 and 1/25 and 10 to 14 mV of offset at 125 C (DR-14).
Both paths now divide by 20 (side A one unit of its diode, side B four
units and a 4:1 PMOS turn), and every mirror has low-voltage cascodes on
diode and output, biased by stacks of cascode units so the mirrors keep
0.1 to 0.15 V at every corner. The ``leak`` bench finds 0.2 to 0.3 mV.

4 Run
-----

Operating-point sweep of ``dc_loop`` and ``bias`` alone, light from 5 to
180 uA in 5 uA steps, phases static, at typical.
