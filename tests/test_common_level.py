# ----------------------------------------------------------------------------
# test_common_level.py: common-level meter and hold-node steps
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import CAPACITOR, ISWING, VSET, errors_record
from haadex import common_level
from haadex import pattern as pat
from haadex.common_level import RecordRefused
from haadex.waveform import HaadexError, Waveform, WaveformError

START, STOP = common_level.counted_window()


def level_record(vin_of_time, time=None):
    time = np.arange(0.0, 680e-9, 0.05e-9) if time is None else time
    return Waveform(time, {"vin": vin_of_time(time), "vset": np.full_like(time, VSET)})


def triangle(time):
    """The pattern's own triangle, +1 at the window start and flat over the idle bit."""
    points = pat.pwl_points(pat.ERRORS)
    fine = np.arange(0.0, 680e-9, 0.01e-9)
    symbol = np.interp(fine, *zip(*points))
    integral = np.concatenate(([0.0], np.cumsum((symbol[1:] + symbol[:-1]) / 2 * np.diff(fine))))
    return np.interp(time, fine, integral) / (pat.RUN // 2 * pat.T_BIT)


IDLE_SHIFT = pat.T_BIT      # groups after the idle bit end one bit later


# ----------------------------------------------------------------------------
# Common level
# ----------------------------------------------------------------------------

def test_counted_window():
    assert START == pytest.approx(269.05e-9)
    assert STOP == pytest.approx(671.05e-9)


@pytest.mark.parametrize("offset", [0.020, -0.020, 0.040])
def test_triangle_mean(offset):
    level = common_level.measure(level_record(lambda t: VSET + offset + 0.1 * triangle(t)))
    assert level.periods == 12
    assert level.mean_v == pytest.approx(VSET + offset, abs=1e-5)
    assert level.mean_offset_mv == pytest.approx(abs(offset) * 1e3, abs=0.01)
    # The 100 ps photocurrent edges round the peaks by up to 0.31 mV
    assert level.vin_min_v == pytest.approx(VSET + offset - 0.1, abs=4e-4)
    assert level.vin_max_v == pytest.approx(VSET + offset + 0.1, abs=4e-4)


def test_square_wave_on_an_uneven_grid():
    # 0.95 V over the first 4 counted bits of each period, 0.80 V after, sampled densely while high
    firsts = [index for group in common_level.period_groups() for index in group[:4]]
    coarse = np.arange(0.0, 680e-9, 1e-9)
    dense = np.concatenate([np.arange(pat.boundary(index), pat.end_time(index), 0.05e-9) for index in firsts])
    time = np.unique(np.concatenate((coarse, dense, [pat.boundary(i) for i in firsts],
                                     [pat.end_time(i) for i in firsts])))
    high = np.zeros_like(time, dtype=bool)
    for index in firsts:
        high |= (time >= pat.boundary(index)) & (time < pat.end_time(index))
    level = common_level.measure(level_record(lambda t: np.where(high, 0.95, 0.80), time))
    assert level.mean_v == pytest.approx(0.8375, abs=2e-3)
    assert level.vin_min_v == pytest.approx(0.80)
    assert level.vin_max_v == pytest.approx(0.95)


@pytest.mark.parametrize("drift", [8e-3, -8e-3])
def test_first_and_last_period(drift):
    slope = drift / (11 * pat.PERIOD)
    level = common_level.measure(level_record(lambda t: VSET + slope * (t - START) + 0.05 * triangle(t)))
    assert level.first_v == pytest.approx(VSET + slope * pat.PERIOD / 2, abs=1e-5)
    assert level.last_v == pytest.approx(VSET + slope * (11.5 * pat.PERIOD + IDLE_SHIFT), abs=1e-5)
    assert level.last_v - level.first_v == pytest.approx(drift * (1 + IDLE_SHIFT / (11 * pat.PERIOD)), abs=1e-5)


@pytest.mark.parametrize("drift", [12e-3, -12e-3])
def test_drifting_record_is_refused(drift):
    slope = drift / (11 * pat.PERIOD)
    with pytest.raises(RecordRefused, match="not settled"):
        common_level.measure(level_record(lambda t: VSET + slope * (t - START) + 0.05 * triangle(t)))


def bulge(height):
    """A level that leaves and returns, equal in the first and the last period."""
    middle = START + 6 * pat.PERIOD
    return lambda t: VSET + height * np.exp(-((t - middle) / (2 * pat.PERIOD)) ** 2) + 0.05 * triangle(t)


@pytest.mark.parametrize("height", [12e-3, -12e-3])
def test_bulge_between_equal_ends_is_refused(height):
    with pytest.raises(RecordRefused, match="period means span"):
        common_level.measure(level_record(bulge(height)))


@pytest.mark.parametrize("height", [8e-3, -8e-3])
def test_small_bulge_is_accepted(height):
    level = common_level.measure(level_record(bulge(height)))
    assert abs(level.last_v - level.first_v) < 1e-3
    assert level.spread_v == pytest.approx(abs(height), rel=0.1)


@pytest.mark.parametrize("offset", [0.03, -0.05])
def test_vin_outside_the_window_is_refused(offset):
    with pytest.raises(RecordRefused, match="outside"):
        common_level.measure(level_record(lambda t: VSET + offset + 0.135 * triangle(t)))


def test_excursion_before_the_window_is_not_counted():
    record = level_record(lambda t: VSET + 0.1 * triangle(t) + np.where(t < START - 1e-9, 0.3, 0.0))
    assert common_level.measure(record).vin_max_v == pytest.approx(VSET + 0.1, abs=4e-4)


def test_truncated_record_fails():
    with pytest.raises(WaveformError, match="truncated"):
        common_level.measure(level_record(lambda t: VSET + 0 * t, np.arange(0.0, 660e-9, 0.1e-9)))


def test_missing_vset_fails():
    time = np.arange(0.0, 680e-9, 0.1e-9)
    with pytest.raises(WaveformError, match="no column vset"):
        common_level.measure(Waveform(time, {"vin": np.full_like(time, VSET)}))


def test_ideal_receiver_level():
    level = common_level.measure(errors_record(offset=0.01))
    # The inserted idle bit sits at the middle of a run and is left out of its period
    assert level.mean_offset_mv == pytest.approx(10, abs=0.1)
    assert level.spread_v < 0.2e-3
    assert level.first_v == pytest.approx(VSET + 0.01, abs=1e-4)
    assert level.last_v == pytest.approx(VSET + 0.01, abs=1e-4)
    half_span = ISWING * 4 * pat.T_BIT / CAPACITOR
    assert level.vin_max_v == pytest.approx(VSET + 0.01 + half_span, abs=1e-3)
    assert level.vin_min_v == pytest.approx(VSET + 0.01 - half_span, abs=1e-3)


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def ideal():
    return errors_record()


def test_step_signs_follow_the_bits(ideal):
    steps = common_level.steps(ideal)
    step = ISWING * pat.T_BIT / CAPACITOR
    assert steps[135] == pytest.approx(-step, rel=1e-3)
    assert steps[143] == pytest.approx(step, rel=1e-3)
    assert steps[134] == pytest.approx(-step * (1 - 12.5e-3), rel=1e-3)


@pytest.mark.parametrize("capacitor, expected", [(490e-15, 70.0), (560e-15, 140.0), (980e-15, 560.0)])
def test_input_capacitance(capacitor, expected):
    record = errors_record(capacitor=capacitor)
    assert common_level.input_capacitance(record, ISWING) * 1e15 == pytest.approx(expected, abs=0.5)


def test_input_capacitance_scales_with_the_swing(ideal):
    assert common_level.input_capacitance(ideal, 2 * ISWING) * 1e15 == pytest.approx(560.0, abs=1.0)


def test_ideal_last_step_ratio(ideal):
    assert common_level.last_step_ratio(ideal) == pytest.approx(1.0, abs=2e-3)


@pytest.mark.parametrize("droop", [0.3, 0.1])
def test_last_step_ratio_with_droop(droop):
    gains = np.ones(len(pat.ERRORS.symbols))
    for run in pat.ERRORS.runs():
        for position, index in enumerate(run):
            gains[index] = 1 - droop * position / 7
    record = errors_record(gains=gains)
    expected = (1 - droop) / (1 - droop / 2)
    assert common_level.last_step_ratio(record) == pytest.approx(expected, abs=3e-3)


def test_missing_hold_node_fails(ideal):
    columns = {name: values for name, values in ideal.columns.items() if name != "xrx.xcore.v2"}
    with pytest.raises(WaveformError, match="no column xrx.xcore.v2"):
        common_level.steps(Waveform(ideal.time, columns))


def test_flat_hold_nodes_fail(ideal):
    columns = dict(ideal.columns)
    columns["xrx.xcore.v1"] = columns["xrx.xcore.v2"] = np.full_like(ideal.time, VSET)
    with pytest.raises(HaadexError, match="no step"):
        common_level.input_capacitance(Waveform(ideal.time, columns), ISWING)


def test_truncated_hold_nodes_fail():
    with pytest.raises(WaveformError, match="truncated"):
        common_level.steps(errors_record(stop=560e-9))


@pytest.mark.parametrize("delay", [0.2e-9, 0.35e-9])
def test_steps_follow_a_late_hold_edge(delay):
    # At the slow corners the hold edge comes later, and a fixed sample point reads a tracking node
    late = common_level.steps(errors_record(edge_delay=delay))
    step = ISWING * pat.T_BIT / CAPACITOR
    assert late[135] == pytest.approx(-step, rel=2e-3)
    assert late[143] == pytest.approx(step, rel=2e-3)


def test_missing_comparator_clock_fails(ideal):
    columns = {name: values for name, values in ideal.columns.items() if name != "xrx.lat2"}
    with pytest.raises(WaveformError, match="no column xrx.lat2"):
        common_level.steps(Waveform(ideal.time, columns))


def test_comparator_clock_that_never_rises_fails(ideal):
    columns = dict(ideal.columns)
    columns["xrx.lat1"] = np.zeros_like(ideal.time)
    with pytest.raises(HaadexError, match="does not rise"):
        common_level.steps(Waveform(ideal.time, columns))
