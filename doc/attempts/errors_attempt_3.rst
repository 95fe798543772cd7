Errors attempt 3: a longer non-overlap from the duty code
=========================================================

1 Change
--------

The duty code (pins duty0 and duty1) was raised from 1, the default, to 2
and 3, which lengthens the non-overlap between the phases, so each sense
amplifier fires later after its hold edge and the drawn sampler's hold
nodes settle further before the comparator clock.

2 Reason
--------

In attempts 1 and 2 the errors sit at the second and third bit of a run,
on the amplifier whose shift is adverse, and the failing threshold moves
with the timing of the kicks on the hold nodes rather than with the static
balance. The duty code is the receiver's own timing trim.

3 Runs
------

Error runs through `haadex.bench.error_run` on the netlists of attempt 1
(commit 86cac75), trim codes 40 LSB off the lone amplifier's balance at
typ and 44 LSB at slow_cold.

===============================  ====  ======  ==========  ===========
Run                              Duty  Errors  First half  Second half
===============================  ====  ======  ==========  ===========
typ, 10 uA, 8 uA                 1     13      7           6
typ, 10 uA, 8 uA                 2     6       0           6
typ, 10 uA, 8 uA                 3     6       0           6
slow_cold, 10 uA, 8 uA           1     13      7           6
slow_cold, 10 uA, 8 uA           2     0       0           0
typ, 80 uA, 6 uA                 1     94      50          44
typ, 80 uA, 6 uA                 2     94      50          44
===============================  ====  ======  ==========  ===========

A longer non-overlap removes the first half's errors at 8 uA but leaves six
in the second half at typ, and changes nothing at 6 uA, where the step of
about 20 mV on 601 fF is close to the 16.2 mV shift. The default stays at
1, because a longer non-overlap shortens the tracking window, which is
already 1.27 ns at slow_cold against the 1.3 ns of the plan.

4 Figures left
--------------

errors_6u: 94 errors at typ (bisected sensitivity 8.6 uA, `signoff sim
signoff/rx.toml sens --corner typ` on commit 86cac75). errors_8u: 6 to 19
errors at every corner (`signoff sim signoff/rx.toml errors --corner C
--at imean=10u,150u --at iswing=8u` on commit 86cac75: typ 13 and 6, slow
6 and 6, slow_cold 13 at 10 uA, fast 19 and 13). The margin that is
missing is the noise shift: seven sigma of the .noise estimate is 12.0 mV
at typ, and the sink's current noise over one bit is 1.44 of its 1.72 mV
rms (`signoff sim signoff/rx.toml noise --corner typ` on commit 86cac75),
against a step of 6 uA x 2 ns / 601 fF = 20 mV. The sink's noise comes
through the V-to-I stage and the 1:3 mirror, whose pole the sink_pole row
keeps above 40 MHz, so it is not filtered within the bit's band.
