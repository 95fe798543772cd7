# ----------------------------------------------------------------------------
# test_latency.py: hold edge to output latency
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import GRID, OUTPUT_EDGE, VDD, as_file, output_wave
from haadex import latency
from haadex import pattern as pat
from haadex.waveform import HaadexError, Waveform, WaveformError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def latency_record(rising_delay, falling_delay, stop=None, stuck=None):
    pattern = pat.LATENCY
    stop = pattern.stop_time if stop is None else stop
    time = np.arange(0.0, stop + GRID / 2, GRID / 5)
    events = {"d1": [], "d2": []}
    for index, symbol in enumerate(pattern.symbols):
        if symbol:
            delay = rising_delay if symbol > 0 else falling_delay
            events[pat.output(index)].append((pat.end_time(index) + delay, VDD * pat.bit(symbol)))
    columns = {name: output_wave(time, events[name]) for name in events}
    if stuck:
        columns[stuck] = np.zeros_like(time)
    return Waveform(time, columns, source="synthetic latency record")


def test_toggling_bits():
    bits = latency.toggling_bits()
    assert len(bits) == 8
    assert bits[:2] == [pat.LATENCY.first_counted, pat.LATENCY.first_counted + 1]


def test_equal_delays():
    record = latency_record(300e-12, 300e-12)
    expected = 300e-12 + OUTPUT_EDGE / 2
    assert np.allclose(latency.latencies(record, VDD), expected, atol=1e-13)
    assert latency.mean_latency_ps(record, VDD) == pytest.approx(325.0, abs=0.1)


@pytest.mark.parametrize("rising, falling", [(280e-12, 360e-12), (360e-12, 280e-12)])
def test_unequal_edges(rising, falling):
    record = latency_record(rising, falling)
    values = latency.latencies(record, VDD)
    assert min(values) == pytest.approx(280e-12 + 25e-12, abs=1e-13)
    assert max(values) == pytest.approx(360e-12 + 25e-12, abs=1e-13)
    assert latency.mean_latency_ps(record, VDD) == pytest.approx(345.0, abs=0.1)


def test_threshold_is_half_the_supply():
    # At a quarter of the swing a 50 ps edge crosses 12.5 ps early when rising, late when falling
    record = latency_record(300e-12, 300e-12)
    values = np.array(latency.latencies(record, VDD / 2)) * 1e12
    rising = np.array([pat.LATENCY.symbols[index] > 0 for index in latency.toggling_bits()])
    assert np.allclose(values[rising], 312.5, atol=0.1)
    assert np.allclose(values[~rising], 337.5, atol=0.1)


@pytest.mark.parametrize("means, expected", [
    ([310.0, 350.0], 40.0), ([350.0, 310.0], 40.0), ([330.0, 300.0, 345.0], 45.0),
])
def test_spread(means, expected):
    assert latency.spread_ps(means) == pytest.approx(expected)


def test_spread_needs_two_values():
    with pytest.raises(HaadexError):
        latency.spread_ps([320.0])


def test_truncated_record_fails():
    with pytest.raises(WaveformError, match="truncated"):
        latency.latencies(latency_record(300e-12, 300e-12, stop=150e-9), VDD)


def test_missing_output_fails():
    record = latency_record(300e-12, 300e-12)
    del record.columns["d1"]
    with pytest.raises(WaveformError, match="no column d1"):
        latency.latencies(record, VDD)


def test_stuck_output_fails():
    with pytest.raises(HaadexError, match="does not switch"):
        latency.latencies(latency_record(300e-12, 300e-12, stuck="d2"), VDD)


def test_command_prints_the_spread(tmp_path):
    first = as_file(latency_record(300e-12, 300e-12), tmp_path / "low.txt")
    second = as_file(latency_record(330e-12, 350e-12), tmp_path / "high.txt")
    env = {"PATH": os.environ["PATH"], "HOME": str(tmp_path), "SIGNOFF_VDD": "1.2"}
    result = subprocess.run([sys.executable, "-m", "haadex.latency", str(first), str(second)],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "spread_ps = 40.00"

    result = subprocess.run([sys.executable, "-m", "haadex.latency", str(first), str(tmp_path / "gone.txt")],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
