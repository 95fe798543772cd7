# ----------------------------------------------------------------------------
# test_trim.py: signed trim shift to codes, in Python and in ngspice
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess

import pytest

from haadex import trim


@pytest.mark.parametrize("shift, expected", [
    (0, (32, 32)),
    (1, (32, 33)),
    (-1, (33, 32)),
    (5, (30, 35)),
    (-6, (35, 29)),
    (trim.LOW, (63, 1)),
    (trim.HIGH, (2, 63)),
])
def test_codes(shift, expected):
    assert trim.codes(shift) == expected
    low, high = expected
    assert high - low == shift


@pytest.mark.parametrize("shift", [trim.LOW - 1, trim.HIGH + 1, 100])
def test_codes_out_of_range(shift):
    with pytest.raises(ValueError):
        trim.codes(shift)


@pytest.mark.parametrize("shift", [1.5, "3", None, True])
def test_codes_not_integer(shift):
    with pytest.raises(TypeError):
        trim.codes(shift)


def test_bits():
    assert trim.bits(37) == [1, 0, 1, 0, 0, 1]
    assert trim.bits(0) == [0] * 6
    with pytest.raises(ValueError):
        trim.bits(64)


# ----------------------------------------------------------------------------
# The control lines give the same pins as codes()
# ----------------------------------------------------------------------------

SHIFTS = (trim.LOW, -7, -1, 0, 5, trim.HIGH)


def pin_deck(shifts):
    lines = ["* trim pins"]
    for side in ("a", "b"):
        for bit in range(trim.BITS):
            lines.append(f"v{side}{bit} {side}{bit} 0 0")
            lines.append(f"r{side}{bit} {side}{bit} 0 1k")
    lines += [".control", "set vsup = 1.2"]
    for shift in shifts:
        lines.append(trim.control_lines(shift))
        lines.append("op")
        for side in ("a", "b"):
            for bit in range(trim.BITS):
                lines.append(f'echo "pin {shift} {side} {bit} $&v({side}{bit})"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_control_lines_match_codes(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    (tmp_path / "pins.sp").write_text(pin_deck(SHIFTS))
    result = subprocess.run(["ngspice", "-b", "pins.sp"], cwd=tmp_path, capture_output=True, text=True)
    pins = {}
    for match in re.finditer(r"^pin (-?\d+) ([ab]) (\d) ([-+0-9.eE]+)", result.stdout, re.M):
        pins[int(match.group(1)), match.group(2), int(match.group(3))] = float(match.group(4))
    assert len(pins) == len(SHIFTS) * 12
    for shift in SHIFTS:
        for side, code in zip(("a", "b"), trim.codes(shift)):
            for bit, level in enumerate(trim.bits(code)):
                assert pins[shift, side, bit] == pytest.approx(1.2 * level, abs=1e-6)
