# ----------------------------------------------------------------------------
# model.py: block figures and sensitivity of the real-number model
# ----------------------------------------------------------------------------

import json
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bench, biterrors, common_level, latency, noise, spice
from . import pattern as pat
from .waveform import HaadexError, read

LOOP_DECK       = spice.ROOT / "benches" / "model_loop.sp"
CORE_DECK       = spice.ROOT / "benches" / "model_core.sp"
THRESHOLD_DECK  = spice.ROOT / "benches" / "model_threshold.sp"
LOOP_TITLE      = "Haadex model loop: sink response to vin on eight-bit runs and a held step"
CORE_TITLE      = "Haadex model core: held steps, decisions and latency on eight-bit runs"
THRESHOLD_TITLE = "Haadex model threshold: the sense amplifiers in the core at vset, mid-scale trim"
SOURCES         = [spice.ROOT / "model" / "rx_model.sv", spice.ROOT / "model" / "rx_model_bench.sv"]
PARAMETERS      = "rx_model_params.svh"
FIGURES         = "model_figures.json"

VSET            = 0.85
BLOCK_SWING     = 8e-6                      # the eight-bit runs of the core deck
CLOCK_MID       = pat.CLOCK_EDGE + 25e-12   # middle of the bench clock's 50 ps edge

# loop deck timing, as in benches/model_loop.sp
RELEASE         = 200e-9
STEP_SPAN       = (RELEASE + 60e-9, RELEASE + 180e-9)    # the small-signal step of vin
SETTLE          = 20e-9                                  # still parts before the step and at its end
RECOVER         = 80e-9                                  # the still part after the return starts this late
RISE            = (RELEASE + 304e-9, RELEASE + 320e-9)   # a rising eight-bit run
WINDOW          = 2e-9                                   # one bit, the sink's ripple period
LAGS            = tuple(value * 1e-9 for value in range(0, 61))
FIT_LIMIT       = 0.3                                    # residual rms over the sink's own spread

# threshold deck: hold edges of the old and the new node, and the bisection
EDGES           = {1: ("phi2_b", "phi1_b", "lat1", "o1p", "o1n", 7.5e-9),
                   2: ("phi1_b", "phi2_b", "lat2", "o2p", "o2n", 9.5e-9)}
NODES           = {1: ("xc.v2", "xc.v1"), 2: ("xc.v1", "xc.v2")}
THRESHOLD_SPAN  = 3e-6      # net photocurrent either side of zero
THRESHOLD_STEPS = 7

SENS_MEAN       = 80e-6
SENS_START      = 6e-6
SENS_CEILING    = 20e-6
SENS_RESOLUTION = 0.05
FIGURE_SWING    = 8e-6
MODEL_STEP      = 10e-12

BER_BITS        = 100000
BER_MEANS       = (10e-6, 80e-6, 150e-6)
BER_SWINGS      = tuple(value * 1e-6 for value in (1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 5.0))
BER_STEP        = 50e-12    # vin is read on its slope at the hold edges, so the step may be coarse
BER_PARALLEL    = 2

CORE_PATTERN = pat.Pattern(
    symbols=tuple([0] * pat.IDLE_BITS + ([+1] * pat.RUN + [-1] * pat.RUN) * 2 + [0] * pat.IDLE_BITS),
    counted=tuple([False] * pat.IDLE_BITS + [True] * 4 * pat.RUN + [False] * pat.IDLE_BITS),
    source="vpat", node="pat")


class FitError(HaadexError):
    pass


# ----------------------------------------------------------------------------
# Loop: sink response to vin
# ----------------------------------------------------------------------------

@dataclass
class Loop:
    proportional: float     # A/V above the zero
    gain: float             # A/(V s), integral path
    lag_s: float            # first-order lag of the OTA's output
    droop_a: float          # sink's change over a rising eight-bit run
    residual: float         # residual rms over the sink's spread

    @property
    def zero_hz(self):
        return self.gain / (2 * math.pi * self.proportional)


def lagged(time, values, lag):
    """First-order lag of a sampled signal, each interval driven by its mean value."""
    if lag == 0:
        return values.copy()
    result = np.empty_like(values)
    result[0] = values[0]
    weights = 1 - np.exp(-np.diff(time) / lag)
    middles = (values[1:] + values[:-1]) / 2
    for index, (weight, middle) in enumerate(zip(weights, middles), start=1):
        result[index] = result[index - 1] + weight * (middle - result[index - 1])
    return result


def integral(time, values, origin):
    total = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    return total - np.interp(origin, time, total)


def window_mean(time, values, start, stop):
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    points = np.interp(times, time, values)
    return float(np.sum(np.diff(times) * (points[1:] + points[:-1]) / 2) / (stop - start))


def segment_mean(time, sink, start, stop):
    """Mean of the sink over the whole bits in start..stop."""
    first = pat.CLOCK_EDGE + WINDOW * math.ceil((start - pat.CLOCK_EDGE) / WINDOW)
    windows = np.arange(first, stop - WINDOW / 2, WINDOW)
    if windows.size < 4:
        raise FitError(f"{start * 1e9:.0f} to {stop * 1e9:.0f} ns holds {windows.size} bit windows")
    return float(np.mean([window_mean(time, sink, low, low + WINDOW) for low in windows]))


def loop_fit(record, step=STEP_SPAN, rise=RISE):
    """Type-2 response of the sink to a small step of vin - vset and its return.

    The sink is still before the step and again after the return. What the
    return leaves behind is the integral path, and what it takes away, less
    the integral's growth after the end window's middle, is the proportional
    path. The lag is then the one of LAGS that fits the bit
    means of the response best.
    """
    record.need("vin", "vset", "i(vsnk)")
    on, off = step
    record.require(on - SETTLE, max(off + RECOVER + SETTLE, rise[1]))
    time, sink = record.time, record["i(vsnk)"]
    error = record["vin"] - record["vset"]

    before = segment_mean(time, sink, on - SETTLE, on)
    during = segment_mean(time, sink, off - SETTLE, off)
    after = segment_mean(time, sink, off + RECOVER, off + RECOVER + SETTLE)
    held = record.mean("vin", off - SETTLE, off) - record.mean("vset", off - SETTLE, off)
    area = record.mean("vin", on, off + RECOVER) - record.mean("vset", on, off + RECOVER)
    area *= off + RECOVER - on
    if abs(held) < 1e-3:
        raise FitError(f"{record.source}: vin does not step from {on * 1e9:.0f} ns")
    gain = (after - before) / area

    # the integral still grows by half the window's share after the window's middle
    proportional = (during - after) / held + gain * SETTLE / 2
    if not (proportional > 0 and gain > 0):
        raise FitError(f"{record.source}: the sink does not follow vin "
                       f"({proportional:.3g} A/V, {gain:.3g} A/(V s))")

    first = pat.CLOCK_EDGE + WINDOW * math.ceil((on - SETTLE - pat.CLOCK_EDGE) / WINDOW)
    windows = np.arange(first, off + RECOVER + SETTLE - WINDOW / 2, WINDOW)

    # The bits that hold vin's edges carry the sink's drain current as well, which is C_vin's.
    windows = np.array([low for low in windows if not (low <= on < low + WINDOW or low <= off < low + WINDOW)])
    target = np.array([window_mean(time, sink, low, low + WINDOW) for low in windows])
    best = None
    for lag in LAGS:
        slow = lagged(time, error, lag)
        response = before + proportional * slow + gain * integral(time, slow, on)
        predicted = np.array([window_mean(time, response, low, low + WINDOW) for low in windows])
        residual = float(np.std(target - predicted))
        if best is None or residual < best[0]:
            best = (residual, lag)
    residual, lag = best
    spread = float(np.std(target))
    if spread == 0 or residual > FIT_LIMIT * spread:
        raise FitError(f"{record.source}: the type-2 response leaves {residual * 1e9:.0f} nA of "
                       f"{spread * 1e9:.0f} nA unexplained")

    droop = (window_mean(time, sink, rise[1] - WINDOW, rise[1])
             - window_mean(time, sink, rise[0], rise[0] + WINDOW))
    return Loop(proportional=float(proportional), gain=float(gain), lag_s=lag,
                droop_a=float(droop), residual=residual / spread)


# ----------------------------------------------------------------------------
# Core: hold, C_vin, decisions and latency
# ----------------------------------------------------------------------------

@dataclass
class Core:
    c_vin: float            # F, from vin's steps between hold edges
    hold_gain: float        # held value over vin at the hold edge
    pedestal_v: float       # held less sampled, at vset
    hold_delay_s: float     # clock edge to hold edge
    decide_delay_s: float   # hold edge to lat
    output_delay_s: float   # hold edge to d
    errors: int


def hold_edges(record, pattern):
    """Hold edge, lat edge and sample time of every counted bit, from the phase columns."""
    names = [name for pair in common_level.EDGE_NODES.values() for name in pair]
    record.need(*names)
    rail = max(float(np.max(record[name])) for name in names)
    edges = {}
    for index in pattern.counted_indices:
        phase, lat = common_level.EDGE_NODES[pat.output(index)]
        held = common_level.rising_edge(record, phase, pat.end_time(index) - common_level.EDGE_SEARCH / 2,
                                        rail / 2)
        fired = common_level.rising_edge(record, lat, held, rail / 2)
        edges[index] = (held, fired, common_level.sample_time(record, index, rail))
    return edges, rail


def core_figures(record, pattern=CORE_PATTERN, swing=BLOCK_SWING):
    """Block figures of the sampler and sense amplifiers from the core record."""
    record.need("vin", "vset", "d1", "d2", *common_level.HOLD_NODES)
    edges, rail = hold_edges(record, pattern)
    indices = pattern.counted_indices
    first, second = common_level.HOLD_NODES
    vset = record.mean("vset", record.start, record.end)

    # held value against vin at the hold edge
    sampled, held = [], []
    for index in indices:
        edge, _, sample = edges[index]
        node = first if pat.output(index) == "d1" else second
        sampled.append(float(record.at("vin", edge)) - vset)
        held.append(float(record.at(node, sample)) - vset)
    gain, pedestal = np.polyfit(sampled, held, 1)
    if not 0.5 < gain < 1.5:
        raise FitError(f"{record.source}: held steps are {gain:.3f} of vin's, the hold did not work")

    # vin's step from the charge of each bit
    charges, steps = [], []
    for before, index in zip(indices, indices[1:]):
        charges.append(pattern.charge_time(index) * swing)
        steps.append(float(record.at("vin", edges[index][0]) - record.at("vin", edges[before][0])))
    slope, _ = np.polyfit(charges, steps, 1)
    if slope <= 0:
        raise FitError(f"{record.source}: vin does not step with the photocurrent")

    hold_delay = np.mean([edges[index][0] - pat.end_time(index) for index in indices])
    decide = np.mean([edges[index][1] - edges[index][0] for index in indices])
    output = np.mean(latency.latencies(record, rail, pattern)) - hold_delay
    return Core(c_vin=1 / slope, hold_gain=float(gain), pedestal_v=float(pedestal),
                hold_delay_s=float(hold_delay + pat.T0 - CLOCK_MID), decide_delay_s=float(decide),
                output_delay_s=float(output), errors=biterrors.count(record, rail, pattern).count)


# ----------------------------------------------------------------------------
# Comparator threshold and kick
# ----------------------------------------------------------------------------

@dataclass
class Threshold:
    held_v: float           # held difference at lat's rise, kicks during the decision excluded
    kick_v: float           # what the kicks during the decision add, on the held difference


def threshold_control(amplifier):
    """Control lines that bisect the net photocurrent at which one sense amplifier flips.

    The old node holds first and the new node 2 ns later. The threshold is
    echoed as the vin step between the two hold edges and as the held
    difference at lat's rise.
    """
    old_phase, new_phase, lat, outp, outn, first = EDGES[amplifier]
    old_node, new_node = NODES[amplifier]
    new_edge = first + 2e-9
    read = new_edge + 2.05e-9
    span = f"{THRESHOLD_SPAN * 1e6:g}u"
    return f"""
.control
save vin cut {old_phase} {new_phase} {lat} {outp} {outn} {old_node} {new_node} vdd
set lo = -{span}
set hi = {span}
repeat {THRESHOLD_STEPS}
  let mid = ($lo + $hi)/2
  set midv = "$&mid"
  alterparam inet = $midv
  reset
  tran 5p {(read + 0.05e-9) * 1e9:.2f}n
  let half = v(vdd)[0]/2
  set halfv = "$&half"
  meas tran tl when v({lat})=$halfv rise=1 td={new_edge * 1e9:.1f}n
  meas tran vnew find v({new_node}) at=$&tl
  meas tran vold find v({old_node}) at=$&tl
  meas tran op find v({outp}) at={read * 1e9:.2f}n
  meas tran on find v({outn}) at={read * 1e9:.2f}n
  meas tran tc1 when v({new_phase})=v(cut) rise=1 td={new_edge * 1e9:.1f}n
  meas tran tc2 when v({old_phase})=v(cut) rise=1 td={first * 1e9:.1f}n
  meas tran vc1 find v(vin) at=$&tc1
  meas tran vc2 find v(vin) at=$&tc2
  let held = (vnew - vold)*1000
  let input = (vc1 - vc2)*1000
  set heldv = "$&held"
  set inputv = "$&input"
  if op lt on
    set hi = "$midv"
  else
    set lo = "$midv"
  end
end
let edge = (abs($lo + {span}) lt 1e-12) or (abs($hi - {span}) lt 1e-12)
if edge
  echo "error: the threshold lies outside the bisection window"
end
echo "threshold_mv = $inputv"
echo "threshold_held_mv = $heldv"
.endc
"""


def threshold_figures(values, hold_gain):
    """Threshold and kick from the threshold deck's figures (mV) at mid-scale trim."""
    for name in ("threshold_mv", "threshold_held_mv"):
        if name not in values or not math.isfinite(values[name]):
            raise HaadexError(f"the threshold run printed no {name}")
    on_vin = values["threshold_mv"] * 1e-3
    held = values["threshold_held_mv"] * 1e-3
    return Threshold(held_v=held, kick_v=hold_gain * on_vin - held)


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def parameters(core, loop, thresholds, lsbs, noise_v, step=MODEL_STEP):
    """Model parameters in SI units.

    thresholds maps each sense amplifier to its Threshold, and lsbs the
    levels 0.72, 0.85 and 0.98 V to the LSB in V.
    """
    return {
        "C_VIN":         core.c_vin,
        "HOLD_GAIN":     core.hold_gain,
        "HOLD_PEDESTAL": core.pedestal_v,
        "HOLD_DELAY":    core.hold_delay_s,
        "DECIDE_DELAY":  core.decide_delay_s,
        "OUTPUT_DELAY":  core.output_delay_s,
        "THRESHOLD1":    thresholds[1].held_v,
        "KICK1":         thresholds[1].kick_v,
        "THRESHOLD2":    thresholds[2].held_v,
        "KICK2":         thresholds[2].kick_v,
        "LSB_LOW":       lsbs[0.72],
        "LSB_MID":       lsbs[0.85],
        "LSB_HIGH":      lsbs[0.98],
        "NOISE_RMS":     noise_v,
        "LOOP_GAIN":     loop.gain,
        "LOOP_ZERO":     loop.zero_hz,
        "LOOP_LAG":      loop.lag_s,
        "STEP":          step,
    }


def include_text(values):
    lines = ["// Generated by python3 -m haadex.model from the block benches of this run. Do not edit."]
    for name, value in values.items():
        if not math.isfinite(value):
            raise HaadexError(f"model parameter {name} is {value}")
        lines.append(f"defparam dut.{name:<13} = {value:.6e};")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Icarus runs
# ----------------------------------------------------------------------------

def compile_model(folder, values):
    """Write the parameters and compile the model with its harness; returns the vvp file."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise HaadexError(f"{tool} is not installed (Icarus Verilog runs the model)")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / PARAMETERS).write_text(include_text(values))
    target = folder / "rx_model.vvp"
    command = ["iverilog", "-g2012", "-DMODEL_PARAMETERS", "-I", str(folder), "-o", str(target),
               *map(str, SOURCES)]
    result = subprocess.run(command, text=True, capture_output=True)
    (folder / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise HaadexError(f"iverilog failed: {(result.stdout + result.stderr).strip()[:400]}")
    return target


def pattern_file(folder, pattern):
    path = Path(folder) / f"pattern_{len(pattern.symbols)}.txt"
    path.write_text("".join(f"{time:.6e} {value}\n" for time, value in pat.pwl_points(pattern)))
    return path


def run_model(program, folder, arguments, minutes=20):
    """One vvp run in folder; returns its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = ["vvp", "-n", str(program), *arguments]
    try:
        result = subprocess.run(command, cwd=folder, text=True, capture_output=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise HaadexError(f"{folder}: the model ran out of time") from error
    log = result.stdout + result.stderr
    (folder / "vvp.log").write_text(log)
    failed = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)]
    if result.returncode != 0 or failed:
        raise HaadexError(f"{folder}: model run failed: {' '.join(failed) or result.returncode}")
    return spice.figures(log)


def code_arguments(codes):
    return [f"+t1a={codes['code1a']}", f"+t1b={codes['code1b']}",
            f"+t2a={codes['code2a']}", f"+t2b={codes['code2b']}"]


def pattern_run(program, folder, pattern, mean, swing, codes):
    """The model on a pattern; returns its record."""
    folder = Path(folder)
    arguments = [f"+pattern={pattern_file(folder.parent, pattern)}", "+record=record.txt",
                 f"+imean={mean:.6e}", f"+iswing={swing:.6e}", *code_arguments(codes)]
    run_model(program, folder, arguments)
    return read(folder / "record.txt")


def pattern_errors(program, folder, mean, swing, codes):
    return biterrors.count(pattern_run(program, folder, pat.ERRORS, mean, swing, codes), supply()).count


def supply():
    return float(os.environ["SIGNOFF_VDD"])


# ----------------------------------------------------------------------------
# Sensitivity
# ----------------------------------------------------------------------------

def bisect(errors_at, start=SENS_START, ceiling=SENS_CEILING, resolution=SENS_RESOLUTION):
    """Smallest error-free swing to the resolution, from a function of the swing."""
    if errors_at(ceiling):
        raise HaadexError(f"the model makes errors up to {ceiling * 1e6:g} uA")
    failing, passing = 0.0, ceiling
    trial = start
    while passing - failing > resolution * passing:
        if errors_at(trial):
            failing = trial
        else:
            passing = trial
        trial = (failing + passing) / 2
    return passing, failing


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def netlist_sources(path):
    """Cell name to 'extracted' or 'schematic', from the comment lines of the cells netlist."""
    sources = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\*\s+([a-z_][a-z0-9_]*)(, extracted by \w+)?\s*$", line)
        if match and match.group(1) != "the":
            sources[match.group(1)] = "extracted" if match.group(2) else "schematic"
    return sources


def source_text(sources, cells):
    """'extracted a, b; schematic c' for the cells a bench simulates."""
    groups = {}
    for cell in cells:
        groups.setdefault(sources.get(cell, "missing from the netlist:"), []).append(cell)
    return "; ".join(f"{state} {', '.join(names)}" for state, names in groups.items())


def show(name, value, source):
    print(f"{name} = {value:.6g}")
    print(f"* {name} from {source}")


def loop_run(folder):
    values = spice.run(folder, LOOP_TITLE, spice.deck_body(LOOP_DECK))
    if "ctrl_80u_v" not in values:
        raise HaadexError(f"{folder}: the loop run printed no ctrl_80u_v")
    return values["ctrl_80u_v"], loop_fit(read(Path(folder) / "loop_model.txt"))


def core_run(folder, ctrl):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "core_pattern.inc").write_text(pat.include_text(CORE_PATTERN))
    start = VSET - pat.RUN / 2 * BLOCK_SWING * pat.T_BIT / 573e-15
    params = {"imean": "80u", "iswing": f"{BLOCK_SWING * 1e6:g}u", "ctrl_hold": f"{ctrl:.6f}",
              "start": f"{start:.4f}"}
    spice.run(folder, CORE_TITLE, spice.deck_body(CORE_DECK), params)
    return core_figures(read(folder / "core.txt"))


def threshold_run(folder, amplifier, hold_gain):
    body = spice.deck_body(THRESHOLD_DECK) + threshold_control(amplifier)
    return threshold_figures(spice.run(folder, THRESHOLD_TITLE, body), hold_gain)


def block_runs(folder):
    """The block benches at this corner, two at a time: (shift, loop, core, thresholds)."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        shift_job = pool.submit(bench.offset_shift, folder)
        ctrl, loop = pool.submit(loop_run, folder / "loop").result()
        core = pool.submit(core_run, folder / "core", ctrl).result()
        threshold_jobs = {amplifier: pool.submit(threshold_run, folder / f"threshold{amplifier}", amplifier,
                                                 core.hold_gain) for amplifier in (1, 2)}
        shift = shift_job.result()
        thresholds = {amplifier: job.result() for amplifier, job in threshold_jobs.items()}
    return shift, loop, core, thresholds


def main_bench():
    folder = bench.run_folder()
    sources = netlist_sources(os.environ["SIGNOFF_NETLIST"])
    core_cells = source_text(sources, ["sampler", "sense_amp", "phase_gen", "sr_latch", "dc_loop", "bias"])
    loop_cells = source_text(sources, ["dc_loop", "bias", "phase_gen"])
    amp_cells = source_text(sources, ["sense_amp", "sr_latch", "bias"])

    shift, loop, core, thresholds = block_runs(folder)
    lsbs = {level: value * 1e-3 for level, value in shift.lsb_levels.items()}
    sigma = shift.noise_mv / noise.SIGMAS * 1e-3

    print("* block figures at this corner, each with its bench and the netlists it simulated")
    show("c_vin_ff", core.c_vin * 1e15, f"model_core on {core_cells}")
    show("hold_gain", core.hold_gain, f"model_core on {core_cells}")
    show("pedestal_mv", core.pedestal_v * 1e3, f"model_core on {core_cells}")
    show("core_errors", core.errors, f"model_core on {core_cells}, 8 uA runs")
    for amplifier, threshold in thresholds.items():
        show(f"threshold{amplifier}_mv", threshold.held_v * 1e3,
             f"model_threshold on {core_cells}, sense amplifier {amplifier}, mid-scale trim")
        show(f"kick{amplifier}_mv", threshold.kick_v * 1e3,
             f"model_threshold on {core_cells}, sense amplifier {amplifier}")
    for level, value in sorted(lsbs.items()):
        show(f"lsb_{round(level * 100):03d}_mv", value * 1e3, f"offset on {amp_cells}")
    show("noise_rms_mv", sigma * 1e3, "the noise bench's .noise estimate")
    show("loop_gain_na_per_mv_us", loop.gain, f"model_loop on {loop_cells}")
    show("loop_proportional_ua_per_v", loop.proportional * 1e6, f"model_loop on {loop_cells}")
    show("loop_zero_mhz", loop.zero_hz * 1e-6, f"model_loop on {loop_cells}")
    show("loop_lag_ns", loop.lag_s * 1e9, f"model_loop on {loop_cells}")
    show("loop_residual", loop.residual, f"model_loop on {loop_cells}, of the sink's spread")
    show("droop_ua", loop.droop_a * 1e6, f"model_loop on {loop_cells}, rising eight-bit run of 8 uA")
    bench.show(shift.report())

    # the model with the transistors' shifted codes, noise term off
    model_folder = folder / "model"
    values = parameters(core, loop, thresholds, lsbs, sigma)
    program = compile_model(model_folder, values)
    (model_folder / FIGURES).write_text(json.dumps(
        {"parameters": values, "balance": shift.balance, "lsb_mv": shift.lsb_mv, "codes": shift.codes}, indent=2))
    codes = shift.params()
    trials = {}

    def errors_at(swing):
        count = pattern_errors(program, model_folder / f"swing_{swing * 1e6:.4f}u", SENS_MEAN, swing, codes)
        trials[swing] = count
        print(f"* model trial {swing * 1e6:.4g} uA: {count} errors")
        return count

    passing, failing = bisect(errors_at)
    label = (f"the model, parameters above, shifted codes, noise term off, {SENS_MEAN * 1e6:g} uA mean")
    if SENS_START not in trials:
        errors_at(SENS_START)
    show("errors_6u", trials[SENS_START], label)
    show("sensitivity_ua", passing * 1e6, label)
    show("resolution_pct", (passing - failing) / passing * 100, label)

    record = pattern_run(program, model_folder / "figures", pat.ERRORS, SENS_MEAN, FIGURE_SWING, codes)
    level = common_level.measure(record)
    label = f"the model, parameters above, {FIGURE_SWING * 1e6:g} uA swing, {SENS_MEAN * 1e6:g} uA mean"
    show("mean_offset_mv", level.mean_offset_mv, label)
    show("last_step_ratio", common_level.last_step_ratio(record), label)
    timing = pattern_run(program, model_folder / "latency", pat.LATENCY, SENS_MEAN, FIGURE_SWING, codes)
    show("latency_ps", latency.mean_latency_ps(timing, supply(), pat.LATENCY), label)


# ----------------------------------------------------------------------------
# Bit-error rate against swing, outside CI
# ----------------------------------------------------------------------------

def ber_codes(saved):
    """Trim codes moved by the specification's trimmed offset alone, about the saved balance."""
    lsb = saved["lsb_mv"]
    codes = math.ceil(bench.TRIMMED_OFFSET_MV / lsb)
    return bench.Shift(int(saved["balance"]), lsb, 0.0, codes).params(), codes * lsb


def ber_run(program, folder, mean, swing, codes, seed, bits):
    values = run_model(program, folder, [f"+bits={bits}", f"+imean={mean:.6e}", f"+iswing={swing:.6e}",
                                         f"+noise_seed={seed}", *code_arguments(codes)], minutes=30)
    for name in ("bits", "errors"):
        if name not in values:
            raise HaadexError(f"{folder}: the model printed no {name}")
    if int(values["bits"]) != bits:
        raise HaadexError(f"{folder}: the model counted {values['bits']:.0f} of {bits} bits")
    return int(values["errors"])


def ber(source, target, bits=BER_BITS):
    """Bit errors of the model against swing at each mean, random noise term on."""
    source = Path(source)
    saved = json.loads((source / FIGURES).read_text())
    values = dict(saved["parameters"], STEP=BER_STEP)
    folder = Path(target)
    program = compile_model(folder, values)
    codes, offset = ber_codes(saved)
    print(f"* model parameters from {source}, trim codes {codes}, offset {offset:.3f} mV, "
          f"{bits} bits a point, seeds 1 to {len(BER_MEANS) * len(BER_SWINGS)}")
    jobs = []
    for mean_index, mean in enumerate(BER_MEANS):
        for swing_index, swing in enumerate(BER_SWINGS):
            seed = 1 + mean_index * len(BER_SWINGS) + swing_index
            jobs.append((mean, swing, seed, folder / f"mean_{mean * 1e6:g}u_swing_{swing * 1e6:g}u"))
    with ThreadPoolExecutor(max_workers=BER_PARALLEL) as pool:
        counts = list(pool.map(lambda job: ber_run(program, job[3], job[0], job[1], codes, job[2], bits), jobs))
    results = []
    for (mean, swing, seed, _), count in zip(jobs, counts):
        results.append({"mean_ua": mean * 1e6, "swing_ua": swing * 1e6, "seed": seed, "bits": bits,
                        "errors": count, "ber": count / bits})
        print(f"ber_{mean * 1e6:g}u_{swing * 1e6:g}u = {count / bits:.6g}")
    (folder / "ber.json").write_text(json.dumps(results, indent=2))
    return results


def ber_plot(results, path, title):
    from . import plot
    plot.ber(results, path, title)


def main(argv):
    try:
        if not argv:
            main_bench()
        elif argv[0] == "ber" and len(argv) == 3:
            results = ber(argv[1], argv[2])
            target = spice.ROOT / "doc" / "plots" / "model_ber.png"
            ber_plot(results, target, f"Model bit-error rate, {BER_BITS} bits a point, 4 mV offset, noise term on\n"
                                      f"(triangles: no error, drawn at 1/bits), make model-ber")
            print(f"plot written to {target.relative_to(spice.ROOT)}")
        else:
            print("usage: python3 -m haadex.model [ber MODEL_FOLDER OUT_FOLDER]", file=sys.stderr)
            return 1
    except (HaadexError, spice.SpiceError, KeyError, OSError, ValueError) as error:
        print(f"haadex.model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
