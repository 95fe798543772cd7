# ----------------------------------------------------------------------------
# test_biterrors.py: bit-error counter
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import VDD, as_file, errors_record
from haadex import biterrors
from haadex import pattern as pat
from haadex.waveform import Waveform, WaveformError, read


@pytest.fixture(scope="module")
def clean():
    return errors_record()


def swapped(record, first, second):
    columns = dict(record.columns)
    columns[first], columns[second] = record.columns[second], record.columns[first]
    return Waveform(record.time, columns, record.source)


def test_clean_record_has_no_errors(clean):
    result = biterrors.count(clean, VDD)
    assert (result.count, result.failing, result.checked) == (0, [], 200)


def test_known_flipped_bits():
    result = biterrors.count(errors_record(flipped=(177, 5, 100)), VDD)
    assert result.count == 3
    assert result.failing == [5, 100, 177]


def test_inverted_data_fails_every_bit():
    result = biterrors.count(errors_record(inverted=True), VDD)
    assert result.count == 200
    assert result.failing == list(range(200))


# A misplaced bit fails once at every run edge, 25 times in 200 bits

def test_pattern_sent_one_bit_late():
    late = (0,) + pat.ERRORS.symbols[:-1]
    assert biterrors.count(errors_record(sent=late), VDD).count >= 24


def test_pattern_sent_one_bit_early():
    early = pat.ERRORS.symbols[1:] + (0,)
    assert biterrors.count(errors_record(sent=early), VDD).count >= 24


def test_swapped_phases(clean):
    assert biterrors.count(swapped(clean, "d1", "d2"), VDD).count >= 24


def test_sampling_window():
    # The outputs hold a bit from 0.35 ns to 4.3 ns after its hold edge
    record = errors_record(stop=pat.ERRORS.stop_time + 4e-9)
    for latency in (0.4e-9, 4.2e-9):
        assert biterrors.count(record, VDD, latency=latency).count == 0
    assert biterrors.count(record, VDD, latency=4.5e-9).count >= 24
    assert biterrors.count(record, VDD, latency=0.2e-9).count >= 24


def test_threshold_is_half_the_supply(clean):
    assert biterrors.count(clean, 2 * VDD).count == sum(pat.ERRORS.bits) == 96
    assert biterrors.count(clean, 0.5 * VDD).count == 0


def test_truncated_record_fails():
    record = errors_record(stop=500e-9)
    with pytest.raises(WaveformError, match="truncated"):
        biterrors.count(record, VDD)


def test_missing_output_fails(clean):
    columns = {name: values for name, values in clean.columns.items() if name != "d2"}
    with pytest.raises(WaveformError, match="no column d2"):
        biterrors.count(Waveform(clean.time, columns), VDD)


def test_from_file(clean, tmp_path):
    path = as_file(clean, tmp_path / "errors.txt")
    assert biterrors.count(read(path), VDD).count == 0


def test_garbled_file_fails(clean, tmp_path):
    path = as_file(clean, tmp_path / "errors.txt")
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000][:60]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="garbled"):
        read(path)


def test_sample_times_follow_the_hold_edges():
    times = np.array(biterrors.sample_times())
    assert times[0] == pytest.approx(pat.boundary(135) + 2e-9)
    assert np.all(np.diff(times) >= 2e-9 - 1e-15)
    assert times[100] - times[99] == pytest.approx(4e-9)
