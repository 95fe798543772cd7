Held step varies with the input level
=====================================

1 Failure
---------

The kick bench at typ held a 32 mV ramp step of 33.7 mV at 0.72 V and
30.8 mV at 0.98 V, a spread of 2.9 mV against 0.5 mV, while the vin step
itself was 31.7 and 31.9 mV. With lat from bench sources 200 ps late, the
threshold of sense amplifier 1 moved by 2.2 mV against 1 mV.

2 Cause
-------

2.1 Step spread
~~~~~~~~~~~~~~~

The hold pedestal is not a linear function of the input level. With vin
from an ideal source and lat held still, the pedestal of the first-cut
sampler rose from -12.4 mV at 0.70 V to -2.5 mV at 0.96 V, with a slope of
0.10 mV per mV at 0.72 V and zero at 0.98 V. Over a 32 mV step this gives
3.3 mV of spread. The comparator kicks are not the cause, because the
ramp with lat held still gave 3.1 mV and the bench 2.9 mV.

Most of the slope came from the 4u NMOS of the transmission gate. Below
about 0.75 V at typ it is weakly on, and it goes on tracking during the
40 ps between phi1_b rising and phi1 falling. The rest comes from the 4u
PMOS, whose injected share grows less than its channel charge as the
level rises (slope 0.03 at 0.72 V and -0.01 at 0.98 V with the NMOS at
minimum). That residue scales with the hold node. A 96 fF hold MIM, which
is outside the 45 fF budget, brought it to 0.47 mV.

2.2 Threshold shift
~~~~~~~~~~~~~~~~~~~

The shift is a real change of the decision and not only of the reading.
At 24 tail units sense amplifier 1 needs 450 to 550 ps from lat1 to a
0.6 V output difference. With lat 200 ps late it is still integrating
when phi2_b begins to fall, about 420 ps after the v1 hold edge, and the
PMOS overlap pulls v2 down by about 25 mV before that PMOS conducts.

2.3 Measurement
~~~~~~~~~~~~~~~

v1 is still settling when lat1 rises. Its hold-edge kick couples through
the gate of the evaluating amplifier into that amplifier's internal
nodes, and v1 rises by about 3 mV over the following 250 ps as they
recover. Both levels settle alike, so the step spread read at lat1's rise
(1.47 mV with the sampler below) and the spread of the settled values
(1.40 mV) agree. The threshold read at lat1's rise moves with the lat
delay by about 1.2 mV, however, even where the decision does not. The
bench therefore also prints each threshold as the vin step between the
two PMOS cut-offs (threshold_input_mv and threshold_input_shift_mv).

3 Fix
-----

The transmission-gate NMOS is now at the minimum width (0.15u), and a
smallest MIM from phi to each hold node cancels the PMOS gate feedthrough
at every level. The hold node is 42.6 fF with both sense-amplifier gates.
This halves the step spread.

The sense-amplifier tail is now 48 bias units (480 uA), so the decision
ends about 95 ps sooner, and bit 5 of trim_bank has its own divider so
that the held trim code does not lose accuracy at the faster tail (see
the offset level drift note). The threshold shift is met at typ. The step
spread is not.

The figures of `signoff sim /tmp/dev_kick.toml kick --corner typ` are
listed below.

========================  =========  ====  =====
Figure                    First cut  Now   Limit
========================  =========  ====  =====
step_spread_mv            2.91       1.43  0.5
threshold_shift_mv        2.18       0.28  1
threshold_input_shift_mv  3.34       0.79  1
========================  =========  ====  =====

The remaining spread needs either a larger hold node than the budget
allows or a gate edge with a time constant of about 100 ps at the
sampling PMOS. A series resistor of 9 to 12 kohm gave that in a test,
but rsil cannot provide it in the core area.

The same bench at the other DR-1 corners gave the figures below, with
nothing tuned for them.

==========  ==============  ==================  ========================
Corner      step_spread_mv  threshold_shift_mv  threshold_input_shift_mv
==========  ==============  ==================  ========================
typ         1.43            0.28                0.79
fast        1.50            8.06                12.28
slow_cold   2.05            0.47                0.28
==========  ==============  ==================  ========================

The shift at fast was not analysed further. The non-overlap is shorter
at fast, so a lat delayed by a fixed 200 ps is likely to meet the fall of
phi2_b there.

The changes tried are recorded as DR-1 attempts 1 to 6.

4 Run
-----

`signoff sim /tmp/dev_kick.toml kick --corner typ` (about 330 CPU
seconds a corner), the same at fast and slow_cold, and
`signoff sim /tmp/dev_kick.toml core --corner typ`. The DC
pedestal runs use the kick circuit with vin from an ideal source, lat1
held low and lat2 held high, and read v1 0.42 ns after its hold edge at
0.70, 0.74, 0.96 and 1.00 V.
