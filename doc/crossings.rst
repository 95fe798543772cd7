Runs at the crossings of the specification's ranges
====================================================

Runs outside CI at corners that the CI rows do not cover. Each entry gives
the command that made it and its figures, failures too. The make target
`crossings` runs the noise, offset and error benches at the crossings of
`runs/outside_ci.toml` (doc/runs.rst); its records are added here when run.

1 DC loop leakage at ff, 1.08 V and 125 C (DR-28)
--------------------------------------------------

The ``leak`` bench holds the control node at the control voltages of 10
and 150 uA of sink, steps vin about vset and interpolates the vin - vset
at which the control node takes no current. At the crossing the first
cut's boost paths leaked 40 nA net and the zero-current point was
+109 mV.

The header is the one that signoff writes for the fast corner, with the
temperature and the supply overridden in a scratch copy::

    signoff sim signoff/rx.toml leak --corner fast --out build/leak_v12_fast -j 1
    mkdir build/crossing
    cp build/leak_v12_fast/spec/leak/fast/run.sp build/leak_v12_fast/spec/leak/fast/cells.spice build/crossing/
    cd build/crossing
    sed -i -e 's/^\.temp -40$/.temp 125/' -e 's/^\.param vdd=1.32$/.param vdd=1.08/' \
           -e 's/^\.param vpd=1.32$/.param vpd=1.08/' run.sp
    SPICE_USERINIT_DIR=../leak_v12_fast/spice ngspice -b run.sp > run.log

The models stay ff with bcs passives. The run took 99 CPU s.

==========  =========  ==============  ===========  ==========  ==============
Sink        ctrl (V)   OTA gm (uS)     Current at   OTA range   Zero current
                                       vset (nA)    (nA)        at (mV)
==========  =========  ==============  ===========  ==========  ==============
10 uA       0.237      0.093           0.41         7.15        -4.39
150 uA      0.396      0.094           0.30         7.18        -3.20
==========  =========  ==============  ===========  ==========  ==============

``leak_offset_mv = 4.39``, within the 5 mV of the project row, and the
control node's current at balance is 0.41 nA, under a tenth of the OTA's
range (0.72 nA). At the four CI corners the same bench gives 0.31 (typ),
1.01 (slow), 0.12 (slow_cold) and 0.21 mV (fast).

At this crossing the up clamp itself still conducts about 0.1 uA at
balance and about 1 to 2 uA at vin = vset + 0.12 V (the edge of an 8 uA
run), which the boost's replica takes off the feed but which loads vin
during long runs; the error bench at the crossing is still to be run.

Error and noise benches at the crossings
========================================

The error bench (8 uA of swing at 10 and 150 uA of mean) and the noise
bench ran at the three crossings with

    signoff sim runs/outside_ci.toml errors --corner fast_hot_low,slow_bcs,fast_wcs -j 3
    signoff sim runs/outside_ci.toml noise --corner fast_hot_low,slow_bcs,fast_wcs -j 3

on commit 86cac75, with the drawn and extracted core and the trim codes
moved off balance by 4 mV plus seven sigma of each crossing's own noise
estimate. Every record was accepted. The table below gives the figures.

==============  ===========  =====  ==========  ===========  ============  ==========
Crossing        Noise shift  Shift  Errors      Errors       node_mean     last_step
                (mV)         (LSB)  at 10 uA    at 150 uA    (mV)          ratio
==============  ===========  =====  ==========  ===========  ============  ==========
fast_hot_low    14.63        40     43          43           9.96 / 6.69   0.90 / 0.86
slow_bcs        13.59        41     22          31           2.69 / 1.55   0.98 / 0.95
fast_wcs        11.34        40     6           5            6.59 / 6.29   1.16 / 0.95
==============  ===========  =====  ==========  ===========  ============  ==========

The loop holds vin's mean within 10 mV of vset at every crossing, and the
last bit of a run keeps at least 0.86 of the run's mean step. The receiver
makes errors at every crossing, as it does at the four CI corners
(doc/attempts/errors_attempt_3.rst). They are worst at ff, 1.08 V and
125 C, where the sense amplifier's own noise over its 121 ps window
doubles (1.14 mV rms against 0.56 mV at typ) and the shift grows to
19.0 mV. The crossings are listed under `crossings` in `signoff/pending`
until the error rows are met.

Offset bench at the crossings
=============================

The offset bench ran at the three crossings with

    signoff sim runs/outside_ci.toml offset --corner fast_hot_low,slow_bcs,fast_wcs -j 2

on commit dfa71d4 (extracted sense amplifier). The corner option moved the
60-seed row of the second seed set to the crossings as well, so seeds 1 to
60 ran at each. Each seed's code is chosen at 1.2 V and 27 C at the
crossing's process and then held. The worst trimmed offsets are below.

==============  ================  ================  ==================
Crossing        Seeds 1 to 30     Seeds 1 to 60     Untrimmed sigma,
                (mV)              (mV)              seeds 1 to 30 (mV)
==============  ================  ================  ==================
fast_hot_low    9.65 (seed 23)    9.65 (seed 23)    5.38
slow_bcs        8.40 (seed 23)    8.40 (seed 23)    5.10
fast_wcs        2.54 (seed 23)    3.16 (seed 35)    5.35
==============  ================  ================  ==================

At the two hot crossings the held code misses the specification's 4 mV,
as it does at slow (8.01 mV, seed 23). The worst seed fails at 0.98 V,
where the trim weight is about 1.16 times its weight at 0.85 V, so the held
correction of a large untrimmed offset overshoots (the offset row's
attempts in doc/attempts/offset_attempt_1.rst to offset_attempt_3.rst).

Rerun on the 12-finger tail
===========================

The noise, offset and error benches ran again at the three crossings on
commit d69313b, with the sense amplifier's tail drawn as 12 fingers of
8 um and the noise estimate on 600 fF, as the make target `crossings` does
but with ``-j 2`` and a folder for each corner and bench::

    signoff sim runs/outside_ci.toml BENCH --corner CROSSING -j 2 --out build/signoff/crossing_BENCH_CROSSING

The output is build/runs/crossings.txt. Every error record was accepted.

==============  ===========  =====  ==========  ===========  ============  ==========
Crossing        Noise shift  Shift  Errors      Errors       node_mean     last_step
                (mV)         (LSB)  at 10 uA    at 150 uA    (mV)          ratio
==============  ===========  =====  ==========  ===========  ============  ==========
fast_hot_low    13.56        39     50          63           14.6 / 11.4   0.85 / 0.81
slow_bcs        12.69        39     19          19           3.1 / 0.3     0.97 / 0.93
fast_wcs        10.38        37     4           0            6.4 / 6.3     1.13 / 0.85
==============  ===========  =====  ==========  ===========  ============  ==========

The worst trimmed offsets of the offset bench at the crossings are below
(seeds 1 to 60 at each crossing, since the corner option moves the second
seed set's row there too).

==============  ================  ================  ==================
Crossing        Seeds 1 to 30     Seeds 1 to 60     Untrimmed sigma,
                (mV)              (mV)              seeds 1 to 60 (mV)
==============  ================  ================  ==================
fast_hot_low    5.90 (seed 2)     7.23 (seed 38)    6.12
slow_bcs        5.12 (seed 2)     6.52 (seed 38)    5.79
fast_wcs        2.77 (seed 21)    2.77 (seed 21)    6.07
==============  ================  ================  ==================

Against the first table, the errors at fast_hot_low rose from 43 to 50 and
63, while slow_bcs and fast_wcs fell. fast_hot_low also has the largest
noise shift, because the sense amplifier's own noise there is 1.08 mV rms.
The held code still misses 4 mV at the two hot crossings, with seed 2 now
the worst of the first 30 seeds. The new tail draws a different mismatch
from each seed, so the worst seed moved.
