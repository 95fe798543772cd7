DR-1 attempt 5: faster decision from a larger tail current
==========================================================

1 Change
--------

The tail bias device of each sense amplifier went from 24 to 48 units of
the 2u/0.5u bias unit (240 to 480 uA), and in a second run to 36 units.
The sampler was that of attempt 1.

2 Reason
--------

With lat 200 ps late, lat1 rises about 330 ps after the v1 hold edge, and
sense amplifier 1 at 24 units takes 450 to 550 ps from lat1 to a 0.6 V
output difference. phi2_b begins to fall about 420 ps after the hold edge,
and before the PMOS of v2 conducts its overlap pulls v2 down by about
25 mV. A decision that is still integrating then favours v1.

3 Runs
------

`signoff sim /tmp/dev_kick.toml kick --corner typ` and, for 36 units, the
same deck and cells with the unit count changed; the offset bench with 30
samples at typ for both. The results are listed below.

========================  ========  ========  ========
Figure                    24 units  36 units  48 units
========================  ========  ========  ========
step_spread_mv            1.48      1.51      1.50
threshold_shift_mv        3.92      0.76      0.23
threshold_input_shift_mv  5.13      1.89      0.86
lat_to_d_ps (core bench)  472       (none)    346
offset_mv, worst of 30    3.65      5.49      4.75
========================  ========  ========  ========

The 24-unit offset is the figure recorded for the first cut. The core
bench made no decision errors at 48 units.

4 Result
--------

Not kept. The faster decision removes most of the threshold shift, but the
residue of the held trim code at 0.72 and 0.98 V grows with the tail
current and the trimmed offset exceeds 4 mV. The 36-unit run failed both.
