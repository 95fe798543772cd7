==========================================
Haadex optical receiver front end
==========================================

1 Design
========

Haadex is the optical receiver front end of a digital isolator on IHP
SG13G2, built from sg13_lv devices only. It receives 500 Mb/s without a
transimpedance amplifier. The photodiode's own 420 fF integrates the
photocurrent on the input node ``vin``. A type-2 DC loop sinks the mean
photocurrent and holds the mean of ``vin`` at ``vset`` (0.85 V), so each bit
moves ``vin`` up or down by the swing times 2 ns over the node's capacitance
(about 27 mV at 8 uA). A double sampler holds ``vin`` on two nodes at
alternate bit edges, and two StrongArm sense amplifiers compare each new
sample with the one before it. The sign of the difference is the bit, and
each amplifier's SR latch turns its return-to-zero decisions into a
half-rate NRZ stream (``d1``, ``d2``).

Each sense amplifier has binary-weighted trim capacitors on both inner
nodes, set by two six-bit codes, and the phase generator's non-overlap is
set by a two-bit duty code. The configuration logic ``rx_config`` holds
these codes in registers written over a serial port (section 12).

2 Block diagram
===============

The blocks and their connections are shown below. Every block is a
hand-written SPICE subcircuit under ``circuit/``. ``sampler`` and
``sense_amp`` with its ``trim_bank`` are drawn by ``layout/core.py``, and
every receiver figure in this datasheet comes from their extracted
netlists.

::

              vpd                          clk_p clk_n  duty0 duty1
               |                                |  |     |  |
         photodiode (bench)              +--------------------+
               |                         |     phase_gen      |--- lat1, lat2
  vin ---------+-----------------+       +--------------------+
    |                            |          phi1, phi2 and their complements
    |   +-------------------+    |   +----------------------------------------+
    +---|      dc_loop      |    +---|                rx_core                 |
    |   | followers, OTA,   |        |  sampler: v1 on phi1, v2 on phi2       |
    |   | SC resistor, Cz,  |<- vset |  sense_amp 1: v1 against v2 on lat1 ---|-> sr_latch -> d1
    |   | V-to-I, 1:3 sink  |<- bias |  sense_amp 2: v2 against v1 on lat2 ---|-> sr_latch -> d2
    +---|                   |        |  trim_bank on both nodes of each       |
        +-------------------+        +----------------------------------------+

3 Ports
=======

The ports of the top level ``rx`` are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 10 60

   * - Port
     - Direction
     - Function
   * - ``vin``
     - in
     - photodiode anode, the integrating node
   * - ``vset``
     - in
     - target mean of ``vin``, 0.85 V through 10 kohm
   * - ``ibias``
     - in
     - 10 uA bias current
   * - ``clk_p``, ``clk_n``
     - in
     - 250 MHz complementary full-swing clock
   * - ``duty0``, ``duty1``
     - in
     - non-overlap code, 0.39 to 0.58 ns at typ, default 1
   * - ``t1a0`` to ``t2b5``
     - in
     - six-bit trim codes of nodes a and b of each sense amplifier
   * - ``d1``, ``d2``
     - out
     - half-rate NRZ decisions, each valid for one clock period
   * - ``vdd``, ``vss``
     - supply
     - 1.08 to 1.32 V

4 Operating conditions
======================

The receiver is specified over the conditions below. The corners of the
sign-off combine them as listed in section 5.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 20

   * - Parameter
     - Min
     - Typ
     - Max
   * - Supply
     - 1.08 V
     - 1.20 V
     - 1.32 V
   * - Temperature
     - -40 C
     - 27 C
     - 125 C
   * - Mean photocurrent
     - 10 uA
     - 80 uA
     - 150 uA
   * - Photodiode capacitance
     -
     - 420 fF
     -
   * - Data rate
     -
     - 500 Mb/s
     -

5 Results
=========

The table below gives every row of the specification at each corner: typ
(tt, 1.2 V, 27 C), slow (ss, 1.08 V, 125 C, worst-case passives),
slow_cold (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, -40 C, best-case
passives). Unless a note says otherwise the figures are from the whole CI
run named in section 5.1 on the drawn and extracted core (sampler and sense
amplifiers), with the other blocks as schematics. Every error and
sensitivity run moves the two trim codes apart by 4 mV of trimmed offset
plus seven sigma of the .noise estimate (section 7).

.. include:: results.rst

The drawn cells' own rows are in section 10.

5.1 Runs
--------

The table comes from the whole CI run of commit 960870f (``.ci/run`` in a
clean clone with an empty HOME, 8 cores), whose circuits, benches and code
are those of this release, generated from its
``build/signoff/rx/spec/values.csv`` by ``python3 -m haadex.results``. The
plots ``doc/plots/loop_step.png`` and ``doc/plots/offset_histogram.png``
come from the same run (``python3 -m haadex.plot``), and
``doc/plots/typ_6u.png`` from ``make typ-run`` on an earlier commit, which
shows both amplifiers pinned by their shifts at 6 uA.

6 Error budget
==============

``haadex.budget`` splits the per-bit step into its error terms from the
same block benches as the model (section 11): the held step on the
measured C_vin, the specification's 4 mV of trimmed offset, the
in-circuit threshold that the balance code leaves, the kick during the
decision, the hold gain's shortfall (charge injection that follows the
level), the loop's sink change over an eight-bit run, and seven sigma of
the .noise estimate, which is an estimate and not a transient figure. The
terms at each corner are below, from ``make budget``.

.. list-table:: Terms at 6 uA of swing, mV
   :header-rows: 1
   :widths: 34 12 12 12 12

   * - Term
     - typ
     - slow
     - slow_cold
     - fast

   * - Step
     - 19.61
     - 19.39
     - 19.56
     - 19.64

   * - Trimmed offset
     - 4.00
     - 4.00
     - 4.00
     - 4.00

   * - In-circuit threshold
     - 3.39
     - 3.11
     - 5.35
     - 3.12

   * - Kick
     - 1.31
     - 1.31
     - 1.53
     - 1.38

   * - Charge injection
     - 0.03
     - 0.08
     - 0.01
     - 0.07

   * - Loop droop over a run
     - 0.50
     - 0.07
     - 0.51
     - 1.11

   * - Noise, 7 sigma (.noise estimate)
     - 11.08
     - 12.06
     - 10.10
     - 11.24

   * - Margin
     - -0.69
     - -1.23
     - -1.92
     - -1.29


.. list-table:: Terms at 8 uA of swing, mV
   :header-rows: 1
   :widths: 34 12 12 12 12

   * - Term
     - typ
     - slow
     - slow_cold
     - fast

   * - Step
     - 26.15
     - 25.86
     - 26.09
     - 26.18

   * - Trimmed offset
     - 4.00
     - 4.00
     - 4.00
     - 4.00

   * - In-circuit threshold
     - 3.39
     - 3.11
     - 5.35
     - 3.12

   * - Kick
     - 1.31
     - 1.31
     - 1.53
     - 1.38

   * - Charge injection
     - 0.04
     - 0.11
     - 0.01
     - 0.10

   * - Loop droop over a run
     - 0.66
     - 0.09
     - 0.68
     - 1.48

   * - Noise, 7 sigma (.noise estimate)
     - 11.08
     - 12.06
     - 10.10
     - 11.24

   * - Margin
     - 5.67
     - 5.19
     - 4.43
     - 4.86

The definitions of the terms and the command are in doc/error_budget.rst.
The budget ran on commit d69313b, whose circuits are those of the CI run
of section 5.1.

The budget leaves 4.4 to 5.7 mV at 8 uA where the transistors still make
errors. The errors sit at the second and third bit of a run on the
amplifier whose shift is adverse, and the part of the threshold that moves
with the kicks while ``vin`` moves is not in the static block figures
(doc/attempts/errors_attempt_1.rst to errors_attempt_3.rst).

7 Offset and noise
==================

The offset row takes the worst of 30 fixed seeds after trim, each seed's
code chosen at 1.2 V and 27 C and then held (``offset`` bench,
doc/offset_bench.rst). The figures are in section 5, and
``doc/plots/offset_histogram.png`` shows the 30 seeds at each corner before
and after trim. The untrimmed sigma is 6.56 mV at typ. The trim LSB is
0.40 mV at typ (smallest over 0.72 to 0.98 V), and the drawn amplifier's
balance code is -3.

The noise estimate comes from ``.noise`` at a frozen operating point,
because ngspice's devices are silent in a transient (doc/noise_estimate.rst).
At typ it is 1.58 mV rms on the held difference: 0.45 mV of kT/C on each
hold node, 0.54 mV of the sense amplifier over its integration window,
1.30 mV of the sink's current noise over one bit and 0.37 mV of shot noise
at 150 uA, with vin's capacitance taken as 600 fF (``signoff sim
signoff/rx.toml noise --corner typ,slow,slow_cold,fast`` on commit
d69313b). Seven sigma is 11.1 mV at typ and 10.1 to 12.1 mV over the
corners, the shift of the error benches beyond the 4 mV of offset.

8 Loop step and stability
=========================

The loop's rows are the power-up and the 20 to 120 uA mean step (overshoot
and the node's mean after 3 us), and the 10 % mean step at 10 and 150 uA
(``stability``), which shows the loop's phase margin as overshoot and its
crossover as the 10 to 90 % rise. The figures are in section 5, and
``doc/plots/loop_step.png`` shows the sink following the 20 to 120 uA
step at typ and slow. The common-level meter and ``haadex.loop`` refuse
a record that is still moving at its end.

At power-up the supply, the bias current and the clock ramp together,
with 10 to 150 uA of light from the start. The start-up guard holds floor
down and the sink off until the bias is up. With ramps of 10 to 150 ns
the power-up sweep of commit 960870f (doc/powerup_sweep.rst section 2)
met both power-up rows at typ and slow (10 to 150 uA), at slow_cold and
fast (10, 20 and 150 uA, 10 and 100 ns) and at the three 125 C crossings
(10, 20 and 150 uA, 30 to 100 ns), with at most 14.8 % of overshoot
(fast, 10 uA) and 3.96 mV of settle, and the sink reached 90 % of the
light 188 to 538 ns after the start. With a 1 us ramp the sink overshoots
by up to 27.1 % at typ and 153 % at fast at 10 uA, against 25 %, and at
ff, 1.08 V, 125 C with 150 uA the node is still moving at 3 us, so
power-up with ramps near 1 us is not met (signoff/pending). The row
``powerup_ramp_overshoot`` runs a 100 ns ramp at 20 uA in CI.

9 Power
=======

The supply power excluding the photocurrent is printed by the ``sens``
bench over the counted bits of the 6 uA run at 80 uA of mean, 1.2 V and
27 C: 380 uW against the specification's 1 mW (section 5). At 10 and
150 uA of mean the error runs at typ printed 324 and 443 uW (commit
d69313b), because the V-to-I stage and its copy into the 1:3 mirror draw
two thirds of the sink current from the supply.

10 Drawn cells
==============

The drawn cells and their signed-off figures are listed below
(``signoff run signoff/sampler.toml`` and ``signoff/sense_amp.toml``,
doc/layout.rst).

.. list-table::
   :header-rows: 1
   :widths: 22 28 24 26

   * - Cell
     - Area
     - DRC, LVS
     - Row
   * - ``sampler``
     - 478.4 um2 (35.9 x 13.3 um)
     - 0 errors, match
     - hold_step_error 1.00 to 1.08 mV (limit 2 mV), met
   * - ``sense_amp`` with both trim banks
     - 1910.6 um2 (47.8 x 40.0 um)
     - 0 errors, match
     - decision_time 0.82 to 1.41 ns (limit 0.4 ns), not met

Two amplifiers side by side and the sampler above them fit in 95.6 x
53.3 um, within the planned 100 x 60 um. The pictures are
``doc/plots/sampler_layout.png`` and ``doc/plots/sense_amp_layout.png``.

11 Model
========

``model/rx_model.sv`` is a real-number SystemVerilog model of ``rx`` with
the same pins (doc/model.rst). Its parameters come from block benches that
the ``model`` bench runs at typ on the same netlists as the transistors:
C_vin 611 fF, hold gain 0.998, the in-circuit thresholds -4.35 and
-4.84 mV and kicks of the two amplifiers, the LSB at three input levels,
the loop's gain, zero and lag, and the noise. With the transistors' trim
shift and its noise term off, the model's bisected sensitivity is 7.09 uA
against the transistors' 9.0 uA in the CI run of commit 960870f, 21.2 %
low, outside the 20 % of the specification's goal (section 13). Over 1e5
bits a point, with the 4 mV offset and the noise term on, the model made no
error at 4.5 uA and above on an earlier commit (``make model-ber``,
doc/model.rst, doc/plots/model_ber.png).

12 Configuration registers
==========================

``rx_config`` holds the codes below, written over its serial port in
frames of exactly nine bits (a three-bit address, then six data bits,
most significant bit first) while ``cs_n`` is low (doc/config_logic.rst).
A short or long frame, or a frame during reset, changes no register.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 50

   * - Address
     - Register
     - Reset
     - Drives
   * - 0
     - ``t1a``
     - 32
     - sense amplifier 1, node a trim (``t1a0`` to ``t1a5``)
   * - 1
     - ``t1b``
     - 32
     - sense amplifier 1, node b trim
   * - 2
     - ``t2a``
     - 32
     - sense amplifier 2, node a trim
   * - 3
     - ``t2b``
     - 32
     - sense amplifier 2, node b trim
   * - 4
     - ``duty``
     - 1
     - non-overlap code (``duty0``, ``duty1``), data bits 1 and 0

13 Not met
==========

The rows below are not met. Each stands in ``signoff/pending`` with its
reason, and where three attempts have been recorded they are in
``doc/attempts/``.

.. list-table::
   :header-rows: 1
   :widths: 22 70

   * - Row
     - Figure and reason
   * - errors_6u
     - 94 errors at 6 uA (bisected sensitivity 9.0 uA). The 16.0 mV trim
       shift (4 mV plus seven sigma of the noise estimate) takes most of
       the 19.6 mV step on the 611 fF node, and the sink's current noise
       is 1.39 of the 1.66 mV rms. Three attempts (errors_attempt_1 to 3).
   * - errors_8u
     - 0 to 19 errors at 8 uA (none at slow_cold). The errors fall at the
       second and third bit of a run on the amplifier whose shift is
       adverse, where about 6 mV of in-circuit threshold is not in the
       balance code. Three attempts.
   * - offset
     - 5.12 mV worst of 30 seeds at slow (seed 2, two seeds over 4 mV). The
       held code overshoots at 0.98 V, where the trim weight is about 1.16
       times its weight at 0.85 V, where the code is chosen. Three attempts
       (offset_attempt_1 to 3).
   * - kick_step_spread, kick_threshold_shift
     - project rows on the kick of the sense amplifiers on the hold
       nodes; seven recorded attempts (doc/attempts/dr1_attempt_1 to 7).
   * - model_error_pct (goal)
     - 21.2 %: the model's static thresholds leave out the part of the
       in-circuit threshold that moves with the kicks while vin moves, so
       the model is optimistic. No attempt recorded yet.
   * - decision_time (sense_amp)
     - 0.82 to 1.41 ns against 0.4 ns for 1 mV held. Regeneration with the
       trim banks on the inner nodes sets the time, and twice the tail,
       twice the input pair or a longer pair gained at most 12 %. Three
       attempts (decision_time_attempt_1 to 3).
   * - powerup_slow_ramp
     - With a 1 us supply ramp the sink overshoots 27.1 % at typ and 153 %
       at fast at 10 uA, against 25 %, and at ff, 1.08 V, 125 C and
       150 uA the node is still moving at 3 us. Three attempts
       (powerup_ramp_attempt_1 to 3).

The worst-seed run of the whole receiver (``make worst-seed``, doc/runs.rst
2.7) made no errors at typ and fast with the codes found in its own run, but
its records are refused by the common-level meter, and at slow and
slow_cold its trim trials fail their operating point.
