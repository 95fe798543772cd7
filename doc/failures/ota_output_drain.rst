OTA outputs without cascodes
============================

1 Failure
---------

Once the OTA transconductance was brought down to about 0.25 uS, the mean
of ``vin`` moved from 2 mV above ``vset`` at 5 uA to 11 mV above it at
155 uA.

2 Cause
-------

The output devices carry about 7 nA, and their drain voltages follow
``ctrl`` over its 0.3 V range. Their output conductance changes the
current balance by a few nA across that range, which the OTA can only
cancel with an input error of several mV.

3 Fix
-----

Both outputs are cascoded (``xmaoc`` from ``nbias``, ``xmpoc`` from
``pbias``). The mean error is now 1.9 to 2.6 mV over the whole range.

4 Run
-----

Operating-point sweep of ``dc_loop`` and ``bias`` alone, light from 5 to
180 uA, at typical.
