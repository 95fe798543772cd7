# ----------------------------------------------------------------------------
# test_waveform.py: wrdata reader
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from conftest import CASES, write_record
from haadex.waveform import Waveform, WaveformError, column_name, read, spice_number

TAU = 10e3 * 101e-15
GAIN = 1e6 / (1e6 + 10e3)


def test_ngspice_names_are_normalised():
    record = read(CASES / "probe.txt")
    assert set(record.columns) == {"a", "x1.n", "x", "i(vsnk)"}
    assert set(read(CASES / "probe_branch.txt").columns) == {"x", "i(vsnk)"}


def test_ngspice_rc_values():
    record = read(CASES / "probe.txt")
    assert record.at("x", 1.005e-9 + TAU) == pytest.approx(GAIN * (1 - math.exp(-1)), abs=0.01)
    assert record.at("x", 6e-9) == pytest.approx(GAIN * (1 - math.exp(-4.995e-9 / TAU)), abs=0.01)
    assert np.allclose(record["i(vsnk)"], record["x"] / 1e6, atol=1e-12)


def test_branch_form_reads_like_the_current_form():
    current = read(CASES / "probe.txt")["i(vsnk)"]
    branch = read(CASES / "probe_branch.txt")["i(vsnk)"]
    assert np.allclose(current, branch)


@pytest.mark.parametrize("vector, name", [
    ("v(vin)", "vin"), ("V(XRX.XCORE.V1)", "xrx.xcore.v1"), ("i(vsnk)", "i(vsnk)"),
    ("vsnk#branch", "i(vsnk)"), ("time", "time"),
])
def test_column_name(vector, name):
    assert column_name(vector) == name


def test_time_average_weights_uneven_steps():
    # High for 8 ns of every 32 ns, sampled ten times more densely while high
    time = np.concatenate((np.linspace(0, 8e-9, 81), np.linspace(8.1e-9, 32e-9, 25)))
    values = np.where(time <= 8e-9, 1.0, 0.0)
    record = Waveform(time, {"x": values})
    assert record.mean("x", 0, 32e-9) == pytest.approx(8.05 / 32, rel=0.01)
    assert values.mean() > 0.7


def test_spice_numbers():
    assert spice_number("8u") == pytest.approx(8e-6)
    assert spice_number("6e-06") == pytest.approx(6e-6)
    assert spice_number("1.2") == pytest.approx(1.2)
    assert spice_number("10Meg") == pytest.approx(1e7)
    assert spice_number("150uA") == pytest.approx(150e-6)
    with pytest.raises(Exception):
        spice_number("eight")


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        read(tmp_path / "errors.txt")


def test_empty_file():
    with pytest.raises(WaveformError, match="empty"):
        read(CASES / "empty.txt")


def test_garbled_file():
    with pytest.raises(WaveformError, match="garbled"):
        read(CASES / "garbled.txt")


def test_header_only(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text(" time            v(vin)\n")
    with pytest.raises(WaveformError):
        read(path)


def test_non_numeric_row(tmp_path):
    path = write_record(tmp_path / "rows.txt", np.array([0, 1e-9, 2e-9]), {"v(vin)": np.zeros(3)})
    path.write_text(path.read_text().replace("1.00000000e-09", "1.0000000Xe-09"))
    with pytest.raises(WaveformError, match="not numeric"):
        read(path)


def test_time_going_back(tmp_path):
    path = write_record(tmp_path / "back.txt", np.array([0, 2e-9, 1e-9]), {"v(vin)": np.zeros(3)})
    with pytest.raises(WaveformError, match="backwards"):
        read(path)


def test_not_a_transient(tmp_path):
    path = write_record(tmp_path / "ac.txt", np.array([1, 2, 3]), {"v(vin)": np.zeros(3)})
    path.write_text(path.read_text().replace("time", "frequency"))
    with pytest.raises(WaveformError, match="not time"):
        read(path)


def test_missing_column():
    record = read(CASES / "probe.txt")
    with pytest.raises(WaveformError, match="no column vin"):
        record["vin"]


def test_truncated_record():
    record = read(CASES / "probe.txt")
    with pytest.raises(WaveformError, match="truncated"):
        record.at("x", 7e-9)
    with pytest.raises(WaveformError, match="truncated"):
        record.mean("x", 5e-9, 6.5e-9)
