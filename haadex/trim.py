# ----------------------------------------------------------------------------
# trim.py: signed trim shift to the two six-bit codes
# ----------------------------------------------------------------------------
"""A signed shift k moves the two trim codes of one sense amplifier apart.

Node a of the amplifier gets 32 - floor(k/2) and node b gets
32 + k - floor(k/2), so b - a = k and both codes stay about mid-scale. A
positive shift adds capacitance on the inn side and lowers the threshold.
"""

import math

BITS   = 6
CENTRE = 2 ** (BITS - 1)
TOP    = 2 ** BITS - 1
LOW    = -62             # a reaches 63
HIGH   = 61              # b reaches 63


def codes(shift):
    """Codes (a, b) for the signed shift; refuses shifts outside LOW..HIGH."""
    if isinstance(shift, bool) or not isinstance(shift, int):
        raise TypeError(f"trim shift must be an integer, not {shift!r}")
    if not LOW <= shift <= HIGH:
        raise ValueError(f"trim shift {shift} is outside {LOW}..{HIGH}")
    half = math.floor(shift / 2)
    return CENTRE - half, CENTRE + shift - half


def bits(code):
    """Pin levels of one code, bit 0 first."""
    if not 0 <= code <= TOP:
        raise ValueError(f"trim code {code} is outside 0..{TOP}")
    return [(code >> bit) & 1 for bit in range(BITS)]


def clamp(shift):
    return max(LOW, min(HIGH, shift))


# ----------------------------------------------------------------------------
# ngspice control text
# ----------------------------------------------------------------------------

def control_lines(shift, supply="$vsup", sources="v{side}{bit}"):
    """Control lines that set the trim pins for a shift held in ngspice.

    `shift` is an ngspice expression (a number, `$name` or a vector), so a
    search inside one ngspice run can move the code. The lines compute the
    same codes as codes() and alter one DC source a pin, named by `sources`.
    """
    lines = [f"let trim_k = {shift}",
             f"let trim_a = {CENTRE} - floor(trim_k/2)",
             f"let trim_b = {CENTRE} + trim_k - floor(trim_k/2)"]
    for side in ("a", "b"):
        for bit in range(BITS):
            weight = 2 ** bit
            lines.append(f"let trim_pin = {supply}*(floor(trim_{side}/{weight})"
                         f" - 2*floor(trim_{side}/{2 * weight}))")
            lines.append(f"alter {sources.format(side=side, bit=bit)} dc = $&trim_pin")
    return "\n".join(lines) + "\n"
