In-circuit threshold apart from the trimmed one
===============================================

1 Failure
---------

At mid-scale trim, sense amplifier 1 in the drawn core flips at a held
difference of -4.35 mV at lat1's rise (-4.08 mV as a vin step between its
two hold edges), where the static offset bench puts the same nominal
amplifier at about -1.9 mV (balance code -3 at an LSB of 0.48 mV, residue -0.43 mV at
0.85 V). The balance code is found statically, so about 2.5 mV of the
in-circuit threshold is not trimmed away, and it adds to the offset shift of
every error run on the side of amplifier 1's negative steps.

2 Cause
-------

Not settled. The held threshold is taken before the decision's own kicks,
and it differs from the vin threshold by only 0.28 mV, so the part that the
static bench misses is already on the hold nodes at lat1's rise: the two
hold nodes of the drawn sampler, which hold 2 ns apart and carry a pedestal
of 7.25 mV at vset, are the likely source. Sense amplifier 2 was not
measured in circuit.

3 Fix
-----

None yet. The model takes the in-circuit threshold as its own (THRESHOLD
and KICK), so its sensitivity carries the loss. A trim search in circuit, or
a pedestal matched between the two hold nodes, would take it out.

4 Run
-----

`signoff sim signoff/rx.toml model --corner typ --out build/signoff/model`
(through `make model-ber`) on revision 88e2e57, the `threshold` run of
benches/model_threshold.sp, and the `balance` and `lsb` runs of the offset
bench in the same folder.
