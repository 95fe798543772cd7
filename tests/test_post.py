# ----------------------------------------------------------------------------
# test_post.py: bench post scripts end to end
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import VSET, as_file, errors_record, loop_record, loop_time, second_order
from haadex import loop

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")

ERRORS_FIGURES = {"errors", "mean_offset_mv", "vin_min_v", "vin_max_v", "mean_first_v", "mean_last_v",
                  "cin_ff", "last_step_ratio"}


def post(bench, folder, **settings):
    env = {"PATH": os.environ["PATH"], "HOME": str(folder), "SIGNOFF_DIR": str(folder)}
    env.update({f"SIGNOFF_{name.upper()}": value for name, value in settings.items()})
    return subprocess.run([sys.executable, "-m", "haadex.post", bench], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"not a figure line: {line!r}"
        values[match.group(1)] = float(match.group(2))
    return values


def refused(result):
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.strip()
    return result.stderr


@pytest.fixture(scope="module")
def errors_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("errors")
    as_file(errors_record(offset=0.01), folder / "errors.txt")
    return folder


# ----------------------------------------------------------------------------
# Errors bench
# ----------------------------------------------------------------------------

def test_errors_figures(errors_folder):
    values = figures(post("errors", errors_folder, vdd="1.2", iswing="8u"))
    assert set(values) == ERRORS_FIGURES
    assert values["errors"] == 0
    assert values["mean_offset_mv"] == pytest.approx(10.0, abs=0.1)
    assert values["mean_first_v"] == pytest.approx(VSET + 0.01, abs=1e-4)
    assert values["mean_last_v"] == pytest.approx(VSET + 0.01, abs=1e-4)
    assert values["vin_min_v"] == pytest.approx(0.7294, abs=1e-3)
    assert values["vin_max_v"] == pytest.approx(0.9906, abs=1e-3)
    assert values["cin_ff"] == pytest.approx(70.0, abs=0.5)
    assert values["last_step_ratio"] == pytest.approx(1.0, abs=2e-3)


def test_errors_swing_in_plain_notation(errors_folder):
    values = figures(post("errors", errors_folder, vdd="1.2", iswing="4e-06"))
    assert values["cin_ff"] == pytest.approx(245.0 - 420.0, abs=0.5)


def test_errors_counts_bit_errors(tmp_path):
    as_file(errors_record(flipped=(3, 150)), tmp_path / "errors.txt")
    assert figures(post("errors", tmp_path, vdd="1.2", iswing="8u"))["errors"] == 2


def test_errors_refuses_vin_outside_the_window(tmp_path):
    as_file(errors_record(offset=0.03), tmp_path / "errors.txt")
    assert "outside" in refused(post("errors", tmp_path, vdd="1.2", iswing="8u"))


def test_errors_refuses_a_drifting_mean(tmp_path):
    as_file(errors_record(drift=-0.02), tmp_path / "errors.txt")
    assert "not settled" in refused(post("errors", tmp_path, vdd="1.2", iswing="8u"))


def test_errors_needs_the_swing(errors_folder):
    assert "SIGNOFF_ISWING" in refused(post("errors", errors_folder, vdd="1.2"))


def test_errors_missing_file(tmp_path):
    assert "no such file" in refused(post("errors", tmp_path, vdd="1.2", iswing="8u"))


def test_errors_truncated_file(tmp_path):
    as_file(errors_record(stop=480e-9), tmp_path / "errors.txt")
    assert "truncated" in refused(post("errors", tmp_path, vdd="1.2", iswing="8u"))


# ----------------------------------------------------------------------------
# Loop benches
# ----------------------------------------------------------------------------

def write_loop(folder, event, stop, initial, final, overshoot, vin_offset=0.0, frequency=2e6):
    time = loop_time(stop)
    record = loop_record(second_order(time, event, initial, final, overshoot, frequency), time, vin_offset)
    as_file(record, folder / "loop.txt", {"i(vsnk)": "i(vsnk)"})


def test_step_figures(tmp_path):
    write_loop(tmp_path, loop.EVENTS["step"], 3.06e-6, 20e-6, 120e-6, 0.18, vin_offset=-3e-3)
    values = figures(post("step", tmp_path))
    assert set(values) == {"overshoot_pct", "settle_mv"}
    assert values["overshoot_pct"] == pytest.approx(18.0, abs=0.3)
    assert values["settle_mv"] == pytest.approx(3.0, abs=0.01)


def test_powerup_figures(tmp_path):
    write_loop(tmp_path, 0.0, 3.03e-6, 0.0, 80e-6, 0.09)
    values = figures(post("powerup", tmp_path))
    assert set(values) == {"overshoot_pct", "settle_mv"}
    assert values["overshoot_pct"] == pytest.approx(9.0, abs=0.3)


def test_stability_figures(tmp_path):
    write_loop(tmp_path, loop.EVENTS["stability"], 0.65e-6, 10e-6, 11e-6, 0.2, frequency=8e6)
    values = figures(post("stability", tmp_path))
    assert set(values) == {"overshoot_pct", "rise_ns"}
    assert values["overshoot_pct"] == pytest.approx(20.0, abs=0.3)
    time = loop_time(0.65e-6, 0.01e-9)
    response = second_order(time, loop.EVENTS["stability"], 10e-6, 11e-6, 0.2, frequency=8e6)
    rise = time[response >= 10.9e-6][0] - time[response >= 10.1e-6][0]
    assert values["rise_ns"] == pytest.approx(rise * 1e9, abs=1.0)


def write_sweep(folder, light, ramp, with_supply=True):
    time = loop_time(3.03e-6)
    sink = light * np.clip(time / (300e-9 / 0.9), 0.0, 1.0)
    record = loop_record(sink, time)
    record.columns["@b.xpd.bphoto[i]"] = np.full_like(time, light)
    if with_supply:
        record.columns["vdd"] = 1.2 * np.clip(time / ramp, 0.0, 1.0)
    names = {"i(vsnk)": "i(vsnk)", "@b.xpd.bphoto[i]": "@b.xpd.bphoto[i]"}
    as_file(record, folder / "loop.txt", names)


def test_powerup_sweep_figures(tmp_path):
    write_sweep(tmp_path, 10e-6, 1e-6)
    values = figures(post("powerup_sweep", tmp_path))
    assert values["reach_ns"] == pytest.approx(300.0, abs=2.0)
    assert values["light_ua"] == pytest.approx(10.0, rel=1e-3)
    assert values["ramp_ns"] == pytest.approx(1000.0, rel=0.01)
    assert values["overshoot_pct"] == pytest.approx(0.0, abs=0.1)


def test_powerup_sweep_needs_the_supply(tmp_path):
    write_sweep(tmp_path, 10e-6, 1e-6, with_supply=False)
    assert "no column vdd" in refused(post("powerup_sweep", tmp_path))


def test_step_short_record_fails(tmp_path):
    write_loop(tmp_path, loop.EVENTS["step"], 2.0e-6, 20e-6, 120e-6, 0.18)
    assert "truncated" in refused(post("step", tmp_path))


def test_garbled_loop_file_fails(tmp_path):
    write_loop(tmp_path, loop.EVENTS["stability"], 0.65e-6, 10e-6, 11e-6, 0.2)
    path = tmp_path / "loop.txt"
    path.write_text(path.read_text()[:-30])
    assert "garbled" in refused(post("stability", tmp_path))


def test_unknown_bench(tmp_path):
    refused(post("sens", tmp_path))
