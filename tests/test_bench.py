# ----------------------------------------------------------------------------
# test_bench.py: start state, trim shift and bisection of the command benches
# ----------------------------------------------------------------------------

import math

import pytest

from haadex import bench


def test_shift_moves_the_amplifiers_apart():
    shift = bench.Shift(balance=3, lsb_mv=0.5, noise_mv=9.0, codes=26)
    params = shift.params()
    assert params["code1b"] - params["code1a"] == 3 + 26
    assert params["code2b"] - params["code2a"] == 3 - 26
    assert shift.shift_mv == pytest.approx(13.0)


def test_shift_outside_the_trim_range_fails():
    with pytest.raises(bench.HaadexError, match="outside"):
        bench.Shift(balance=50, lsb_mv=0.5, noise_mv=9.0, codes=20).params()


@pytest.mark.parametrize("results, expected", [
    ([(3.0, 2), (3.5, 0), (4.0, 0)], (3.0, 3.5)),
    ([(4.0, 0), (3.5, 0), (3.0, 2)], (3.0, 3.5)),
    ([(3.0, 5), (3.5, 1), (4.0, 1)], (4.0, 6.0)),
])
def test_narrow(results, expected):
    assert bench.narrow(0.0, 6.0, results) == expected


def test_first_trials_straddle_the_estimate():
    swings = bench.trial_swings(0.0, 6.0, 3.6, first_round=True)
    assert swings == pytest.approx([3.24, 3.6, 3.96])
    assert bench.trial_swings(3.24, 3.6, 3.6, first_round=False) == pytest.approx([3.33, 3.42, 3.51])


def test_step_per_microamp():
    # 2 ns of 1 uA on 540 fF
    assert bench.STEP_MV_PER_UA == pytest.approx(3.7037, rel=1e-4)
    assert math.isfinite(bench.STEP_MV_PER_UA)


@pytest.mark.parametrize("drift", [3e-3, -5e-3])
def test_start_drift_over_one_period(drift):
    import numpy as np
    from conftest import errors_record
    from haadex import pattern as pat
    from haadex.waveform import Waveform

    ideal = errors_record(stop=90e-9)
    start = bench.CHECK_PERIOD[0]
    columns = dict(ideal.columns)
    columns["vin"] = columns["vin"] + drift * (ideal.time - start) / pat.PERIOD
    assert bench.start_drift(Waveform(ideal.time, columns)) == pytest.approx(drift, abs=2e-4)


def test_start_drift_of_a_short_record_fails():
    from conftest import errors_record
    from haadex.waveform import WaveformError
    with pytest.raises(WaveformError, match="truncated"):
        bench.start_drift(errors_record(stop=70e-9))


SLOPE = -0.57e-3            # open-loop sink slope at typ, held current over control voltage


def test_first_move_raises_the_sink_when_vin_rises():
    # 0.57 mS for 32 ns on 540 fF is 33.8 mV of drift for each mV across Cz
    move = bench.start_move([(0.277, 10e-3)], SLOPE)
    assert move == pytest.approx(10e-3 / 33.78, rel=1e-3)
    assert bench.start_move([(0.277, -10e-3)], SLOPE) == pytest.approx(-move)


def test_secant_near_the_model_is_used():
    history = [(0.2770, 10e-3), (0.2772, 2e-3)]       # 40 mV a mV, within 3x of 33.8
    assert bench.start_move(history, SLOPE) == pytest.approx(2e-3 / 40, rel=1e-6)


@pytest.mark.parametrize("second", [(0.2772, 9.9e-3), (0.2772, 12e-3)])
def test_flat_or_backward_secant_falls_back_to_the_model(second):
    history = [(0.2770, 10e-3), second]
    assert bench.start_move(history, SLOPE) == pytest.approx(second[1] / 33.78, rel=1e-3)
