# Haadex optical receiver front end

Haadex is the optical receiver front end of a digital isolator on IHP SG13G2,
built from sg13_lv devices only. It receives 500 Mb/s without a
transimpedance amplifier. The photodiode's own 420 fF integrates the
photocurrent on the input node `vin`, a type-2 DC loop sinks the mean
photocurrent and holds the mean of `vin` at `vset` (0.85 V), and a double
sampler compares adjacent samples of `vin`. The sign of each difference is
the bit. The principle and the sense-amplifier trim follow "A 1.6Gb/s CMOS
Optical Receiver with Double Sampling" (Emami-Neyestanak et al., sections A
to D), and the DC photocurrent rejection follows "Skew Reduction for
Synchronous OE-VLSI Receiver Applications" (Venditti et al.).

```
             vpd                           clk_p clk_n  duty0 duty1
              |                                  |  |   |
        photodiode (bench)                +-------------------+
              |                           |     phase_gen     |--- lat1, lat2
 vin ---------+------------------+        +-------------------+
   |                             |           phi1/phi1_b, phi2/phi2_b
   |   +--------------------+    |    +-----------------------------------------+
   +---|      dc_loop       |    +----|                 rx_core                 |
   |   | followers, OTA,    |         |  sampler: TG -> v1 (phi1), TG -> v2     |
   |   | SC resistor + Cz,  |         |  sense_amp 1: v1 vs v2 on lat1 ---------|-> sr_latch -> d1
   |   | V-to-I, mirror,    |<- vset  |  sense_amp 2: v2 vs v1 on lat2 ---------|-> sr_latch -> d2
   +---| NMOS sink          |<- bias  |  each with trim_bank on both nodes      |
       +--------------------+         +-----------------------------------------+
```

## 1 Blocks

Every block is a hand-written SPICE subcircuit in its own file under
`circuit/`, with the reason for each size beside the device. The leaves are
the cells of the sign-off configuration `signoff/rx.toml`, and `rx_core` and
`rx` are parents that the benches include.

| Block       | Function                                                        | Devices            |
|-------------|-----------------------------------------------------------------|--------------------|
| `rx`        | the receiver, top level                                          | instances only     |
| `rx_core`   | sampler and both sense amplifiers, the drawn core                | instances only     |
| `sampler`   | two transmission gates onto interleaved 10 fF hold capacitors    | 4 MOS, 10 MIM      |
| `sense_amp` | StrongArm with a bias-set tail, `trim_bank` on both inner nodes  | 13 MOS + 2 banks   |
| `trim_bank` | six binary-weighted MIM trim capacitors with NMOS switches       | 6 MOS, 12 MIM      |
| `sr_latch`  | input inverters and a NOR latch, RZ pulses to NRZ                | 12 MOS             |
| `phase_gen` | non-overlapping phi1, phi2 and the comparator clocks lat1, lat2  | 36 MOS, 4 MIM      |
| `dc_loop`   | followers, constant-gm OTA, slew boost, SC resistor with Cz, V-to-I, sink | 122 MOS, 11 MIM, 1 R |
| `bias`      | reference diode for the sense-amplifier tails and the loop       | 1 MOS, 2 MIM, 2 R  |

`sampler` and `sense_amp` (with both trim banks) are drawn by one KLayout
script, `layout/core.py`, and every bench of the receiver simulates their
extracted netlists (section 6).

The ports of the top level are listed below.

| Port                 | Direction | Function                                              |
|----------------------|-----------|-------------------------------------------------------|
| `vin`                | in        | photodiode anode, the integrating node                |
| `vset`               | in        | target mean of `vin`, 0.85 V                          |
| `ibias`              | in        | 10 uA bias current                                    |
| `clk_p`, `clk_n`     | in        | 250 MHz complementary full-swing clock                |
| `duty0`, `duty1`     | in        | non-overlap code, 0.39 to 0.58 ns at typ              |
| `t1a0`..`t2b5`       | in        | six-bit trim codes of each sense amplifier's two nodes |
| `d1`, `d2`           | out       | half-rate NRZ decisions, each valid for a clock period |
| `vdd`, `vss`         | supply    | 1.08 to 1.32 V                                        |

## 2 Results

The figures below come from the whole CI run of commit 960870f on the
drawn and extracted core (`.ci/run` in a clean clone with an empty HOME,
8 cores), whose circuits, benches and code are those of this tree. Corners
are typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 125 C), slow_cold (ss,
1.08 V, -40 C) and fast (ff, 1.32 V, -40 C). Every error and sensitivity
run carries the trim shift of section 5. Where a row has two means, the
figures are at 10 and 150 uA. Rows that are not met are listed in
`signoff/pending` with their reasons, and the datasheet
(`doc/datasheet.rst`) has every row.

| Row                  | Limit    | typ      | slow     | slow_cold | fast     | Status  |
|----------------------|----------|----------|----------|-----------|----------|---------|
| errors_6u            | 0 bits   | 94       |          |           |          | pending |
| sensitivity (stretch)| 6 uA     | 9.0 uA   |          |           |          | printed |
| errors_8u            | 0 bits   | 19 / 13  | 19 / 19  | 0 / 0     | 19 / 13  | pending |
| node_mean            | 60 mV    | 7.2 / 8.5 | 2.2 / 0.3 | 5.8 / 7.6 | 8.8 / 8.6 | met     |
| last_step            | 0.8      | 1.03 / 0.95 | 0.96 / 0.87 | 1.03 / 0.96 | 1.07 / 1.00 | met  |
| power                | 1000 uW  | 380 uW   |          |           |          | met     |
| offset, worst of 30  | 4 mV     | 1.99     | 5.12     | 3.40      | 3.01     | pending |
| powerup_overshoot    | 25 %     | 0.91     | 0.38     | 1.04      | 1.43     | met     |
| powerup_settle       | 10 mV    | 0.31     | 0.85     | 0.19      | 0.53     | met     |
| step_overshoot       | 25 %     | 0.74     | 0.22     | 0.50      | 1.04     | met     |
| step_settle          | 10 mV    | 0.40     | 0.76     | 0.08      | 0.25     | met     |
| loop_overshoot       | 25 %     | 16.6 / 4.6 | 6.5 / 0.9 | 23.5 / 2.8 | 19.1 / 7.3 | met |
| model_sensitivity (stretch) |  | 7.09 uA  |          |           |          | printed |
| model_error_pct (goal) | 20 %   | 21.2 %   |          |           |          | pending |
| logic_failures, logic_unknowns | 0 | 0, 0 |         |           |          | met     |
| flow setup, hold slack | 0 ns   |          | 6.16 (a) |           | 0.20 (a) | met     |
| flow_violations      | 0        | 0        |          |           |          | met     |

The project's own rows cover the review findings.

| Row                  | Limit    | typ      | slow     | slow_cold | fast     | Status  |
|----------------------|----------|----------|----------|-----------|----------|---------|
| kick_step_spread     | 0.5 mV   | 0.73     |          | 1.51      | 0.68     | pending |
| kick_threshold_shift | 1 mV     | 0.14     |          | 0.11      | 8.12     | pending |
| sink_pole            | 40 MHz   | 63.9     | 46.1     | 83.1      | 81.9     | met     |
| scres_error          | 10 %     | 0.26     | 9.09     | 6.71      | 7.11     | met     |
| leak_offset          | 5 mV     | 0.31     | 1.10     | 0.12      | 0.22     | met     |
| powerup_vin          | 300 mV   | 67.0     | 155.2    | 272.7     | -51.3    | met     |
| powerup_ramp_overshoot | 25 %   | 5.23     | 4.20     | 7.78      | 6.69     | met     |
| rise_ratio (goal)    | 3        | 2.08     |          |           |          | met     |
| hold_step_error, sampler | 2 mV | 1.00     | 1.06     |           | 1.08     | met     |
| decision_time, sense_amp | 0.4 ns | 1.06   | 1.41     |           | 0.82     | pending |

(a) The flow's own
Liberty corners with a 5 % derate (setup at slow, hold at fast).

The noise estimate (`noise` bench, `doc/noise_estimate.rst`) is 1.66 mV rms
at typ, so the shift is 16.0 mV (40 LSB of 0.40 mV on the extracted sense
amplifier, whose balance code is -3). The error budget
(`doc/error_budget.rst`) leaves no margin at 6 uA at any corner.

## 3 Use

The receiver runs at the typical corner on the 6 uA pattern, and a plot of
`vin` and the decisions is written to `doc/plots/typ_6u.png`, with

    make typ-run

which installs NumPy and matplotlib first where they are missing. The tests
and the whole sign-off run with

    make test

which runs the pytest cases of the measurement package, draws the core
(`make layout`) and then `signoff run` on every configuration in `signoff/`
(`rx.toml`, `sampler.toml`, `sense_amp.toml`). Only a last line of SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is listed
in `signoff/pending` with its reason, which `make test` prints first.

Runs too long for CI are make targets on `runs/outside_ci.toml`, recorded in
`doc/runs.rst` and `doc/crossings.rst`.

| Target                      | Run                                                        |
|-----------------------------|------------------------------------------------------------|
| `sensitivity-offset-free`   | the bisection at typ with both trim codes at balance       |
| `offset-seeds`              | offset bench with 60 seeds at slow and slow_cold           |
| `crossings`                 | noise, offset and error benches at ff 1.08 V 125 C and with passives swapped against transistors |
| `budget`                    | the error budget at the four corners from the model's block benches (doc/error_budget.rst) |
| `model-ber`                 | the model bench at typ, then 1e5 bits a point against swing at 10, 80 and 150 uA with the 4 mV offset and the noise term on (doc/model.rst) |
| `worst-seed`                | the whole receiver at 8 uA and 80 uA at the four corners on samples 1 and 2, each with its trim codes found in its own run (doc/runs.rst) |
| `logic`, `flow`             | the configuration logic's bench and reset test, and the stock OpenROAD flow on `rx_config` (doc/config_logic.rst) |

## 4 Tools

The project needs ngspice 45 with the OSDI models of the ihp-sg13g2 PDK
under `$PDK_ROOT`, KLayout with the PDK's PCells for the drawn cells, Magic
and Netgen for extraction and LVS, Python 3.11 with NumPy and pytest
(matplotlib for the plots), GNU make, Icarus Verilog for the model and
the configuration logic, Yosys and OpenROAD with the stock flow under
`$FLOW_HOME` for `rx_config`, and the sign-off command `signoff`.
`.ci/run` installs what is missing from Debian's packages and PyPI
(iverilog and yosys included), and stops with a message when KLayout,
Magic, Netgen, OpenROAD, the flow or signoff is missing.

## 5 Benches

Benches are plain ngspice decks under `benches/`, or command benches in the
`haadex` package where a search or several runs make one figure. The
photodiode is a bench model (`benches/parts/photodiode.sp`), a current
source with 420 fF and a junction to `vpd`. Clocks, `vset`, the bias current
and the static codes reach the receiver through real source impedances
(`benches/parts/receiver.sp`). The bit pattern is generated by
`python3 -m haadex.pattern`.

Every error, sensitivity and latency run (`python3 -m haadex.bench`) does
the following.

1. The balance code of a nominal sense amplifier is found at 1.2 V and
   27 C at the corner's process, on the netlist being simulated, and the
   LSB at 0.72, 0.85 and 0.98 V at the corner's own supply and
   temperature.
2. The `noise` deck gives the .noise estimate (`doc/noise_estimate.rst`),
   and the trim codes of sense amplifiers 1 and 2 are moved up and down from
   balance by 4 mV plus seven sigma of it, converted with the smallest LSB.
3. `benches/errors.sp` holds vin at vset for a 160 ns lead while a bench
   servo charges Cz with the held current, so every clocked node of the
   receiver reaches its own state with the sink at the mean light. At
   release the switch opens and the servo stops.
4. The deck then sends an uncounted preamble of 52 bits and counts 200 bits
   of alternating eight-bit runs. One uncounted bit at the mean after the
   first 100 counted bits moves the run boundaries to the other sense
   amplifier, and the errors of each half are printed apart.

The common-level meter refuses a record whose vin leaves 0.69 to 1.01 V or
whose period means (16 counted bits each) span more than 10 mV. The loop
decks (`powerup`, `step`, `stability`) start from their own clocked probes
and hold the comparators, and `haadex.loop` refuses a record whose sink
still moves.

Three command benches stand beside the receiver's decks. `python3 -m
haadex.model` runs the loop, core and threshold decks (`benches/model_*.sp`)
and the offset and noise runs at typ, writes the real-number model's
parameters into its run folder, runs `model/rx_model.sv` in Icarus with the
transistors' shifted trim codes and bisects its sensitivity
(doc/model.rst). `python3 -m haadex.logic` runs the self-checking Icarus
bench of `rx_config` around the model and the reset test, and `python3 -m
haadex.flow` runs the stock OpenROAD flow on `rx_config` with slow and fast
Liberty corners and a 5 % derate (doc/config_logic.rst). The error budget
(`python3 -m haadex.budget`, doc/error_budget.rst) runs outside CI.

### 5.1 CPU time

`.ci/run` prints the shell's CPU seconds at its end. The whole CI run of
commit 145121b took 11,719 s of user and 77 s of system CPU time
(11,796 s) and 1602 s of wall time on 8 cores, with nothing else started
on the machine, within the budget of 12,000 s; the run of commit 960870f,
on the same circuits, benches and code, took 10,284 s and 1418 s; every
bench below ran 9 to 26 % longer in the later run, so the margin to the
budget is 2 to 17 %. The run of commit 48a7f12, with four fewer power-up
records, had printed 17,505 s; the difference was not run down. The
longest single run was 303 s (powerup), within the 12 minutes. The table
below gives each bench's run seconds in the run of 145121b, from its run
folders (`python3 -m haadex.cputime build/signoff/rx/spec`), with eight
runs side by side, so a run's seconds are a little over its CPU time.

| Bench | Runs | Seconds | Longest run |
|-------|------|---------|-------------|
| errors | 48 | 2850 | 261 |
| powerup | 8 | 2090 | 303 |
| sens | 10 | 1740 | 275 |
| stability | 8 | 1283 | 168 |
| offset | 120 | 1053 | 16 |
| step | 4 | 1033 | 284 |
| latency | 8 | 983 | 135 |
| kick | 3 | 635 | 214 |
| model | 7 | 236 | 95 |
| leak | 4 | 218 | 58 |
| scres | 4 | 207 | 57 |
| noise | 4 | 51 | 14 |
| sink_ac | 4 | 24 | 7 |
| all ngspice runs | 232 | 12404 | |

The three planted faults of `rx.toml` took 97 s (the faults check),
and the sampler and sense-amplifier configurations under a minute each. The sense amplifier's tail is drawn
as 12 fingers of 8 um, so each extracted amplifier has 52 MOS devices
rather than 104, which took the whole run of that time from 25,016 to
17,505 CPU s.

## 6 Layout

`make layout` runs `layout/core.py` in KLayout, writes
`build/layout/sampler.gds` and `build/layout/sense_amp.gds` and the pictures
`doc/plots/sampler_layout.png` and `doc/plots/sense_amp_layout.png`. The
floorplan, the matching and the extracted figures are in `doc/layout.rst`.
Each cell has a configuration of kind analog with the PDK's DRC, LVS and one
row on the cell alone, and the planted fault `latch_gates_uncrossed` (a
patch of the layout script) is caught by LVS.
