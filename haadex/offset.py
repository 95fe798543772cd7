# ----------------------------------------------------------------------------
# offset.py: sense-amplifier offset, trim search and held-code residue
# ----------------------------------------------------------------------------
"""Offset command bench and the balance-code and LSB runs of the error benches.

Each function runs benches/offset.sp with the corner's header and netlist
and a control section written here.
"""

import os
import sys
from pathlib import Path

from . import spice, trim

DECK   = spice.ROOT / "benches" / "offset.sp"
TITLE  = "Haadex offset: one sense amplifier with its SR latch"
LEVELS = (0.72, 0.85, 0.98)

TRIM_VDD   = 1.2
TRIM_TEMP  = 27
TRIM_LEVEL = 0.85

# Bisection windows in V and steps, about 0.08 mV resolution each
UNTRIMMED_SPAN  = 0.08
UNTRIMMED_STEPS = 10
RESIDUE_SPAN    = 0.04
RESIDUE_STEPS   = 9
CODE_STEPS      = 7

# The LSB is read from the threshold LSB_PROBE codes away from the held code.
# Its window is centred on the move of a 0.65 mV LSB and covers 0.28 to
# 1.02 mV a code at 0.046 mV resolution.
LSB_PROBE       = 16
LSB_CENTRE      = 0.65e-3 * LSB_PROBE
LSB_SPAN        = 0.75e-3 * LSB_PROBE
LSB_STEPS       = 8

TRIAL_STEP  = "20p"
TRIAL_STOP  = "1.0n"
TRIAL_READ  = "0.95n"


# ----------------------------------------------------------------------------
# Control text
# ----------------------------------------------------------------------------

def supply(vdd, temp):
    """Control lines that move the run to another supply and temperature."""
    return f"""
option temp={temp}
alter vdd dc={vdd}
alter vl pulse = [ 0 {vdd} 0.1n 40p 40p 0.96n 2n ]
set vsup = {vdd}
"""


def set_code(shift):
    """Control lines that drive the trim pins for a signed shift (a number or $name)."""
    return trim.control_lines(shift)


def decide(diff, level):
    """Control lines for one trial: inputs at level +- diff/2, one evaluation.

    Leaves `won` at 1 when inp won (outp fell).
    """
    return f"""
let vpos = {level} + ({diff})/2
let vneg = {level} - ({diff})/2
alter vp dc = $&vpos
alter vn dc = $&vneg
tran {TRIAL_STEP} {TRIAL_STOP}
meas tran vop find v(outp) at={TRIAL_READ}
meas tran von find v(outn) at={TRIAL_READ}
let won = vop lt von
"""


def bisect(name, level, span, steps, centre="0"):
    """Control lines that bisect the input difference at which inp starts to win.

    The window is centre +- span/2, and `{name}_edge` is set to 1 when the
    result lies on an edge of it, where the true threshold may be outside.
    """
    return f"""
let lo_v = {centre} - {span / 2}
let hi_v = {centre} + {span / 2}
set lo = "$&lo_v"
set hi = "$&hi_v"
repeat {steps}
  let mid = ($lo + $hi)/2
  set midv = "$&mid"
{decide("$midv", level)}
  if won
    set hi = "$midv"
  else
    set lo = "$midv"
  end
end
let {name} = ($lo + $hi)/2
set {name} = "$&{name}"
let {name}_edge = (abs($lo - lo_v) lt 1e-9) or (abs($hi - hi_v) lt 1e-9)
if {name}_edge
  echo "window_edge_{name} = 1"
end
"""


def search_code():
    """Control lines that leave the balance shift in $khi, at the present supply."""
    return f"""
set klo = {trim.LOW}
set khi = {trim.HIGH}
repeat {CODE_STEPS}
  let kmid = floor(($klo + $khi)/2)
  set kv = "$&kmid"
{set_code("$kv")}
{decide(0, TRIM_LEVEL)}
  if won
    set khi = "$kv"
  else
    set klo = "$kv"
  end
end
echo "code = $khi"
"""


def probe_shift(held):
    """The shift LSB_PROBE codes from the held one, on whichever side fits."""
    return held + LSB_PROBE if held + LSB_PROBE <= trim.HIGH else held - LSB_PROBE


def lsb_lines(held):
    """Control lines that echo the threshold at each level for the held shift
    (an ngspice expression) and for the probe shift, and the LSB in V."""
    text = [set_code(held)]
    for index, level in enumerate(LEVELS):
        text.append(bisect(f"res{index}", level, RESIDUE_SPAN, RESIDUE_STEPS))
    text.append(f"""
let kp = {held} + {LSB_PROBE}
let kdir = 1
if kp gt {trim.HIGH}
  let kp = {held} - {LSB_PROBE}
  let kdir = -1
end
set kpv = "$&kp"
set kdirv = "$&kdir"
""")
    text.append(set_code("$kpv"))
    for index, level in enumerate(LEVELS):
        # a positive shift lowers the threshold
        text.append(f"let pc{index} = $res{index} - $kdirv*{LSB_CENTRE}")
        text.append(bisect(f"probe{index}", level, LSB_SPAN, LSB_STEPS, f"pc{index}"))
        name = f"{round(level * 100):03d}"
        text.append(f"let lsb{index} = abs($probe{index} - $res{index})/{LSB_PROBE}")
        text.append(f'echo "residue_{name}_v = $res{index}"')
        text.append(f'echo "lsb_{name}_v = $&lsb{index}"')
    return "\n".join(text)


def control(vdd, temp):
    """The whole bench: untrimmed offset and code at 1.2 V, 27 C, then the held code."""
    text = [".control", f"set vsup = {TRIM_VDD}"]
    text.append(supply(TRIM_VDD, TRIM_TEMP))
    text.append(set_code(0))
    text.append(bisect("untrimmed", TRIM_LEVEL, UNTRIMMED_SPAN, UNTRIMMED_STEPS))
    text.append('echo "untrimmed_v = $untrimmed"')
    text.append(search_code())
    text.append(supply(vdd, temp))
    text.append(lsb_lines("$khi"))
    text.append(".endc")
    return "\n".join(text)


def balance_control():
    text = [".control", f"set vsup = {TRIM_VDD}", supply(TRIM_VDD, TRIM_TEMP), search_code(), ".endc"]
    return "\n".join(text)


def lsb_control(vdd, temp, shift):
    text = [".control", f"set vsup = {TRIM_VDD}", supply(vdd, temp), lsb_lines(str(shift)), ".endc"]
    return "\n".join(text)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def level_name(level):
    return f"{round(level * 100):03d}"


def checked(values):
    edges = sorted(name for name in values if name.startswith("window_edge_"))
    if edges:
        raise spice.SpiceError("bisection ended on its window edge: " + ", ".join(edges))
    return values


def lsb_figures(values):
    """LSB in mV at each level, from the echoed values."""
    names = [f"lsb_{level_name(level)}_v" for level in LEVELS]
    missing = [name for name in names if name not in values]
    if missing:
        raise spice.SpiceError("missing " + ", ".join(missing))
    lsbs = {level: values[name] * 1e3 for level, name in zip(LEVELS, names)}
    for level, lsb in lsbs.items():
        if not lsb > 0:
            raise spice.SpiceError(f"no trim weight at {level} V ({lsb} mV)")
    return lsbs


def figures(values):
    """The bench's figures, in mV, from the run's echoed values."""
    names = ["untrimmed_v", "code"] + [f"residue_{level_name(level)}_v" for level in LEVELS]
    missing = [name for name in names if name not in values]
    if missing:
        raise spice.SpiceError("missing " + ", ".join(missing))
    residues = [values[f"residue_{level_name(level)}_v"] for level in LEVELS]
    lsbs = lsb_figures(values)
    result = {
        "offset_mv": max(abs(value) for value in residues) * 1e3,
        "untrimmed_mv": values["untrimmed_v"] * 1e3,
        "code": values["code"],
        "lsb_mv": min(lsbs.values()),
    }
    for level, lsb in lsbs.items():
        result[f"lsb_{level_name(level)}_mv"] = lsb
    for level, residue in zip(LEVELS, residues):
        result[f"residue_{level_name(level)}_mv"] = residue * 1e3
    return result


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(folder, control_text):
    return checked(spice.run(folder, TITLE, spice.deck_body(DECK) + "\n" + control_text))


def balance_code(folder):
    """Balance shift of a nominal sense amplifier at 1.2 V and 27 C.

    Runs in `folder`/balance on $SIGNOFF_HEADER and $SIGNOFF_NETLIST, whose
    process is kept and whose supply and temperature are replaced. Returns
    the signed shift k, the smallest at which a zero input makes inp win.
    """
    values = run(Path(folder) / "balance", balance_control())
    if "code" not in values:
        raise spice.SpiceError("missing code")
    return int(round(values["code"]))


def lsb_mv(folder, shift=0, vdd=None, temp=None):
    """LSB in mV at 0.72, 0.85 and 0.98 V, as {level: mV}, about a shift.

    Runs in `folder`/lsb at the corner's own supply and temperature
    ($SIGNOFF_VDD and $SIGNOFF_TEMP unless given). The LSB at a level is the
    threshold move over LSB_PROBE codes from `shift`.
    """
    vdd = float(os.environ["SIGNOFF_VDD"]) if vdd is None else vdd
    temp = float(os.environ["SIGNOFF_TEMP"]) if temp is None else temp
    trim.codes(shift)
    return lsb_figures(run(Path(folder) / "lsb", lsb_control(vdd, temp, shift)))


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    folder = os.environ["SIGNOFF_DIR"]
    try:
        result = figures(run(folder, control(vdd, temp)))
    except (spice.SpiceError, KeyError) as exc:
        print(f"offset: {exc}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
