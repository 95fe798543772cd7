# ----------------------------------------------------------------------------
# test_bench.py: trim shift and bisection of the command benches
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
    # 2 ns of 1 uA on 600 fF
    assert bench.STEP_MV_PER_UA == pytest.approx(3.3333, rel=1e-4)
    assert math.isfinite(bench.STEP_MV_PER_UA)
