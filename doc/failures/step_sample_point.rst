Hold-node steps read while the drawn sampler settles
====================================================

1 Failure
---------

On the drawn core, the per-bit steps of the common-level meter made no
sense. At typ, 10 uA and 8 uA of swing, vin moved by 25 to 30 mV a bit, but
the held difference read -3 to +10 mV for falling bits and +57 to +62 mV
for rising ones, and the receiver's own capacitance on vin came out as
63 fF.

2 Cause
-------

The meter read both hold nodes midway between the hold edge (phi_b rising)
and the comparator clock, about 65 ps after the hold edge. On the extracted
sampler the hold nodes are still settling from the phase edge's
feedthrough there. 50 ps after the hold edge the difference was 30 to
40 mV off its settled value, and at the comparator clock it was -24.5 mV
(falling) and +26.3 mV (rising) for amplifier 1, within 2 mV of symmetric.

3 Fix
-----

The meter now reads the nodes where the comparator clock starts to rise
(10 % of the rail), which is where the amplifier starts to evaluate and
before its kick. From the same record the receiver's capacitance on vin is
181 fF (601 fF with the photodiode) and the last-bit ratio 1.02.

4 Run
-----

`signoff sim signoff/rx.toml errors --corner typ --at imean=10u --at
iswing=8u` with the servo lead (doc/failures/error_start_new_loop.rst),
read again with `haadex.common_level` before and after the change.

5 The model's core figures
--------------------------

The model's core bench (`haadex.model.hold_edges`) still read the hold
nodes midway between the hold edge and lat, and gave a pedestal at vset of
+7.36 mV in the CI run of commit f30ed96. It now reads them at the same
point as the meter. `signoff sim signoff/rx.toml model --corner typ` on
commit 73cafb6 with the change gave a pedestal of -5.31 mV and a hold-step
gain of 0.9985 (0.9977 before), and the model's bisected sensitivity stayed
at 7.31 uA, since both hold nodes carry the same pedestal.
