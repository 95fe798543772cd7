# ----------------------------------------------------------------------------
# offset.py: sense-amplifier offset, trim search and held-code residue
# ----------------------------------------------------------------------------
"""Offset command bench: one sense amplifier with its SR latch, one ngspice run a sample."""

import os
import sys

from . import spice

TRIM_VDD = 1.2
TRIM_TEMP = 27
LEVELS = (0.72, 0.85, 0.98)

# Bisection windows and steps, 0.04 mV resolution each
UNTRIMMED_SPAN = 0.08
UNTRIMMED_STEPS = 11
RESIDUE_SPAN = 0.04
RESIDUE_STEPS = 10

# Signed trim code k gives tb - ta = k about mid-scale (32, 32)
CODE_LOW = -62
CODE_HIGH = 61
LSB_PROBE = 16

CIRCUIT = """
.param vsup=1.2
.option method=gear reltol=1e-4

* supply, comparator clock with 40 ps edges
vdd vdd 0 {vsup}
vl  l0 0 pulse(0 {vsup} 0.2n 40p 40p 0.96n 2n)
rl  l0 lat 100

* tail bias, one 2u/0.5u unit at 10 uA
ib  vdd bias 10u
xmb bias bias 0 0 sg13_lv_nmos w=2u l=0.5u

* inputs through the impedance of a hold node
vp  p0 0 0.85
vn  n0 0 0.85
rp  p0 inp 1k
rn  n0 inn 1k
cp  inp 0 40f
cn  inn 0 40f

* trim pins
va0 a0 0 0
va1 a1 0 0
va2 a2 0 0
va3 a3 0 0
va4 a4 0 0
va5 a5 0 {vsup}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 {vsup}

xsa inp inn lat bias a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5 outp outn vdd 0 sense_amp
xsr outp outn d db vdd 0 sr_latch
.ic v(d)=0 v(db)=1
"""


def supply(vdd, temp):
    """Control lines that move the run to another supply and temperature."""
    return f"""
option temp={temp}
alter vdd dc={vdd}
alter vl pulse = [ 0 {vdd} 0.2n 40p 40p 0.96n 2n ]
set vsup = {vdd}
"""


def set_code(code):
    """Control lines that drive the trim pins for the signed code in vector `code`."""
    lines = [f"let kc = {code}",
             "let ta = 32 - floor(kc/2)",
             "let tb = 32 + kc - floor(kc/2)"]
    for side in ("a", "b"):
        for bit in range(6):
            lines.append(f"let bv = $vsup*(floor(t{side}/{2 ** bit}) - 2*floor(t{side}/{2 ** (bit + 1)}))")
            lines.append(f"alter v{side}{bit} dc = $&bv")
    return "\n".join(lines) + "\n"


def decide(diff, level):
    """Control lines for one trial: inputs at level +- diff/2, one evaluation.

    Leaves `won` at 1 when inp won (outp fell). Every trial starts from the
    operating point with the latch reset, so no trial remembers the last.
    """
    return f"""
let vpos = {level} + ({diff})/2
let vneg = {level} - ({diff})/2
alter vp dc = $&vpos
alter vn dc = $&vneg
tran 5p 1.1n
meas tran vop find v(outp) at=1.05n
meas tran von find v(outn) at=1.05n
let won = vop lt von
"""


def bisect(name, level, span, steps):
    """Control lines that bisect the input difference at which inp starts to win."""
    return f"""
set lo = {-span / 2}
set hi = {span / 2}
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
"""


def control(vdd, temp):
    text = [".control", "set vsup = 1.2"]

    # untrimmed offset and code search at 1.2 V, 27 C
    text.append(supply(TRIM_VDD, TRIM_TEMP))
    text.append(set_code(0))
    text.append(bisect("untrimmed", 0.85, UNTRIMMED_SPAN, UNTRIMMED_STEPS))
    text.append(f"""
set klo = {CODE_LOW}
set khi = {CODE_HIGH}
repeat 7
  let kmid = floor(($klo + $khi)/2)
  set kv = "$&kmid"
{set_code("$kv")}
{decide(0, 0.85)}
  if won
    set khi = "$kv"
  else
    set klo = "$kv"
  end
end
""")

    # held code at the corner's supply and temperature
    text.append(supply(vdd, temp))
    text.append(set_code("$khi"))
    for index, level in enumerate(LEVELS):
        text.append(bisect(f"res{index}", level, RESIDUE_SPAN, RESIDUE_STEPS))
    text.append(f"""
let kp = $khi + {LSB_PROBE}
if kp gt {CODE_HIGH}
  let kp = $khi - {LSB_PROBE}
end
set kpv = "$&kp"
{set_code("$kpv")}
""")
    text.append(bisect("probe", 0.85, RESIDUE_SPAN, RESIDUE_STEPS))
    text.append(f"""
let lsb = abs($probe - $res1)/{LSB_PROBE}
echo "untrimmed_v = $untrimmed"
echo "code = $khi"
echo "residue_072_v = $res0"
echo "residue_085_v = $res1"
echo "residue_098_v = $res2"
echo "lsb_v = $&lsb"
.endc
""")
    return "\n".join(text)


def figures(values):
    """The bench's figures, in mV, from the run's echoed values."""
    names = ("untrimmed_v", "residue_072_v", "residue_085_v", "residue_098_v", "lsb_v")
    missing = [name for name in names if name not in values]
    if missing:
        raise spice.SpiceError("missing " + ", ".join(missing))
    residues = [values[name] for name in names[1:4]]
    return {
        "offset_mv": max(abs(value) for value in residues) * 1e3,
        "untrimmed_mv": values["untrimmed_v"] * 1e3,
        "lsb_mv": values["lsb_v"] * 1e3,
    }


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    folder = os.environ["SIGNOFF_DIR"]
    body = CIRCUIT + control(vdd, temp)
    try:
        values = spice.run(folder, "* offset: sense-amplifier trim search", body)
        result = figures(values)
    except (spice.SpiceError, KeyError) as exc:
        print(f"offset: {exc}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
