=====================
Runs outside CI
=====================

1 Design
========

Some runs are too long for CI or sit at corners that CI does not sign off.
They are make targets that run `signoff sim` on `runs/outside_ci.toml`,
which holds the four signed-off corners and the crossings of the
specification's ranges, and each writes its output under build/runs. Every
run is recorded below with its command, the revision it ran on and its
result, failures too. Rows in that configuration are printed and gate
nothing.

The crossings are defined as follows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - fast_hot_low
     - ff
     - 1.08 V
     - 125 C
     - bcs
   * - typ_hot_low
     - tt
     - 1.08 V
     - 125 C
     - typical
   * - slow_hot_high
     - ss
     - 1.32 V
     - 125 C
     - wcs
   * - slow_bcs
     - ss
     - 1.08 V
     - 125 C
     - bcs
   * - fast_wcs
     - ff
     - 1.32 V
     - -40 C
     - wcs

2 Records
=========

2.1 Offset-free sensitivity
---------------------------

`make sensitivity-offset-free` bisects the 6 uA pattern's swing at typ with
both sense amplifiers at their balance code. On revision 0b7fa1d
(schematic core, first revised sense-amplifier sizes) it printed
`sensitivity_ua = 0.683` with a resolution of 2.2 %: 0.668 uA gave one error
and 0.683 uA none. The same bench with the trim codes moved off balance
(the CI row) gave 4.78 uA on revision 42fb8ac, so about 4 uA of the figure is
the 4 mV of trimmed offset and the seven-sigma noise shift that every CI run
carries.

2.2 Second offset seed set
--------------------------

`make offset-seeds` runs the offset bench with 60 seeds at slow and
slow_cold. Seeds 1 to 30 are the CI set, and 31 to 60 the second set. On
revision 56b5fda (revised sense amplifier, drawn and extracted) the worst
held-code offsets were 8.01 mV at slow (12 samples over 4 mV) and 5.27 mV
at slow_cold (3 over), both seed 23. With the tail drawn as 12 fingers of
8 um (the offset bench as in the target, with ``-j 2``, on commit d69313b,
output in build/runs/offset_seeds.txt) they are as follows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst of 60
     - Worst of seeds 1 to 30
     - Samples over 4 mV
     - Untrimmed sigma
     - LSB at 0.72 / 0.98 V
   * - slow
     - 5.82 mV (seed 38)
     - 5.12 mV (seed 2)
     - 8
     - 5.76 mV
     - 0.45 to 0.50 / 0.59 to 0.70 mV
   * - slow_cold
     - 3.79 mV (seed 47)
     - 3.40 mV (seed 7)
     - 0
     - 5.76 mV
     - 0.33 to 0.38 / 0.47 to 0.57 mV

slow still misses the specification's 4 mV. The failing samples fail at
0.98 V, where the trim weight is about 1.4 times the weight at 0.72 V.
The new tail draws a different mismatch from each seed, so the seeds that
fail are not the ones that failed before.

2.3 Power-up sweep
------------------

`make powerup-sweep` runs the ``powerup`` deck at 10, 20, 80 and 150 uA
with supply ramps of 10, 30, 70, 100 and 150 ns and 1 us, at typ and slow
unless other corners, ramps or lights are given. Its records and results,
at the 125 C crossings, slow_cold and fast as well, are in
doc/powerup_sweep.rst.

2.4 Crossings
-------------

`make crossings` runs the noise, offset and error benches at the three
crossings. The runs of commits 86cac75, dfa71d4 and d69313b and their
results are in doc/crossings.rst. The error bench fails at every crossing, and the held
trim code misses 4 mV at the two hot ones.

2.5 Error budget
----------------

`make budget` runs the error budget at the four corners. The run of commit
d69313b is in doc/error_budget.rst. The margin at 6 uA is negative at
every corner (-0.69 to -1.92 mV), and at 8 uA it is 4.4 to 5.7 mV.

2.6 Model bit errors
--------------------

`make model-ber` runs the model bench at typ and then the model over 1e5
bits a point against swing. Its run and results are in doc/model.rst, and
the plot is doc/plots/model_ber.png.

2.7 Worst seed
--------------

`make worst-seed` runs the command bench ``worst_seed`` (`python3 -m
haadex.worst_seed`) on samples 1 and 2 at typ, slow, slow_cold and fast,
at 8 uA of swing and 80 uA of mean. Each record is one ngspice run on one
mismatch draw. The run first moves the receiver to 1.2 V and 27 C at the
corner's process and holds vin at vset through the error deck's bench
switch, so both hold nodes take the same level and each sense amplifier
decides on the sign of its own offset, the sampler's pedestal difference
included. The signed trim codes of both amplifiers are bisected together in
seven transients of 32 ns, and a code is high enough when the amplifier's
decision in the last clock period is a one. The run then returns to the
corner's supply and temperature and sends the error pattern from its
160 ns held lead with the codes found and no shift. The supply, the
photodiode bias, the clock level and the circuit temperature are read back
in both parts, and a run in which one of them did not move is refused.

The worst offset seed is 23. signoff draws a chosen seed only as the last
of that many samples, so seed 23 would take 23 receiver runs a corner, and
samples 1 and 2 stand in for it (signoff/pending).

The run of commit e708ec1 gave the records below. Split counts the trials
in which an amplifier's last two decisions differed, and the held current
is what the bench servo left at release.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sample
     - Codes 1 / 2
     - Split
     - Errors (halves)
     - Node mean, last step
     - Held current
   * - typ
     - 1
     - 7 / -25
     - 1
     - 0 (0 / 0)
     - refused, span 25.9 mV
     - -0.045 uA
   * - typ
     - 2
     - 3 / -21
     - 0
     - 0 (0 / 0)
     - refused, span 10.7 mV
     - -0.033 uA
   * - slow
     - 1, 2
     - failed
     -
     -
     -
     -
   * - slow_cold
     - 1, 2
     - failed
     -
     -
     -
     -
   * - fast
     - 1
     - 6 / -24
     - 0
     - 0 (0 / 0)
     - refused, span 32.4 mV
     - -0.014 uA
   * - fast
     - 2
     - 3 / -21
     - 0
     - 0 (0 / 0)
     - refused, span 17.3 mV
     - -0.010 uA

No record made an error with the codes found in its own run. The
common-level meter refused every record that ran, because vin's period
means fell steadily through the counted bits by more than 10 mV (0.846 to
0.820 V at typ on sample 1), so node mean and last-step ratio are not
given. The error bench's records at 80 uA of mean are refused in
the same way (doc/model.rst). At slow and slow_cold the operating point of
every trim trial at ss, 27 C failed, and the bench refused the transient
operating point that ngspice took instead (note: Receiver operating point
at ss and 27 C).

Two further runs at typ on the same commit bear on the refusals. At 10 uA
of mean (`signoff sim runs/outside_ci.toml worst_seed --corner typ
--samples 2 -j 2 --at imean=10u`) the codes were the same, no record made
an error, and the meter refused spans of 28.7 and 12.4 mV, where the error
bench's CI records at 10 uA are accepted. With a `reset` before the error
pattern (a change that was not kept) both records at 80 uA were the same
to the last printed digit, so the trials leave no state in the error run.
The drift comes with the codes found or with this deck, and its cause is
not found yet.

On commit 7f54159 (tail drawn as 12 fingers of 8 um, V-to-I resistor in
rppd) the bench ran again at typ and fast (`signoff sim runs/outside_ci.toml
worst_seed --corner typ,fast --samples 2 -j 4`, output in
build/runs/worst_seed_new.txt). The new tail draws a different mismatch
from each seed, and seed 2 is now the offset row's worst of seeds 1 to 30
at slow (5.12 mV on commit d69313b, section 2.2), so sample 2 is the worst
offset seed's draw there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sample
     - Codes 1 / 2
     - Errors (halves)
     - Meter
     - Held current at release
   * - typ
     - 1
     - -13 / -20
     - 0 (0 / 0)
     - refused, span 16.6 mV
     - 0.029 uA
   * - typ
     - 2
     - 10 / 3
     - 0 (0 / 0)
     - refused, span 38.9 mV
     - -0.048 uA
   * - fast
     - 1
     - -12 / -21
     - 0 (0 / 0)
     - refused, span 17.0 mV
     - 0.016 uA
   * - fast
     - 2
     - 9 / 4
     - 0 (0 / 0)
     - refused, span 44.3 mV
     - -0.021 uA

In these records ctrl stays within 0.05 mV of its start for the whole
record, as it does in the nominal error runs, and vin moves by about as much
as the held current left at release charges 611 fF in 500 ns (24 mV for
0.029 uA). The loop's own correction is slow against the record, so the
servo's residue at release sets the drift. The nominal error runs leave
0.012 to 0.030 uA.
