Decision bench without 1 mV held
================================

1 Failure
---------

The sense amplifier's decision bench stepped its input by 1 mV between the
two hold edges and took that as the held difference. On the drawn cell at
typ (`signoff sim signoff/sense_amp.toml decision --corner typ`, 12-finger
tail), v1 - v2 just before lat1 rose was in fact +1.55 and -0.36 mV at 0.72 V
and +3.53 and +1.55 mV at 0.98 V. The case meant as -1 mV at 0.98 V held
+1.55 mV, and its correct decision was counted as wrong, while the -0.36 mV
case at 0.72 V set the worst time.

2 Cause
-------

The two hold nodes take their pedestals at different edges, with the other
amplifier in reset on them, and the pedestal difference follows the input
level (0.53 to 0.59 mV at 0.72 V and 1.9 to 3.0 mV at 0.98 V over typ, slow
and fast), as in the kick_step_spread row.

3 Fix
-----

At each level the deck runs once without a step and once with 1 mV, takes
the held difference and its gain (0.93 to 1.01) from those two runs, and
then steps the input so that the held difference is +1 and -1 mV. Every
decision run prints the difference that it held (0.998 to 1.001 mV in
magnitude at the three corners). The decision times at 1 mV held are 0.82
to 1.41 ns on the drawn cell and 0.62 to 1.12 ns on the schematic, against
0.78 to 1.52 and 0.77 to 1.13 ns before.
