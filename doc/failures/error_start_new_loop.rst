Error runs on the revised loop start off their clocked state
============================================================

1 Failure
---------

On the revised DC loop, the error records at 10 uA were refused at typ
(period means spanning 14.5 to 20.9 mV against 10 mV), and the start probe
at slow_cold ended in a transient operating point, which fails the run.
At typ the first closed-loop check found vin drifting 21 mV a period, and
the level of the second period 73 to 85 mV above the operating point.

2 Cause
-------

The revised loop biases its OTA from a constant-gm reference whose SC
resistor is open at DC, so the operating point leaves the reference
starved, and the open-loop probe of the first version then balanced the
sink with the wrong OTA bias. The probe now runs 128 ns of clocks with vin
held and starts every later run from that clocked state of the filter, the
floor and the reference, as the stability deck does. The checks that
follow also moved vin's starting level by the level error of the checked
period. That correction is wrong on this loop: vin's level error in the
second period comes mostly from the first period's drift, and moving vin's
start drags the loop's own state along, so the second check over-corrected
(vin started 112 mV low at typ and 10 uA) and the loop then took longer than
the record to recover.

3 Fix
-----

Not fixed in this revision. The level correction is to go, leaving vin at
its operating point and moving only the voltage across Cz, and the
slow_cold probe needs an operating point that converges with the
reference's nodes set. A run at typ with the level correction removed was
started and stopped unfinished, so neither change is shown yet, and the
error rows stay pending.

4 Run
-----

`signoff sim signoff/rx.toml errors --corner typ --at imean=10u --at
iswing=8u` on revisions a6799c5 and 74e0078, and the whole CI run of
74e0078.
