# ----------------------------------------------------------------------------
# test_offset.py: offset bench figures and control text
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

from haadex import offset, spice, trim

ROOT = Path(__file__).resolve().parent.parent


def echoed(untrimmed=-6e-3, code=-10, residues=(1e-3, -0.5e-3, -2.5e-3), lsbs=(0.5e-3, 0.6e-3, 0.7e-3)):
    values = {"untrimmed_v": untrimmed, "code": code}
    for level, residue, lsb in zip(offset.LEVELS, residues, lsbs):
        name = offset.level_name(level)
        values[f"residue_{name}_v"] = residue
        values[f"lsb_{name}_v"] = lsb
    return values


def test_figures_known_answer():
    result = offset.figures(echoed())
    assert result["offset_mv"] == pytest.approx(2.5)
    assert result["untrimmed_mv"] == pytest.approx(-6.0)
    assert result["code"] == -10
    assert result["lsb_mv"] == pytest.approx(0.5)
    assert result["lsb_098_mv"] == pytest.approx(0.7)
    assert result["residue_072_mv"] == pytest.approx(1.0)


@pytest.mark.parametrize("residues", [(3e-3, -1e-3, 0.0), (0.0, -1e-3, 3e-3), (-3e-3, 1e-3, 0.0)])
def test_offset_is_worst_magnitude(residues):
    assert offset.figures(echoed(residues=residues))["offset_mv"] == pytest.approx(3.0)


@pytest.mark.parametrize("lsbs", [(0.4e-3, 0.6e-3, 0.8e-3), (0.8e-3, 0.6e-3, 0.4e-3)])
def test_smallest_lsb(lsbs):
    assert offset.figures(echoed(lsbs=lsbs))["lsb_mv"] == pytest.approx(0.4)


@pytest.mark.parametrize("name", ["untrimmed_v", "code", "residue_098_v", "lsb_072_v"])
def test_missing_value_fails(name):
    values = echoed()
    del values[name]
    with pytest.raises(spice.SpiceError):
        offset.figures(values)


def test_zero_lsb_fails():
    with pytest.raises(spice.SpiceError):
        offset.figures(echoed(lsbs=(0.5e-3, 0.0, 0.7e-3)))


def test_window_edge_fails():
    values = echoed()
    values["window_edge_res2"] = 1.0
    with pytest.raises(spice.SpiceError):
        offset.checked(values)


def test_probe_shift_stays_in_range():
    assert offset.probe_shift(0) == offset.LSB_PROBE
    assert offset.probe_shift(trim.HIGH) == trim.HIGH - offset.LSB_PROBE


def test_lsb_window_covers_plan_range():
    low = (offset.LSB_CENTRE - offset.LSB_SPAN / 2) / offset.LSB_PROBE
    high = (offset.LSB_CENTRE + offset.LSB_SPAN / 2) / offset.LSB_PROBE
    assert low < 0.35e-3 and high > 0.9e-3


def test_control_moves_to_corner_after_search():
    text = offset.control(1.08, 125)
    search = text.index("echo \"code = $khi\"")
    assert text.index("option temp=27") < search < text.index("option temp=125")
    assert "alter vdd dc=1.08" in text[search:]


def test_lsb_refuses_shift_out_of_range(tmp_path):
    with pytest.raises(ValueError):
        offset.lsb_mv(tmp_path, shift=trim.HIGH + 1, vdd=1.2, temp=27)


def test_bench_fails_without_simulation(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    env = {"PATH": os.environ["PATH"], "HOME": str(tmp_path), "SIGNOFF_DIR": str(tmp_path / "run"),
           "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_HEADER": str(header),
           "SIGNOFF_NETLIST": str(header)}
    result = subprocess.run([sys.executable, "-m", "haadex.offset"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout
