In-circuit threshold apart from the trimmed one
===============================================

1 Failure
---------

At mid-scale trim, sense amplifier 1 in the drawn core flips at a held
difference of -4.35 mV at lat1's rise (-4.08 mV as a vin step between its
two hold edges), and sense amplifier 2 at -4.51 mV held (-5.78 mV as a vin
step). The static offset bench puts a nominal amplifier at about -1.9 mV
(balance code -3 at an LSB of 0.48 mV, residue -0.43 mV at 0.85 V). The
balance code is found statically, so 2 to 4 mV of the in-circuit
thresholds is not trimmed away, and it adds to the offset shift of every
error run on the side of the negative steps.

2 Cause
-------

Not settled. The held thresholds are taken before the decision's own
kicks, and most of each is already on the hold nodes at lat's rise, with
the same sign whichever node is the new one. The old node has held for
2 ns longer than the new one, and both carry a pedestal of 7.25 mV at
vset, so the hold nodes' droop or the input pair's gate charge during the
other node's tracking are the likely sources. On sense amplifier 2 the
decision's own kicks add a further -1.27 mV.

3 Fix
-----

None yet. The model takes the in-circuit thresholds as its own
(THRESHOLD1, KICK1, THRESHOLD2, KICK2), so its sensitivity carries the
loss. A trim search in circuit, or hold nodes whose held values do not
depend on how long they have held, would take it out.

4 Run
-----

`signoff sim signoff/rx.toml model --corner typ --out build/signoff/model`
(through `make model-ber`) on revision 113cdc2, the `threshold1` and
`threshold2` runs of benches/model_threshold.sp, and the `balance` and `lsb`
runs of the offset bench in the same folder.
