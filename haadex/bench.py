# ----------------------------------------------------------------------------
# bench.py: sensitivity, latency and typical-run command benches
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

from . import biterrors, latency, spice
from . import pattern as pat
from .waveform import HaadexError, read

ERRORS_DECK = spice.ROOT / "benches" / "errors.sp"
TITLE       = "Haadex receiver on the error pattern"

SENS_MEAN      = "80u"
SENS_SWING_UA  = 6.0
SENS_STEPS     = 4          # bisection runs after the first, 0.375 uA resolution
SENS_CEILING   = 12.0       # uA tried when 6 uA fails
LATENCY_SWING  = "8u"
LATENCY_MEANS  = ("10u", "150u")


def corner_vdd():
    return float(os.environ["SIGNOFF_VDD"])


def run_folder():
    return Path(os.environ["SIGNOFF_DIR"])


def error_run(folder, swing_ua, mean=SENS_MEAN, extra=None):
    """One 0.53 us run of the error pattern; returns bit errors and deck figures."""
    params = {"iswing": f"{swing_ua:.4f}u", "imean": mean}
    params.update(extra or {})
    figures = spice.run(folder, TITLE, spice.deck_body(ERRORS_DECK), params)
    record = read(folder / "errors.txt")
    return biterrors.count(record, corner_vdd()).count, figures


# ----------------------------------------------------------------------------
# Sensitivity
# ----------------------------------------------------------------------------

def sensitivity():
    folder = run_folder()
    errors, figures = error_run(folder / "swing_6u", SENS_SWING_UA)
    print(f"errors_6u = {errors}")
    print(f"power_uw = {figures['power_uw']:.6g}")

    # smallest error-free swing, by bisection
    if errors == 0:
        passing, failing = SENS_SWING_UA, 0.0
    else:
        ceiling, _ = error_run(folder / "swing_ceiling", SENS_CEILING)
        if ceiling:
            raise HaadexError(f"errors at {SENS_CEILING} uA as well: no sensitivity found")
        passing, failing = SENS_CEILING, SENS_SWING_UA
    for step in range(SENS_STEPS):
        trial = (passing + failing) / 2
        errors, _ = error_run(folder / f"swing_step{step}", trial)
        if errors == 0:
            passing = trial
        else:
            failing = trial
    print(f"sensitivity_ua = {passing:.4g}")


# ----------------------------------------------------------------------------
# Latency
# ----------------------------------------------------------------------------

def latency_body():
    body = spice.deck_body(ERRORS_DECK)
    body = body.replace("benches/parts/pattern.inc", "benches/parts/pattern_latency.inc")
    return body.replace(" vin pat photodiode", " vin patl photodiode")


def clock_latency():
    folder = run_folder()
    body = latency_body()
    if "pattern_latency.inc" not in body or "patl photodiode" not in body:
        raise HaadexError(f"{ERRORS_DECK}: pattern include or photodiode line not found")
    means = []
    for mean in LATENCY_MEANS:
        sub = folder / f"mean_{mean}"
        spice.run(sub, TITLE, body, {"iswing": LATENCY_SWING, "imean": mean})
        value = latency.mean_latency_ps(read(sub / "errors.txt"), corner_vdd(), pat.LATENCY)
        print(f"latency_{mean}_ps = {value:.6g}")
        means.append(value)
    print(f"spread_ps = {latency.spread_ps(means):.6g}")


# ----------------------------------------------------------------------------
# Typical run with a plot
# ----------------------------------------------------------------------------

def typical_run():
    """The receiver at typ on the 6 uA pattern, and a plot of vin and the decisions."""
    command = ["signoff", "sim", "signoff/rx.toml", "errors", "--corner", "typ",
               "--at", "iswing=6u", "--at", "imean=80u"]
    subprocess.run(command, cwd=spice.ROOT, check=True)
    records = sorted((spice.ROOT / "build" / "signoff").glob("rx.sim.errors/**/errors.txt"))
    if not records:
        raise HaadexError("the typical run wrote no errors.txt")
    from . import plot
    target = spice.ROOT / "doc" / "plots" / "typ_6u.png"
    plot.decisions(read(records[-1]), target, corner_vdd_default=1.2)
    print(f"plot written to {target.relative_to(spice.ROOT)}")


COMMANDS = {"sens": sensitivity, "latency": clock_latency, "typ-run": typical_run}


def main(argv):
    if len(argv) != 1 or argv[0] not in COMMANDS:
        print(f"usage: python3 -m haadex.bench {'|'.join(COMMANDS)}", file=sys.stderr)
        return 1
    try:
        COMMANDS[argv[0]]()
    except (HaadexError, spice.SpiceError, KeyError, OSError, subprocess.CalledProcessError) as error:
        print(f"haadex.bench {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
