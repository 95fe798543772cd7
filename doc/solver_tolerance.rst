=======================================
Solver tolerance and step on the decks
=======================================

1 Error deck
============

The error deck decides bits from held steps of a few millivolts, so a
looser solver must leave those steps where they are, not only the means.
The same run deck of `signoff sim signoff/rx.toml errors --corner typ --at
imean=150u --at iswing=8u` (trim codes 25 LSB off balance, revision
42fb8ac) was rerun with plain ngspice in three variants. The table below
compares each with the signed-off setting (reltol=1e-4, 50 ps step
ceiling, 132 CPU seconds). Held steps are those of `haadex.common_level`
for all 200 counted bits.

.. list-table::
   :header-rows: 1

   * - Variant
     - CPU s
     - Largest step change
     - rms step change
     - Period means
     - Errors
   * - reltol=1e-3, 50 ps
     - 62
     - 1.39 mV
     - 0.49 mV
     - within 0.10 mV
     - 0 and 0
   * - reltol=3e-4, 50 ps
     - 78
     - 0.71 mV
     - 0.27 mV
     - within 0.03 mV
     - 0 and 0
   * - reltol=1e-4, 100 ps
     - 95
     - 0.33 mV
     - 0.10 mV
     - within 0.01 mV
     - 0 and 0

A 1.4 mV error on a held step is a tenth of the 13.6 mV trim shift and
would move the bisected sensitivity by about 0.4 uA, so the error and
sensitivity runs keep reltol=1e-4 and take the 100 ps step ceiling
(`tran 100p` in benches/errors.sp). The received capacitance read from the
steps (`cin_ff`) moved from 107.5 to 112.9 fF at reltol=1e-3 and to
107.9 fF with the 100 ps ceiling.
