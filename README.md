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
| `rx_core`   | sampler and both sense amplifiers                                | instances only     |
| `sampler`   | two transmission gates onto 10 fF hold capacitors                | 4 MOS, 2 MIM       |
| `sense_amp` | StrongArm with a bias-set tail, `trim_bank` on both inner nodes  | 13 MOS + 2 banks   |
| `trim_bank` | six binary-weighted MIM trim capacitors with NMOS switches       | 6 MOS, 11 MIM      |
| `sr_latch`  | input inverters and a NOR latch, RZ pulses to NRZ                | 12 MOS             |
| `phase_gen` | non-overlapping phi1, phi2 and the comparator clocks lat1, lat2  | 36 MOS, 4 MIM      |
| `dc_loop`   | followers, OTA, slew clamps, SC resistor with Cz, V-to-I, sink   | 47 MOS, 4 MIM, 2 R |
| `bias`      | reference diode for the sense-amplifier tails and the loop       | 1 MOS, 2 MIM, 2 R  |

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

RESULTS_TABLE

## 3 Use

The receiver runs at the typical corner on the 6 uA pattern, and a plot of
`vin` and the decisions is written to `doc/plots/typ_6u.png`, with

    make typ-run

The tests and the whole sign-off run with

    make test

which runs the pytest cases of the measurement package and then
`signoff run signoff/rx.toml`. Only a last line of SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending` with its reason, which `make test` prints first.

## 4 Tools

The project needs ngspice 45 with the OSDI models of the ihp-sg13g2 PDK
under `$PDK_ROOT`, Python 3.11 with NumPy and pytest (matplotlib for the
plot), GNU make, and the sign-off command `signoff`. `.ci/run` installs what
is missing from Debian's packages and PyPI.

## 5 Benches

Benches are plain ngspice decks under `benches/`, or command benches in the
`haadex` package where a search or several runs make one figure. The
photodiode is a bench model (`benches/parts/photodiode.sp`), a current
source with 420 fF and a junction to `vpd`. Clocks, `vset`, the bias current
and the static codes reach the receiver through real source impedances. The
bit pattern is generated by `python3 -m haadex.pattern`. Every error run
starts from the operating point with the loop filter taken from a 48 ns
clocked run at the mean light, sends an uncounted preamble of 52 bits, then
counts 200 bits of alternating eight-bit runs. One uncounted bit at the mean
after the first 100 counted bits moves the run boundaries to the other sense
amplifier.

CPU_TABLE
