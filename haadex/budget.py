# ----------------------------------------------------------------------------
# budget.py: per-bit step split among its error terms
# ----------------------------------------------------------------------------
"""Error budget command bench, from the block benches of the model.

Every term is in mV on the held difference. The noise term is seven sigma
of the .noise estimate, not a transient figure.
"""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from . import bench, model, noise, spice
from . import pattern as pat
from .waveform import HaadexError

TRIMMED_OFFSET_MV = bench.TRIMMED_OFFSET_MV
SWINGS_UA         = (6.0, 8.0)
DROOP_SWING_UA    = model.BLOCK_SWING * 1e6      # swing of the loop deck's runs

# figures that a budget needs, in the units that the model bench prints
INPUTS = ("c_vin_ff", "hold_gain", "threshold1_mv", "threshold2_mv", "kick1_mv", "kick2_mv",
          "droop_ua", "balance_code", "lsb_085_mv", "noise_shift_mv")


@dataclass
class Budget:
    swing_ua: float
    step_mv: float          # swing over one bit on C_vin, times the hold gain
    offset_mv: float        # the specification's trimmed offset
    threshold_mv: float     # in-circuit threshold that the balance code leaves
    kick_mv: float          # kick during the decision
    injection_mv: float     # hold gain's shortfall on the step
    droop_mv: float         # loop's sink change over an eight-bit run
    noise_mv: float         # seven sigma of the .noise estimate

    @property
    def margin_mv(self):
        return self.step_mv - (self.offset_mv + self.threshold_mv + self.kick_mv + self.injection_mv
                               + self.droop_mv + self.noise_mv)

    def figures(self):
        tag = f"{self.swing_ua:g}u"
        names = ("step_mv", "offset_mv", "threshold_mv", "kick_mv", "injection_mv", "droop_mv",
                 "noise_mv", "margin_mv")
        return {f"{name[:-3]}_{tag}_mv": getattr(self, name) for name in names}


def checked(values):
    """The inputs of a budget, refused when one is missing or not a finite number."""
    missing = [name for name in INPUTS if name not in values]
    if missing:
        raise HaadexError("budget input missing: " + ", ".join(missing))
    bad = [name for name in INPUTS if not isinstance(values[name], (int, float))
           or isinstance(values[name], bool) or not math.isfinite(values[name])]
    if bad:
        raise HaadexError("budget input not a finite number: " + ", ".join(bad))
    if values["c_vin_ff"] <= 0 or values["lsb_085_mv"] <= 0:
        raise HaadexError("budget input out of range: C_vin and the LSB must be positive")
    if not 0.5 < values["hold_gain"] < 1.5:
        raise HaadexError(f"budget input out of range: hold gain {values['hold_gain']}")
    return values


def split(values, swing_ua):
    """Budget of the step at swing_ua from the block figures."""
    values = checked(values)
    c_vin = values["c_vin_ff"] * 1e-15
    gain = values["hold_gain"]
    step = swing_ua * 1e-6 * pat.T_BIT / c_vin * 1e3

    # the balance code cancels the lone amplifier's threshold, b codes at mid-scale
    static = values["balance_code"] * values["lsb_085_mv"]
    residue = max(abs(values[f"threshold{amplifier}_mv"] - static) for amplifier in (1, 2))

    droop = abs(values["droop_ua"]) * swing_ua / DROOP_SWING_UA * 1e-6 * pat.T_BIT / c_vin * 1e3
    return Budget(swing_ua=swing_ua, step_mv=gain * step, offset_mv=TRIMMED_OFFSET_MV,
                  threshold_mv=residue, kick_mv=max(abs(values["kick1_mv"]), abs(values["kick2_mv"])),
                  injection_mv=abs(1 - gain) * step, droop_mv=droop, noise_mv=values["noise_shift_mv"])


def parse(text):
    """`name = number` lines of a bench's output, as {name: value}; garbled lines are refused."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if "=" not in line or line.lstrip().startswith("*"):
            continue
        match = spice.FIGURE.match(line)
        if not match:
            raise HaadexError(f"line {number} is not a figure: {line.strip()!r}")
        values[match.group(1)] = float(match.group(2))
    return values


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def block_figures(folder):
    """The model's block benches at this corner, as budget inputs."""
    shift, loop, core, thresholds = model.block_runs(folder)
    values = {"c_vin_ff": core.c_vin * 1e15, "hold_gain": core.hold_gain, "droop_ua": loop.droop_a * 1e6,
              "balance_code": shift.balance, "lsb_085_mv": shift.lsb_levels[0.85],
              "noise_shift_mv": shift.noise_mv}
    for amplifier, threshold in thresholds.items():
        values[f"threshold{amplifier}_mv"] = threshold.held_v * 1e3
        values[f"kick{amplifier}_mv"] = threshold.kick_v * 1e3
    return values


def report(values):
    values = checked(values)
    for name in INPUTS:
        print(f"{name} = {values[name]:.6g}")
    print(f"* the noise term is {noise.SIGMAS} sigma of the .noise estimate")
    for swing in SWINGS_UA:
        budget = split(values, swing)
        bench.show(budget.figures())


def main(argv):
    try:
        if argv:
            values = parse(Path(argv[0]).read_text())
        else:
            values = block_figures(Path(os.environ["SIGNOFF_DIR"]))
        report(values)
    except (HaadexError, spice.SpiceError, KeyError, OSError) as error:
        print(f"haadex.budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
