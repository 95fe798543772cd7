# ----------------------------------------------------------------------------
# bench.py: error, sensitivity and latency command benches
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import biterrors, latency, noise, post, spice, trim
from . import offset as comparator
from . import pattern as pat
from .waveform import HaadexError, read, spice_number

ERRORS_DECK = spice.ROOT / "benches" / "errors.sp"
TITLE       = "Haadex receiver on the bit pattern"

TRIMMED_OFFSET_MV = 4.0     # the specification's trimmed offset
PARALLEL_RUNS     = 3

SENS_MEAN       = "80u"
SENS_SWING_UA   = 6.0
SENS_CEILING_UA = 12.0
SENS_RESOLUTION = 0.05      # of the sensitivity
SENS_ROUNDS     = 5
SENS_MARGIN_MV  = 4.0       # kickback and charge-injection budgets, for the first guess
STEP_MV_PER_UA  = pat.T_BIT / noise.C_VIN * 1e-6 * 1e3

LATENCY_SWING = "8u"
LATENCY_MEANS = ("10u", "150u")


def corner_vdd():
    return float(os.environ["SIGNOFF_VDD"])


def corner_temp():
    return float(os.environ["SIGNOFF_TEMP"])


def run_folder():
    return Path(os.environ["SIGNOFF_DIR"])


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if not value:
        raise HaadexError(f"SIGNOFF_{name.upper()} is not set")
    return value


# ----------------------------------------------------------------------------
# Offset and noise shift
# ----------------------------------------------------------------------------

@dataclass
class Shift:
    balance: int            # signed code of a nominal amplifier at 1.2 V, 27 C
    lsb_mv: float           # smallest LSB over the input range at this corner
    noise_mv: float         # seven sigma of the .noise estimate
    codes: int
    lsb_levels: dict = None # LSB at each input level, mV

    @property
    def shift_mv(self):
        return self.codes * self.lsb_mv

    def params(self, sign=1):
        """Trim codes with amplifier 1 moved by +codes and amplifier 2 by -codes."""
        try:
            first = trim.codes(self.balance + sign * self.codes)
            second = trim.codes(self.balance - sign * self.codes)
        except ValueError as error:
            raise HaadexError(f"trim shift of {self.codes} codes about {self.balance}: {error}") from error
        return {"code1a": first[0], "code1b": first[1], "code2a": second[0], "code2b": second[1]}

    def report(self):
        return {"balance_code": self.balance, "lsb_mv": self.lsb_mv, "noise_shift_mv": self.noise_mv,
                "shift_codes": self.codes, "shift_mv": self.shift_mv}


def offset_shift(folder, offset_free=False):
    """Balance code, LSB and the code shift of 4 mV plus seven sigma of noise."""
    folder = Path(folder)
    balance = comparator.balance_code(folder)
    levels = comparator.lsb_mv(folder, shift=balance)
    lsb = min(levels.values())
    estimate = noise.estimate(folder / "noise", corner_temp())
    if lsb <= 0:
        raise HaadexError(f"trim LSB of {lsb} mV")
    codes = 0 if offset_free else math.ceil((TRIMMED_OFFSET_MV + estimate.shift_mv) / lsb)
    shift = Shift(balance, lsb, estimate.shift_mv, codes, levels)

    # both shifted codes inside the trim range, before any receiver run
    shift.params()
    return shift


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def error_run(folder, swing_ua, mean, codes, body=None):
    """One run of the error pattern from its held lead; returns the record and the deck's figures."""
    params = {"imean": mean, "iswing": f"{swing_ua:.4f}u"}
    params.update(codes)
    figures = spice.run(folder, TITLE, body or spice.deck_body(ERRORS_DECK), params)
    for name in ("start_residual_ua", "power_uw"):
        if name not in figures:
            raise HaadexError(f"{folder}: the error deck printed no {name}")
    return read(Path(folder) / "errors.txt"), figures


def half_errors(record):
    """Errors before and after the idle bit that moves the run boundaries."""
    failing = biterrors.count(record, corner_vdd()).failing
    first = sum(1 for number in failing if number < pat.ERRORS_INSERTED)
    return first, len(failing) - first


def parallel(jobs):
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = [pool.submit(job, *arguments) for job, *arguments in jobs]
        return [future.result() for future in futures]


def show(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------

def errors():
    folder = run_folder()
    mean, swing = setting("imean"), spice_number(setting("iswing")) * 1e6
    shift = offset_shift(folder)
    show(shift.report())
    codes = shift.params()
    record, figures = error_run(folder / "run", swing, mean, codes)
    first, second = half_errors(record)
    show({"start_residual_ua": figures["start_residual_ua"], "errors_first_half": first,
          "errors_second_half": second, "power_uw": figures["power_uw"]})
    show(post.errors_figures(record, corner_vdd(), swing * 1e-6))


# ----------------------------------------------------------------------------
# Sensitivity
# ----------------------------------------------------------------------------

def trial_swings(failing, passing, estimate, first_round):
    """Three swings to try inside the bracket (failing, passing)."""
    if first_round and failing < estimate < passing:
        swings = [estimate * factor for factor in (0.9, 1.0, 1.1)]
        return [swing for swing in swings if failing < swing < passing] or [estimate]
    width = (passing - failing) / (PARALLEL_RUNS + 1)
    return [failing + width * (number + 1) for number in range(PARALLEL_RUNS)]


def narrow(failing, passing, results):
    """New bracket from (swing, errors) results; passing is the smallest clean swing."""
    for swing, count in results:
        if count == 0:
            passing = min(passing, swing)
    for swing, count in results:
        if count and swing < passing:
            failing = max(failing, swing)
    return failing, passing


def sensitivity(offset_free=False):
    folder = run_folder()
    shift = offset_shift(folder, offset_free)
    show(shift.report())
    codes = shift.params()
    record, figures = error_run(folder / "swing_6u", SENS_SWING_UA, SENS_MEAN, codes)
    count = biterrors.count(record, corner_vdd()).count
    first, second = half_errors(record)
    show({"start_residual_ua": figures["start_residual_ua"], "errors_6u": count,
          "errors_6u_first_half": first, "errors_6u_second_half": second, "power_uw": figures["power_uw"]})

    # smallest error-free swing, three trial swings a round
    failing, passing = (0.0, SENS_SWING_UA) if count == 0 else (SENS_SWING_UA, SENS_CEILING_UA)
    estimate = (shift.shift_mv + SENS_MARGIN_MV) / STEP_MV_PER_UA
    found = count == 0
    for number in range(SENS_ROUNDS):
        if found and passing - failing <= SENS_RESOLUTION * passing:
            break
        swings = trial_swings(failing, passing, estimate, number == 0)
        jobs = [(error_run, folder / f"round{number}_{index}", swing, SENS_MEAN, codes)
                for index, swing in enumerate(swings)]
        results = [(swing, biterrors.count(run_record, corner_vdd()).count)
                   for swing, (run_record, _) in zip(swings, parallel(jobs))]
        for swing, errors_count in results:
            print(f"* trial {swing:.4g} uA: {errors_count} errors")
        failing, passing = narrow(failing, passing, results)
        found = found or any(errors_count == 0 for _, errors_count in results)
    if not found:
        raise HaadexError(f"no error-free swing found up to {SENS_CEILING_UA} uA")
    show({"sensitivity_ua": passing, "resolution_pct": (passing - failing) / passing * 100})


# ----------------------------------------------------------------------------
# Latency
# ----------------------------------------------------------------------------

def latency_body():
    """The error deck on the short latency pattern."""
    body = spice.deck_body(ERRORS_DECK)
    if "benches/parts/pattern.inc" not in body:
        raise HaadexError(f"{ERRORS_DECK}: pattern include not found")
    return body.replace("benches/parts/pattern.inc", "benches/parts/pattern_latency.inc")


def clock_latency():
    folder = run_folder()
    body = latency_body()
    codes = Shift(0, 1.0, 0.0, 0).params()
    means = []
    for mean in LATENCY_MEANS:
        record, _ = error_run(folder / f"mean_{mean}", spice_number(LATENCY_SWING) * 1e6, mean, codes, body)
        value = latency.mean_latency_ps(record, corner_vdd(), pat.LATENCY)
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

    # A refused record is still plotted; signoff has printed why.
    subprocess.run(command, cwd=spice.ROOT, check=False)
    record = (spice.ROOT / "build" / "signoff" / "rx.sim.errors" / "spec" / "errors"
              / "typ_imean_80u_iswing_6u" / "run" / "errors.txt")
    if not record.exists():
        raise HaadexError(f"the typical run wrote no {record}")
    from . import plot
    target = spice.ROOT / "doc" / "plots" / "typ_6u.png"
    plot.decisions(read(record), target, supply=1.2,
                   title="typ, 6 uA swing, 80 uA mean, trim codes moved off balance:\n"
                         "signoff sim signoff/rx.toml errors --corner typ --at iswing=6u --at imean=80u")
    print(f"plot written to {target.relative_to(spice.ROOT)}")


COMMANDS = {
    "errors":                  errors,
    "sens":                    sensitivity,
    "sens-offset-free":        lambda: sensitivity(offset_free=True),
    "latency":                 clock_latency,
    "typ-run":                 typical_run,
}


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
