# ----------------------------------------------------------------------------
# worst_seed.py: receiver trimmed and run in one mismatch draw
# ----------------------------------------------------------------------------

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import biterrors, post, spice, trim
from . import bench
from . import offset as comparator
from . import pattern as pat
from .waveform import HaadexError, read, spice_number

TITLE    = "Haadex worst seed: trim codes found in the receiver, then the error pattern"
CONTROLS = spice.ROOT / "benches" / "parts" / "controls.sp"
RECEIVER = spice.ROOT / "benches" / "parts" / "receiver.sp"

TRIAL_PERIODS = 8
TRIAL_STOP    = TRIAL_PERIODS * pat.CLOCK_PERIOD
TRIAL_READS   = 2           # last decisions of each amplifier read in a trial
READ_MARGIN   = 0.5e-9      # last read this far before the trial's stop
CODE_STEPS    = comparator.CODE_STEPS

SUPPLY_TOLERANCE = 1e-3     # V, supply and photodiode bias as read back
CLOCK_TOLERANCE  = 20e-3    # V, clock high level behind its 200 ohm
TEMP_TOLERANCE   = 0.01     # C

# Trim pins of each amplifier, as instances of trim_word in the receiver bench
TRIM_SOURCES = {1: "v.xt1{side}.vbit{bit}", 2: "v.xt2{side}.vbit{bit}"}
TRIAL_LINE = re.compile(r"^trial (\d+): code1 (\S+) d1 (\S+) (\S+) code2 (\S+) d2 (\S+) (\S+)\s*$")

PROBES = ("vdd", "vpd", "clock_v", "temp")


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def lead_body():
    """The error deck's circuit and held lead, without its control section."""
    body = spice.deck_body(bench.ERRORS_DECK)
    start = re.search(r"^\.control\s*$", body, re.M)
    if not start:
        raise HaadexError(f"{bench.ERRORS_DECK}: no control section found")
    return body[:start.start()] + "\n* circuit temperature as a voltage, read back in every run\nbtemp bench_temp 0 v=temper\n"


def clock_pulses():
    """The clock pair's pulse arguments from the bench controls, with {vdd} left in."""
    pulses = dict(re.findall(r"^(vclk_[pn])\s+\S+\s+\S+\s+pulse\((.*)\)\s*$", CONTROLS.read_text(), re.M))
    if set(pulses) != {"vclk_p", "vclk_n"}:
        raise HaadexError(f"{CONTROLS}: clock pulses vclk_p and vclk_n not found")
    return pulses


def duty_code():
    match = re.search(r"^\.param\b.*\bduty=(\d+)", RECEIVER.read_text(), re.M)
    if not match:
        raise HaadexError(f"{RECEIVER}: no duty code found")
    return int(match.group(1))


def supply(vdd, vpd, temp):
    """Control lines that move every supply-fed bench source and the temperature."""
    lines = [f"option temp={temp}", f"set vsup = {vdd}", f"alter vdd dc = {vdd}", f"alter vpd dc = {vpd}"]
    for name, arguments in clock_pulses().items():
        lines.append(f"alter v.xclock.{name} pulse = [ {arguments.replace('{vdd}', repr(vdd))} ]")
    code = duty_code()
    for bit in range(2):
        lines.append(f"alter v.xduty.vduty{bit} dc = {vdd * ((code >> bit) & 1)}")
    return "\n".join(lines) + "\n"


def set_codes(first, second):
    return (trim.control_lines(first, sources=TRIM_SOURCES[1])
            + trim.control_lines(second, sources=TRIM_SOURCES[2]))


def read_times(stop=TRIAL_STOP, reads=TRIAL_READS):
    """Times at which d1 and d2 show the last decisions of a trial, as {output: [s]}."""
    times = {"d1": [], "d2": []}
    index = 0
    while pat.end_time(index) + biterrors.LATENCY <= stop - READ_MARGIN:
        times[pat.output(index)].append(pat.end_time(index) + biterrors.LATENCY)
        index += 1
    if any(len(values) < reads for values in times.values()):
        raise HaadexError(f"a {stop * 1e9:g} ns trial holds fewer than {reads} decisions an amplifier")
    return {output: values[-reads:] for output, values in times.items()}


def probe_lines(prefix):
    """Measures of the supply, photodiode bias, clock level and temperature of the last run."""
    return f"""
meas tran {prefix}_vdd find v(vdd) at=0.5n
meas tran {prefix}_vpd find v(vpd) at=0.5n
meas tran {prefix}_clock_v max v(clk_p) from=2n to=4n
meas tran {prefix}_temp find v(bench_temp) at=0.5n
echo "{prefix}_vdd = $&{prefix}_vdd"
echo "{prefix}_vpd = $&{prefix}_vpd"
echo "{prefix}_clock_v = $&{prefix}_clock_v"
echo "{prefix}_temp = $&{prefix}_temp"
"""


def search_lines():
    """Control lines that bisect both signed codes at once, one trial transient a step.

    A code is high enough when the amplifier's last decision on the held
    input is a one (inp won), as in the offset bench's search.
    """
    reads = read_times()
    text = [f"set k1lo = {trim.LOW}", f"set k1hi = {trim.HIGH}",
            f"set k2lo = {trim.LOW}", f"set k2hi = {trim.HIGH}", "let trial_number = 0",
            f"repeat {CODE_STEPS}",
            "let trial_number = trial_number + 1",
            "let k1mid = floor(($k1lo + $k1hi)/2)",
            "let k2mid = floor(($k2lo + $k2hi)/2)",
            'set k1v = "$&k1mid"',
            'set k2v = "$&k2mid"',
            set_codes("$k1v", "$k2v"),
            f"tran 100p {TRIAL_STOP * 1e9:g}n"]
    for output, times in reads.items():
        for number, moment in enumerate(times):
            text.append(f"meas tran {output}_read{number} find v({output}) at={moment * 1e9:.4f}n")
    last = TRIAL_READS - 1
    for amplifier in (1, 2):
        text += [f"let won{amplifier} = d{amplifier}_read{last} gt $vsup/2",
                 f"if won{amplifier}", f'  set k{amplifier}hi = "$k{amplifier}v"',
                 "else", f'  set k{amplifier}lo = "$k{amplifier}v"', "end"]
    decisions = {output: " ".join(f"$&{output}_read{number}" for number in range(TRIAL_READS))
                 for output in reads}
    text.append(f'echo "trial $&trial_number: code1 $k1v d1 {decisions["d1"]} code2 $k2v d2 {decisions["d2"]}"')
    text.append("end")
    text.append(probe_lines("trim"))
    text.append('echo "search_code1 = $k1hi"')
    text.append('echo "search_code2 = $k2hi"')
    return "\n".join(text) + "\n"


def control(vdd, vpd, temp):
    """Codes found at 1.2 V and 27 C, then the error pattern at the corner."""
    saves = ("v(vin) v(vset) v(d1) v(d2) v(xrx.xcore.v1) v(xrx.xcore.v2) i(vdd) i(evinh)"
             " v(xrx.phi1_b) v(xrx.phi2_b) v(xrx.lat1) v(xrx.lat2) v(xrx.xloop.ctrl) v(xrx.xloop.zero)"
             " v(vdd) v(vpd) v(clk_p) v(bench_temp)")
    record = ("v(vin) v(vset) v(d1) v(d2) v(xrx.xcore.v1) v(xrx.xcore.v2)"
              " v(xrx.phi1_b) v(xrx.phi2_b) v(xrx.lat1) v(xrx.lat2) v(xrx.xloop.ctrl) v(xrx.xloop.zero)")
    return "\n".join([
        ".control",
        f"save {saves}",
        "",
        "* codes at the trim conditions",
        supply(comparator.TRIM_VDD, comparator.TRIM_VDD, comparator.TRIM_TEMP),
        search_lines(),
        "",
        "* error pattern at the corner",
        supply(vdd, vpd, temp),
        set_codes("$k1hi", "$k2hi"),
        "tran 100p $&pattern_stop",
        probe_lines("run"),
        "let lead_end = release_at - 16e-9",
        "meas tran start_residual avg i(evinh) from=$&lead_end to=$&release_at",
        "let start_residual_ua = start_residual*1e6",
        'echo "start_residual_ua = $&start_residual_ua"',
        "set wr_vecnames",
        "set wr_singlescale",
        f"wrdata errors.txt {record}",
        ".endc",
    ])


# ----------------------------------------------------------------------------
# Search record
# ----------------------------------------------------------------------------

@dataclass
class Trial:
    number: int
    codes: tuple            # signed codes of amplifiers 1 and 2
    reads: tuple            # (d1 levels, d2 levels) in V, oldest first


def voltage(text, what):
    try:
        value = float(text)
    except ValueError:
        raise HaadexError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise HaadexError(f"{what}: {text!r} is not a number")
    return value


def integral(text, what):
    value = voltage(text, what)
    if value != round(value):
        raise HaadexError(f"{what}: {text!r} is not a whole number")
    return int(round(value))


def trials(log):
    """The search's trial lines from an ngspice log, in order."""
    found = []
    for line in log.splitlines():
        if not line.startswith("trial "):
            continue
        match = TRIAL_LINE.match(line)
        if not match:
            raise HaadexError(f"unreadable trial line {line!r}")
        number = integral(match.group(1), "trial number")
        codes = (integral(match.group(2), f"trial {number} code1"), integral(match.group(5), f"trial {number} code2"))
        reads = (tuple(voltage(match.group(index), f"trial {number} d1") for index in (3, 4)),
                 tuple(voltage(match.group(index), f"trial {number} d2") for index in (6, 7)))
        found.append(Trial(number, codes, reads))
    if [trial.number for trial in found] != list(range(1, CODE_STEPS + 1)):
        raise HaadexError(f"expected trials 1 to {CODE_STEPS}, found {[trial.number for trial in found]}")
    return found


def search_codes(found, vdd):
    """Replay the bisection on the trials' last decisions; returns both codes.

    Refuses a trial whose code is not the bisection's next, and a code that
    ends on an untried edge of the trim range.
    """
    result = []
    for amplifier in (0, 1):
        low, high = trim.LOW, trim.HIGH
        tried = {}
        for trial in found:
            code = math.floor((low + high) / 2)
            if trial.codes[amplifier] != code:
                raise HaadexError(f"trial {trial.number}: code{amplifier + 1} {trial.codes[amplifier]}, "
                                  f"the bisection's next is {code}")
            won = trial.reads[amplifier][-1] > vdd / 2
            tried[code] = won
            if won:
                high = code
            else:
                low = code
        if high - low != 1 or high not in tried or low not in tried:
            raise HaadexError(f"amplifier {amplifier + 1}: search ended between {low} and {high}, "
                              f"on an untried edge of {trim.LOW}..{trim.HIGH}")
        result.append(high)
    return tuple(result)


def split_trials(found, vdd):
    """Trials in which an amplifier's decisions differ between its last periods."""
    count = 0
    for trial in found:
        for reads in trial.reads:
            if len({level > vdd / 2 for level in reads}) > 1:
                count += 1
    return count


def probes(values, prefix, vdd, vpd, temp):
    """Read-back supply, photodiode bias, clock level and temperature; refuses a miss."""
    missing = [f"{prefix}_{name}" for name in PROBES if f"{prefix}_{name}" not in values]
    if missing:
        raise HaadexError("missing " + ", ".join(missing))
    wanted = {"vdd": (vdd, SUPPLY_TOLERANCE), "vpd": (vpd, SUPPLY_TOLERANCE),
              "clock_v": (vdd, CLOCK_TOLERANCE), "temp": (temp, TEMP_TOLERANCE)}
    for name, (target, tolerance) in wanted.items():
        value = values[f"{prefix}_{name}"]
        if abs(value - target) > tolerance:
            raise HaadexError(f"{prefix}_{name} = {value:g}, expected {target:g}")
    return {f"{prefix}_{name}": values[f"{prefix}_{name}"] for name in PROBES}


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def search_and_run(folder, mean, swing):
    """The codes, read-backs and bit errors of one run, and its record."""
    vdd, temp = bench.corner_vdd(), bench.corner_temp()
    vpd = spice_number(bench.setting("vpd"))
    body = lead_body() + "\n" + control(vdd, vpd, temp)
    values = spice.run(folder, TITLE, body, {"imean": mean, "iswing": swing})
    log = (Path(folder) / "run.log").read_text()

    found = trials(log)
    first, second = search_codes(found, comparator.TRIM_VDD)
    echoed = (values.get("search_code1"), values.get("search_code2"))
    if echoed != (first, second):
        raise HaadexError(f"the run echoed codes {echoed}, the trials give {(first, second)}")
    figures = {"code1": first, "code2": second, "split_trials": split_trials(found, comparator.TRIM_VDD)}
    figures.update(probes(values, "trim", comparator.TRIM_VDD, comparator.TRIM_VDD, comparator.TRIM_TEMP))
    figures.update(probes(values, "run", vdd, vpd, temp))
    if "start_residual_ua" not in values:
        raise HaadexError(f"{folder}: the run printed no start_residual_ua")
    figures["start_residual_ua"] = values["start_residual_ua"]

    record = read(Path(folder) / "errors.txt")
    first_half, second_half = bench.half_errors(record)
    figures.update({"errors": biterrors.count(record, vdd).count,
                    "errors_first_half": first_half, "errors_second_half": second_half})
    return figures, record


def main():
    try:
        swing = bench.setting("iswing")
        figures, record = search_and_run(bench.run_folder() / "run", bench.setting("imean"), swing)
        bench.show(figures)

        # The count is printed first, so a record that the common-level meter
        # refuses still shows its errors.
        level = post.errors_figures(record, bench.corner_vdd(), spice_number(swing))
        bench.show({name: value for name, value in level.items() if name not in figures})
    except (HaadexError, spice.SpiceError, KeyError, OSError) as error:
        print(f"haadex.worst_seed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
