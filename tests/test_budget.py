# ----------------------------------------------------------------------------
# test_budget.py: error budget of the per-bit step
# ----------------------------------------------------------------------------

import math

import pytest

from haadex import budget
from haadex.waveform import HaadexError

FIGURES = {
    "c_vin_ff":       500.0,
    "hold_gain":      0.99,
    "threshold1_mv":  -4.0,
    "threshold2_mv":  -2.0,
    "kick1_mv":       0.3,
    "kick2_mv":       -1.2,
    "droop_ua":       -0.4,
    "balance_code":   -3,
    "lsb_085_mv":     0.5,
    "noise_shift_mv": 12.0,
}


def test_known_budget_at_6u():
    result = budget.split(FIGURES, 6.0)
    # 6 uA for 2 ns on 500 fF is 24 mV, times the hold gain
    assert result.step_mv == pytest.approx(23.76)
    assert result.offset_mv == pytest.approx(4.0)
    # balance -3 codes of 0.5 mV: thresholds -4 and -2 mV leave 2.5 and 0.5 mV
    assert result.threshold_mv == pytest.approx(2.5)
    assert result.kick_mv == pytest.approx(1.2)
    assert result.injection_mv == pytest.approx(0.24)
    # 0.4 uA over an 8 uA run scales to 0.3 uA at 6 uA: 1.2 mV on 500 fF
    assert result.droop_mv == pytest.approx(1.2)
    assert result.margin_mv == pytest.approx(23.76 - 4.0 - 2.5 - 1.2 - 0.24 - 1.2 - 12.0)


def test_thresholds_in_both_orders():
    swapped = dict(FIGURES, threshold1_mv=FIGURES["threshold2_mv"], threshold2_mv=FIGURES["threshold1_mv"])
    assert budget.split(swapped, 8.0).threshold_mv == budget.split(FIGURES, 8.0).threshold_mv == pytest.approx(2.5)
    kicks = dict(FIGURES, kick1_mv=-1.2, kick2_mv=0.3)
    assert budget.split(kicks, 8.0).kick_mv == pytest.approx(1.2)


def test_margin_grows_with_the_swing():
    low, high = budget.split(FIGURES, 6.0), budget.split(FIGURES, 8.0)
    assert high.step_mv == pytest.approx(low.step_mv * 8 / 6)
    assert high.margin_mv > low.margin_mv
    assert set(high.figures()) == {f"{name}_8u_mv" for name in
                                   ("step", "offset", "threshold", "kick", "injection", "droop", "noise", "margin")}


@pytest.mark.parametrize("name", ["c_vin_ff", "noise_shift_mv", "threshold2_mv"])
def test_missing_input_fails(name):
    values = {key: value for key, value in FIGURES.items() if key != name}
    with pytest.raises(HaadexError, match=name):
        budget.split(values, 6.0)


@pytest.mark.parametrize("name, value", [("c_vin_ff", -500.0), ("hold_gain", 2.0), ("kick1_mv", math.nan),
                                         ("lsb_085_mv", 0.0)])
def test_bad_input_fails(name, value):
    with pytest.raises(HaadexError):
        budget.split(dict(FIGURES, **{name: value}), 6.0)


def test_parse_reads_figures_and_refuses_a_garbled_line(tmp_path):
    text = "* a comment = not read\nc_vin_ff = 585.6\nhold_gain = 0.998\n"
    assert budget.parse(text) == {"c_vin_ff": 585.6, "hold_gain": 0.998}
    with pytest.raises(HaadexError, match="line 2"):
        budget.parse("c_vin_ff = 585.6\nhold_gain = 0.9x98\n")


def test_main_refuses_a_truncated_figures_file(tmp_path, capsys):
    path = tmp_path / "model.txt"
    path.write_text("c_vin_ff = 585.6\nhold_gain = 0.998\n")
    assert budget.main([str(path)]) == 1
    assert "missing" in capsys.readouterr().err
