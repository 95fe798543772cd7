# ----------------------------------------------------------------------------
# post.py: figures from the errors and loop bench records
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from . import biterrors, common_level, loop
from .waveform import HaadexError, read, spice_number


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise HaadexError(f"{name} is not set")
    return spice_number(value)


def record_path(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise HaadexError("SIGNOFF_DIR is not set")
    return Path(folder) / name


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def errors_figures(record, vdd, iswing):
    level = common_level.measure(record)
    errors = biterrors.count(record, vdd)
    return {
        "errors":          errors.count,
        "mean_offset_mv":  level.mean_offset_mv,
        "vin_min_v":       level.vin_min_v,
        "vin_max_v":       level.vin_max_v,
        "mean_first_v":    level.first_v,
        "mean_last_v":     level.last_v,
        "cin_ff":          common_level.input_capacitance(record, iswing) * 1e15,
        "last_step_ratio": common_level.last_step_ratio(record),
    }


def loop_figures(record, bench):
    event = loop.EVENTS[bench]
    step = loop.sink_step(record, event)
    figures = {"overshoot_pct": loop.overshoot_pct(step)}
    if bench == "stability":
        figures["rise_ns"] = loop.rise_ns(step)
    else:
        figures["settle_mv"] = loop.settle_mv(record, event)
    return figures


def sweep_figures(record):
    """Power-up figures with the time at which the sink reaches 90 % of the light."""
    figures = loop_figures(record, "powerup")
    step = loop.sink_step(record, loop.EVENTS["powerup"])
    light = loop.light_level(record)
    figures["reach_ns"] = loop.reach_ns(step, light)
    figures["light_ua"] = light * 1e6
    figures["ramp_ns"] = loop.ramp_ns(record)
    return figures


def figures(bench):
    if bench == "errors":
        record = read(record_path("errors.txt"))
        return errors_figures(record, setting("SIGNOFF_VDD"), setting("SIGNOFF_ISWING"))
    if bench == "powerup_sweep":
        return sweep_figures(read(record_path("loop.txt")))
    if bench in loop.EVENTS:
        return loop_figures(read(record_path("loop.txt")), bench)
    raise HaadexError(f"unknown bench {bench!r}, expected errors, powerup_sweep, {', '.join(loop.EVENTS)}")


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m haadex.post errors|powerup|powerup_sweep|step|stability", file=sys.stderr)
        return 1
    try:
        values = figures(argv[0])
    except HaadexError as error:
        print(f"haadex.post {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
