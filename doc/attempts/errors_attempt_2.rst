Errors attempt 2: balance codes found in the receiver
=====================================================

1 Change
--------

The balance code of each sense amplifier was found in the whole receiver
instead of on one amplifier alone: at typ, 1.2 V and 27 C, vin held at vset
through a bench switch, both amplifiers firing on the sampler's hold nodes,
and each amplifier's signed shift bisected in seven steps on its own
decisions (d1, d2) 12.5 ns after each change. The error run then moved
each amplifier from its own balance code by the 40 LSB shift.

2 Reason
--------

Attempt 1 showed about 6 mV of threshold in the receiver that the balance
code of a lone amplifier does not hold: the sampler's hold-step mismatch
between v1 and v2, the other amplifier's kick and the wiring of the drawn
core. A code found in the receiver holds the static part of these, as a
trim at power-up would.

3 Runs
------

Balance in the receiver: a scratch deck of the receiver with vin held
(commit 86cac75, netlists of the typ run of attempt 1) gave -7 for
amplifier 1 and -10 for amplifier 2, against -3 for the lone amplifier.
The error run at typ, 10 uA and 8 uA with codes 33 (amplifier 1) and -50
(amplifier 2), through `haadex.bench.error_run` on the same netlists:

======================  ======  ==========  ===========
Codes                   Errors  First half  Second half
======================  ======  ==========  ===========
lone amplifier (-3)     13      7           6
in the receiver         12      6           6
======================  ======  ==========  ===========

The errors moved to amplifier 2 on rising runs. The static balance in the
receiver moves amplifier 1 by 1.6 mV and amplifier 2 by 2.8 mV, and the
threshold that fails is set while vin moves, so a static code does not
hold it. The bench keeps the lone amplifier's balance code.
