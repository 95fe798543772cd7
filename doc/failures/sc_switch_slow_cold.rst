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

The SC resistor is a ping-pong pair of 34 fF capacitors, so each switch
settles half the capacitance, with 1.0/0.25 um switches (on-resistance
about 2.4 kohm per um at 0.3 V at slow_cold, against 3.2 at 0.13 um),
and floor now sits at 0.25 to 0.33 V. Half-size dummy switches on zero,
driven by phi1_b and phi2_b, take back the zero-side switches' charge.
The bench now drives zero 50 mV either side of floor's operating point
and leaves floor to its follower, so floor's own impedance is in the
figure.

4 Run
-----

``scres`` at every corner, and a transient of ``dc_loop`` at slow_cold
with bench phases that showed the switched node swinging 20 mV of the
50 mV across the resistor.
