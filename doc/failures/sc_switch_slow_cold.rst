SC resistor switches at the slow corners
========================================

1 Failure
---------

``scres`` measures the effective SC resistor 3.5 % from 1/(f C_r) at
typical and 7.2 % at fast, but 27 % at slow and 86 % at slow_cold.

2 Cause
-------

The switches are 0.3/0.13 um NMOS devices. At slow_cold the floor sits at
0.33 V, so with a 1.08 V phase they have about 0.75 V of gate drive at a
short-channel threshold that is highest at ss and -40 C. The switched
node then moves only about 40 % of the way to ``zero`` and back to
``floor`` in each phase.

3 Fix
-----

Not applied yet. The switches need a lower threshold (L of about 0.5 um,
where the kit's NMOS threshold is more than 0.1 V lower) or more width,
with the extra charge injection checked in the loop benches.

4 Run
-----

``scres`` at every corner, and a transient of ``dc_loop`` at slow_cold
with bench phases that showed the switched node swinging 20 mV of the
50 mV across the resistor.
