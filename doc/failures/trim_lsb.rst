Trim LSB above 0.7 mV
=====================

1 Failure
---------

With a 3u/0.5u input pair and a 0.24 fF trim unit, eight LSB moved the
offset by 10.6 mV, so the LSB was 1.33 mV against a budget of 0.7 mV.

2 Cause
-------

The pair ran in strong inversion (I_D/g_m near 0.12 V), and the trim weight
follows I_D/g_m times the switched share of the internal node capacitance.

3 Fix
-----

The pair was reshaped to 10u/0.15u at the same 1.5 um2, which puts it in
moderate inversion and adds drain capacitance to the internal nodes. The
LSB fell to 0.24 mV. After the tail current was raised and the tail was
precharged (see tail_creep), the LSB rose again to 0.8 mV, and the unit was
cut to 0.154 fF by a larger divider. With the final 5u/0.3u pair the
offset bench reads 0.44 to 0.63 mV over 30 samples at typ.

4 Run
-----

A two-code offset bisection (codes 32 and 40 on one side) at typ,
then `signoff sim /tmp/dev_core.toml offset --corner typ --samples 30`.
