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

The separate start probe and the closed-loop checks are gone. Every error
run now starts with a 160 ns lead in the same transient: vin is held at
vset through a bench switch, and a bench servo charges Cz (into ctrl, out
of zero) with the held current, so the sink meets the mean light while the
SC resistor, the constant-gm reference, the hold nodes and the sense
amplifiers all run into their clocked state. At release the switch opens
and the servo carries no current, and the pattern starts without a second
operating point. The only operating point is taken with vin held, which
converges at slow_cold.

A check run at typ and 10 uA showed the cause of the old start's error.
From the clocked probe's state, a new operating point with .ic on the loop
nodes lets ctrl and zero dip together by about 4 mV in the first 10 ns, so
the sink falls short by about 4 uA and vin takes 42 fC (65 to 73 mV) before
the loop can act. Setting the SC resistor's and the reference's capacitor
nodes as well did not remove the dip.

4 Runs
------

- `signoff sim signoff/rx.toml errors --corner typ --at imean=10u --at
  iswing=8u` on revisions a6799c5 and 74e0078, and the whole CI run of
  74e0078 (the failure).
- The check run above: the errors deck of 74e0078 at typ, 10 uA, run for
  200 ns with and without the swing, and with the servo lead at gains of
  0.2 and 0.5. The period means after the lead stayed within -2.6 to
  +5.2 mV of vset, against +65 mV falling to +2.6 mV over five periods from
  the old start.
- With the lead (revision of this note): `signoff sim signoff/rx.toml
  errors --corner typ --at imean=10u --at iswing=8u` and the same at
  slow_cold. Both records were accepted, with 0.03 and 0.02 uA of held
  current left at release, and first and last period means of 0.8562 and
  0.8550 V (typ) and 0.8536 and 0.8546 V (slow_cold).
