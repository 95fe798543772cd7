# ----------------------------------------------------------------------------
# test_ideal_rx.py: measures on an ngspice record of an ideal receiver
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CASES, VDD
from haadex import latency, read
from haadex import pattern as pat

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ideal_rx")
    env = {"PATH": os.environ["PATH"], "HOME": str(folder)}
    result = subprocess.run(["ngspice", "-b", str(CASES / "ideal_rx.sp")], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def test_record_names(folder):
    record = read(folder / "errors.txt")
    assert set(record.columns) == {"vin", "vset", "d1", "d2", "xrx.xcore.v1", "xrx.xcore.v2",
                                   "xrx.phi1_b", "xrx.phi2_b", "xrx.lat1", "xrx.lat2"}
    assert record.end == pytest.approx(pat.ERRORS.stop_time, abs=1e-12)


def test_post_on_the_ideal_receiver(folder):
    env = {"PATH": os.environ["PATH"], "HOME": str(folder), "SIGNOFF_DIR": str(folder),
           "SIGNOFF_VDD": "1.2", "SIGNOFF_ISWING": "8u"}
    result = subprocess.run([sys.executable, "-m", "haadex.post", "errors"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    values = {name: float(value) for name, value in
              (line.split(" = ") for line in result.stdout.splitlines())}
    assert values["errors"] == 0
    assert values["cin_ff"] == pytest.approx(70.0, abs=1.0)
    assert values["last_step_ratio"] == pytest.approx(1.0, abs=0.01)
    assert values["mean_offset_mv"] == pytest.approx(0.0, abs=0.2)
    assert values["vin_min_v"] == pytest.approx(0.7196, abs=2e-3)
    assert values["vin_max_v"] == pytest.approx(0.9802, abs=2e-3)


def test_latency_of_the_ideal_receiver(folder):
    # The decision is latched 0.1 ns after each hold edge
    record = read(folder / "errors.txt")
    assert latency.mean_latency_ps(record, VDD, pat.ERRORS) == pytest.approx(100.0, abs=5.0)
