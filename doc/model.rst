==================
Real-number model
==================

1 Design
========

`model/rx_model.sv` holds the module `rx_model`, a real-number
SystemVerilog model of the receiver `rx` that runs in Icarus Verilog
(`-g2012`). It steps at a fixed 10 ps and has no analog solver. Its
equations are those of the circuit:

* The photocurrent less the sink current integrates on C_vin:
  C_vin dvin/dt = iphoto - isink.
* The DC loop is a type-2 integrator. The error vin - vset passes a
  first-order lag (the OTA's output), and the lagged error e drives the
  sink as isink = I0 + K_I (integral of e dt) + K_I / (2 pi f_z) e, where
  K_I is the loop gain and f_z its zero. I0 is the first photocurrent that
  the model sees, so a run starts from the loop's settled state, as the
  transistor runs do.
* Each hold node takes its sample at its own hold edge, which is the
  falling edge of its clock (clk_p for v1, clk_n for v2) plus the hold
  delay. The held value is vset + G (vin - vset) + P, with the hold-step
  gain G and the pedestal P. vin is read on its last slope between steps, so
  an edge off the step grid sees the ramp. A node tracks vin again one
  non-overlap after the other node's hold edge.
* Each sense amplifier decides at its hold edge plus the decision delay.
  It compares the new held value less the old one, plus a noise term, with
  its threshold T + K - LSB(level) (b - a), where T is its own threshold at
  mid-scale trim, K its kick, a and b its two trim codes and level the mean
  of the two held values. A positive b - a lowers the threshold, as in
  `haadex/trim.py`, and (32, 32) is the untrimmed state. The LSB is taken on
  the line through its two nearest measured levels (0.72, 0.85 and
  0.98 V), because the trim weight grows with the level.
* d1 and d2 are NRZ and change at the hold edge plus the output delay, as
  the SR latches of `rx` do.
* The noise term is the noise bench's .noise estimate of the rms on the
  held difference (ngspice's devices are silent in a transient). It is drawn
  from `$dist_normal` with the seed of the plusarg `+noise_seed=N`, and is
  off without it.
* The duty code selects the non-overlap (0.39, 0.46, 0.51 and 0.58 ns for
  codes 0 to 3, the phase generator's figures at typ), which moves the
  decision instant only.

The ports are those of `rx`, with `real` for the analog nodes.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Function
   * - `iphoto`
     - input real
     - photocurrent into vin from the bench's photodiode, A
   * - `vin`
     - output real
     - the integrating node, V
   * - `vset`, `ibias`
     - input real
     - target mean of vin (V) and bias current (A, not used by the model)
   * - `clk_p`, `clk_n`
     - input logic
     - 250 MHz complementary clock
   * - `duty0`, `duty1`
     - input logic
     - non-overlap code
   * - `t1a`, `t1b`, `t2a`, `t2b`
     - input logic [5:0]
     - trim codes of the two nodes of each sense amplifier
   * - `d1`, `d2`
     - output logic
     - half-rate NRZ decisions
   * - `vdd`, `vss`
     - input real
     - supply, V (not used by the model)

The model's parameters are module parameters. Their defaults are the
figures at typ of section 3, and the model bench overrides them with
`defparam` lines that it generates into its run folder
(`rx_model_params.svh`, never committed). They are listed below with the
block bench that measures each.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Bench
   * - `C_VIN`
     - capacitance of vin, photodiode included
     - core
   * - `HOLD_GAIN`, `HOLD_PEDESTAL`
     - held value against vin at the hold edge, slope and offset at vset
     - core
   * - `HOLD_DELAY`, `DECIDE_DELAY`, `OUTPUT_DELAY`
     - clock edge to hold edge, hold edge to lat, hold edge to d
     - core
   * - `THRESHOLD1`, `KICK1`, `THRESHOLD2`, `KICK2`
     - each sense amplifier's threshold at mid-scale trim as a held
       difference at lat's rise, and what the decision's own kicks add
     - threshold
   * - `LSB_LOW`, `LSB_MID`, `LSB_HIGH`
     - threshold move per code of b - a at 0.72, 0.85 and 0.98 V
     - offset (LSB runs)
   * - `NOISE_RMS`
     - .noise estimate on the held difference, one sigma
     - noise
   * - `LOOP_GAIN`, `LOOP_ZERO`, `LOOP_LAG`
     - integral gain K_I, zero f_z and the OTA's lag
     - loop
   * - `STEP`
     - time step, 10 ps (50 ps in the bit-error runs)
     - none

`model/rx_model_bench.sv` is the model's own harness. It drives the clocks
as `benches/parts/controls.sp` does, feeds a photocurrent from a pattern
file (`+pattern=`) or from alternating eight-bit runs that it makes itself
(`+bits=N`), writes a record in the columns of the transistor error record
(`+record=`), and counts the bit errors of the run pattern at the same read
time as `haadex/biterrors.py`.

2 Model bench
=============

`python3 -m haadex.model` is the `model` command bench of
`signoff/rx.toml`. It lists all six leaf blocks in `cell`, and simulates
them through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the sampler and
the sense amplifier are their extracted netlists. The block benches run two
at a time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Deck
     - Run
     - Figures
   * - offset and noise
     - `benches/offset.sp`, `benches/noise.sp`
     - `haadex.bench.offset_shift`, as the error benches run it
     - balance code, LSB at three levels, .noise estimate, the shift
   * - loop
     - `benches/model_loop.sp`
     - dc_loop with bias and phase_gen, vin driven: a 20 mV step for
       120 ns and its return, then two periods of eight-bit runs
     - loop gain, zero and lag, droop over a run
   * - core
     - `benches/model_core.sp`
     - the whole receiver on four eight-bit runs of 8 uA, control node held
     - C_vin, hold gain and pedestal, delays, latency
   * - threshold
     - `benches/model_threshold.sp`
     - the core with its phase generator, the photocurrent bisected at
       0.85 V in seven runs for each sense amplifier
     - threshold and kick of each at mid-scale trim

The loop figures come from the sink's bit means (2 ns, its ripple
period): what the return of the step leaves behind is the integral path,
what it takes away is the proportional path, and the lag is the one of 0 to
60 ns that fits the step response best. A fit that leaves more than 30 %
of the sink's spread unexplained is refused. The bench then runs the model
on the error pattern of `haadex/pattern.py` at 80 uA mean with the same
trim codes as the transistors' sensitivity run (the balance code moved by
4 mV plus seven sigma of the .noise estimate), with the noise term off,
and bisects the smallest error-free swing to 5 %. It also runs the model at
8 uA and reads the node mean, the last-step ratio and the latency with the
project's own meters. Every figure is printed beside the bench and the
netlists that it came from. A failed simulation, a figure that a run did
not print, a refused fit or a missing `iverilog` ends the bench with a
non-zero exit and a message.

3 Figures at typ
================

The figures below were printed by `make model-ber`, whose first step is
`signoff sim signoff/rx.toml model --corner typ --out build/signoff/model`,
on revision 113cdc2. The sampler and the sense amplifier were extracted and
the other blocks schematic. The bench alone took 292 s of user CPU time
and 3.5 minutes on revision f7fe16e, which measured sense amplifier 1's
threshold alone, and the second threshold run adds about 140 s.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - Bench
   * - C_vin
     - 585.6 fF
     - core
   * - hold-step gain
     - 0.998
     - core
   * - pedestal at vset
     - 7.25 mV
     - core
   * - clock to hold edge, hold edge to lat, hold edge to d
     - 62.5, 131.8, 639.2 ps
     - core
   * - decision errors on 8 uA runs
     - 0
     - core
   * - threshold at mid-scale, held at lat's rise, amplifiers 1 and 2
     - -4.35, -4.51 mV
     - threshold
   * - kick, amplifiers 1 and 2
     - 0.28, -1.27 mV
     - threshold
   * - LSB at 0.72, 0.85, 0.98 V
     - 0.405, 0.484, 0.564 mV
     - offset
   * - noise, one sigma
     - 1.72 mV
     - noise
   * - loop gain K_I
     - 17.96 nA/(mV us)
     - loop
   * - proportional gain
     - 6.64 uA/V
     - loop
   * - zero, lag
     - 0.430 MHz, 14 ns
     - loop
   * - fit residual
     - 0.17 of the sink's spread
     - loop
   * - droop over a rising run of 8 uA
     - -0.24 uA
     - loop
   * - balance code, trim shift
     - -3, 40 codes (16.2 mV at the smallest LSB)
     - offset, noise

The model's own figures from the same run are given below, beside the
transistors'. The transistors' sensitivity is the 8.6 uA of the last CI
run (Haadex optical receiver front end, section 2 Results).

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Transistors
   * - errors at 6 uA, 80 uA mean, shifted codes
     - 52 of 200
     - 94 of 200
   * - sensitivity, 80 uA mean
     - 7.09 uA (resolution 3.1 %)
     - 8.6 uA
   * - node mean from vset, 8 uA, 80 uA mean
     - 0.38 mV
     - refused (the error records have not settled)
   * - last-step ratio, 8 uA, 80 uA mean
     - 0.954
     - refused
   * - latency, 8 uA, 80 uA mean
     - 681 ps
     -

The model's sensitivity is 17.5 % below the transistors', inside the
specification's 20 %, but close to its edge. The model decides on held
values that its parameters fix, and it leaves out what section 6 lists.
The margin of the transistors that the model does not see is about 1.5 uA,
or 5 mV on the held difference, three times the sink's noise over a bit.

The in-circuit thresholds at mid-scale (-4.07 and -5.78 mV with the
kicks, as vin steps) lie 2 to 4 mV from what the static offset bench gives
for a nominal amplifier, with the same sign on both amplifiers, and the
balance code does not remove them (note: In-circuit threshold apart from
the trimmed one). With the shift, sense amplifier 1's threshold is near
-22 mV at 0.85 V and -25 mV at 0.98 V, and amplifier 2's near +15 mV, so
the worst decisions are amplifier 1's on falling steps from a high level.

4 Bit-error rate against swing
==============================

The model runs records that CI cannot afford on transistors. `make
model-ber` runs the model bench as above and then `python3 -m haadex.model
ber build/signoff/model/spec/model/typ/model build/model_ber`, which counts
1e5 bits of alternating eight-bit runs a point after 64 uncounted bits, at
means of 10, 80 and 150 uA and swings of 1 to 5 uA. The trim codes are
moved from the balance code by the specification's 4 mV of trimmed offset
alone (10 codes, 4.05 mV at the smallest LSB), and the noise term is on.
The step is 50 ps.

The errors counted in 1e5 bits at each point are given below (seeds 1 to
9 at 10 uA, 10 to 18 at 80 uA and 19 to 27 at 150 uA, rising with the
swing), from `make model-ber` on revision 113cdc2. The whole target took
14.2 minutes and 1509 s of user CPU time, with two model runs at a time.
An earlier `make model-ber` on revision 56ca682 stopped at its first
bit-error run, because vvp was handed a relative path from another folder.

.. list-table::
   :header-rows: 1

   * - Swing
     - 10 uA mean
     - 80 uA mean
     - 150 uA mean
   * - 1.0 uA
     - 26287
     - 26202
     - 26307
   * - 1.5 uA
     - 22769
     - 22830
     - 22766
   * - 2.0 uA
     - 15585
     - 15593
     - 15601
   * - 2.5 uA
     - 6045
     - 6118
     - 5992
   * - 3.0 uA
     - 1110
     - 1100
     - 1134
   * - 3.5 uA
     - 83
     - 73
     - 94
   * - 4.0 uA
     - 1
     - 1
     - 2
   * - 4.5 uA
     - 0
     - 0
     - 0
   * - 5.0 uA
     - 0
     - 0
     - 0

With the 4 mV offset alone and the noise term on, the model makes no error
in 1e5 bits from 4.5 uA at every mean. The 4 mV offset is the trim shift,
and the in-circuit threshold of section 3 adds to it on sense amplifier 1.

The plot is `doc/plots/model_ber.png`.

.. image:: plots/model_ber.png

The model's parameters do not depend on the mean (the loop's figures come
from 80 uA), so the three means differ only by their noise seeds. The
mean's own effects on the transistors (the sink's gain falls by 9 % from
10 to 150 uA in the sink_ac bench, and the shot noise grows) are not in
these curves.

5 Planted fault
===============

`tests/faults/half_sc_capacitors.patch` draws the two capacitors of the
loop filter's SC resistor at 17 fF each instead of 34 fF, as if 34 fF were
the pair's total. The resistor between the bottom plate of Cz and floor
doubles, so the loop's proportional gain doubles and its zero halves. The
fault's entry in `signoff/rx.toml` expects `spec:scres_error` to fail.

`signoff sim signoff/rx.toml scres --corner C` on a patched copy of
revision 56ca682 gave the following (limit 10 %), so the row fails at every
corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - typ
     - slow
     - slow_cold
     - fast
   * - scr_error_pct
     - 69.4
     - 78.6
     - 68.2
     - 68.3

The model bench on a patched copy of revision a2f4658 (`signoff sim
signoff/rx.toml model --corner typ`, 350 s of user CPU time) moved the
figures below against the product's run of section 3.

.. list-table::
   :header-rows: 1

   * - Figure
     - Product
     - Fault
   * - proportional gain
     - 6.64 uA/V
     - 10.84 uA/V
   * - loop gain K_I
     - 17.96 nA/(mV us)
     - 0.49 nA/(mV us)
   * - zero
     - 0.430 MHz
     - 0.0071 MHz
   * - lag
     - 14 ns
     - 24 ns
   * - fit residual
     - 0.17
     - 0.20
   * - droop over a rising run
     - -0.24 uA
     - -0.36 uA
   * - model node mean from vset
     - 0.38 mV
     - 0.09 mV
   * - model last-step ratio
     - 0.954
     - 0.957
   * - model sensitivity
     - 7.09 uA
     - 7.09 uA

The proportional gain rose by 63 %, as the doubled resistor makes it. The
integral gain should not move, since it is the sink's and the OTA's gain
over Cz, yet the bench read it 37 times lower, and the zero with it. With
the doubled resistor the bottom plate of Cz settles twice as slowly after
the control node is let go, and the sink still fell by 0.06 uA in the
16 ns before the step (it was flat in the product's run), so the part that
the step leaves behind is read short. The loop's integral gain is thus
only as good as that start, and a faulted loop shows it. The loop acts
little within an eight-bit run, so the model's sensitivity did not move.

6 What the model leaves out
===========================

* The OTA's current limit and the slew boost. The loop figures come from a
  20 mV step, inside the OTA's linear range, while the runs swing vin by
  about 100 mV either way. The loop's response to the runs (droop_ua) is
  printed but does not set a parameter.
* The loop's offset. The model's vin settles on vset, so its node mean
  shows only what the pattern does to it.
* The threshold's dependence on the level, which is measured at 0.85 V
  only, and any difference between the two amplifiers' LSBs, which come
  from one nominal amplifier of the offset bench.
* Any dependence on the mean photocurrent, the sink's own noise as a
  correlated term (it is in the one-sigma estimate), and the hold nodes'
  kick into vin.
* The non-overlap of each duty code is the phase generator's figure at typ,
  not a measured one.
