DR-1 attempt 6: larger tail with a level-independent bit 5
==========================================================

1 Change
--------

The tail of each sense amplifier went to 48 bias units (480 uA) as in
attempt 5, and bit 5 of trim_bank, which was a MIM alone, was built like
bit 4 at twice its size: a 2.28u x 4.56u MIM over a 3.4u x 6.8u divider
with a 1.2u switch (4.84 fF switched). The sampler is that of attempt 1.

2 Reason
--------

Attempt 5 failed on the trimmed offset, whose residue at 0.72 and 0.98 V
follows the sign of the trim code. Bit 5 alone changes weight with the
input level (see the offset level drift note). With its divider, the
code-8 weight on nominal devices moved by 11 % between 0.72 and 0.98 V
instead of 41 %. The divider adds about 10 fF to each internal node,
which the larger tail more than makes up for.

3 Runs
------

`signoff sim /tmp/dev_kick.toml kick --corner typ`,
`signoff sim /tmp/dev_kick.toml core --corner typ` and
`signoff sim /tmp/dev_kick.toml offset --corner typ --samples 30` gave the
figures below, against the sampler of attempt 1 with the first-cut sense
amplifier.

=========================  ============  ============
Figure                     Attempt 1     Attempt 6
=========================  ============  ============
step_spread_mv             1.48          1.43
threshold_shift_mv         3.92          0.28
threshold_input_shift_mv   5.13          0.79
bench_lat_error_mv         0.09          0.12
core errors                0             0
lat_to_d_ps                472           378
power_uw (core bench)      189           204
offset_mv, worst of 30     3.65          3.03
untrimmed_mv, sigma of 30  6.11          6.07
lsb_mv, range of 30        0.44 to 0.63  0.52 to 0.61
=========================  ============  ============

4 Result
--------

Kept. The threshold shift is met at typ and the trimmed offset stays
under 4 mV. The step spread is unchanged by this attempt.
