# ----------------------------------------------------------------------------
# bench.py: sensitivity, latency and typical-run command benches
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import biterrors, latency, spice
from . import pattern as pat
from .waveform import HaadexError, read

ERRORS_DECK = spice.ROOT / "benches" / "errors.sp"
TITLE       = "Haadex receiver on the bit pattern"

SENS_MEAN      = "80u"
SENS_SWING_UA  = 6.0
SENS_ROUNDS    = 2          # rounds of three parallel runs, 0.375 uA resolution
SENS_CEILING   = 12.0       # uA searched up to when 6 uA fails
PARALLEL_RUNS  = 3

# Trim codes moved from balance by 10 mV of input offset: 4 mV of trimmed
# offset and 6 mV for noise, at the typical LSB of about 0.53 mV. The noise
# share is the plan's error-budget figure, not yet a .noise estimate.
OFFSET_CODES   = 19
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


def parallel(jobs):
    """Run (folder, swing, extra) jobs side by side, one ngspice thread each."""
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = [pool.submit(error_run, folder, swing, extra=extra) for folder, swing, extra in jobs]
        return [future.result() for future in futures]


def trim_codes(shift):
    """Signed trim shift k as the a and b codes about mid-scale."""
    half = shift // 2
    return 32 - half, 32 + shift - half


def offset_params(shift):
    code1a, code1b = trim_codes(shift)
    code2a, code2b = trim_codes(-shift)
    return {"code1a": code1a, "code1b": code1b, "code2a": code2a, "code2b": code2b}


# ----------------------------------------------------------------------------
# Sensitivity
# ----------------------------------------------------------------------------

def sensitivity():
    folder = run_folder()
    (errors, figures), (shifted, _) = parallel([
        (folder / "swing_6u", SENS_SWING_UA, None),
        (folder / "swing_6u_offset", SENS_SWING_UA, offset_params(OFFSET_CODES)),
    ])
    print(f"errors_6u = {errors}")
    print(f"errors_6u_offset = {shifted}")
    print(f"power_uw = {figures['power_uw']:.6g}")

    # smallest error-free swing, three trial swings a round
    if errors == 0:
        passing, failing = SENS_SWING_UA, 0.0
    else:
        passing, failing = SENS_CEILING, SENS_SWING_UA
    for round_number in range(SENS_ROUNDS):
        width = (passing - failing) / (PARALLEL_RUNS + 1)
        swings = [failing + width * (k + 1) for k in range(PARALLEL_RUNS)]
        results = parallel([(folder / f"round{round_number}_{k}", swing, None)
                            for k, swing in enumerate(swings)])
        for swing, (count, _) in zip(swings, results):
            if count == 0:
                passing = min(passing, swing)
        failing = max([failing] + [swing for swing, (count, _) in zip(swings, results)
                                   if count and swing < passing])
    if errors and passing == SENS_CEILING:
        raise HaadexError(f"no error-free swing found up to {SENS_CEILING} uA")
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

    # A refused record is still plotted; signoff sim has printed why.
    subprocess.run(command, cwd=spice.ROOT, check=False)
    record = (spice.ROOT / "build" / "signoff" / "rx.sim.errors" / "spec" / "errors"
              / "typ_imean_80u_iswing_6u" / "errors.txt")
    if not record.exists():
        raise HaadexError(f"the typical run wrote no {record}")
    from . import plot
    target = spice.ROOT / "doc" / "plots" / "typ_6u.png"
    plot.decisions(read(record), target, supply=1.2,
                   title="typ, 6 uA swing, 80 uA mean: signoff sim signoff/rx.toml errors --corner typ")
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
