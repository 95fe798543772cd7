Step deck at fast with rsil and the 12-finger tail
==================================================

1 Failure
---------

The whole CI run of commit fd99bdd (V-to-I resistor in rsil, sense
amplifier tail of 12 fingers of 8 um) stopped the ``step`` deck at fast at
1.929 us with "Timestep too small" at the photodiode's junction diode
(``build/signoff/rx/spec/step/fast/run.log``), so step_overshoot and
step_settle gave no value at fast and the configuration ended SIGNOFF FAIL.
The same deck at fast ran in the whole CI runs of commit 3981e29 (rsil,
64-finger tail) and commit 48a7f12 (rppd, 12-finger tail).

2 Cause
-------

Not found. The step deck runs at reltol=1e-3 and trtol=20 with a 1 ns
ceiling on the time step (doc/loop_time.rst), and the stop falls in the
settled part of the record after the 100 uA step.

3 Fix
-----

The V-to-I resistor is rppd again, the circuit of commit 48a7f12, whose
whole CI run completed every bench at every corner. The rsil circuit with
the new tail would need the step deck's solver settings shown again at
fast before it could be used.
