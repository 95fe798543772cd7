# ----------------------------------------------------------------------------
# test_rx_model.py: the model in Icarus against its own parameters
# ----------------------------------------------------------------------------

import pytest

from haadex import biterrors, model
from haadex import pattern as pat

SWING = 8e-6
MEAN  = 80e-6
MID   = {"code1a": 32, "code1b": 32, "code2a": 32, "code2b": 32}

KNOWN = {
    "C_VIN":         500e-15,
    "HOLD_GAIN":     0.95,
    "HOLD_PEDESTAL": 3e-3,
    "HOLD_DELAY":    60e-12,
    "DECIDE_DELAY":  130e-12,
    "OUTPUT_DELAY":  600e-12,
    "THRESHOLD1":    0.0,
    "KICK1":         0.0,
    "THRESHOLD2":    0.0,
    "KICK2":         0.0,
    "LOOP_GAIN":     1e-3,     # the sink stands still within the record
}


def program(folder, **values):
    return model.compile_model(folder, dict(KNOWN, **values))


def test_core_figures_read_back_the_parameters(tmp_path):
    record = model.pattern_run(program(tmp_path / "build"), tmp_path / "run", pat.ERRORS, MEAN, SWING, MID)
    core = model.core_figures(record, pat.ERRORS, SWING)
    assert core.c_vin == pytest.approx(KNOWN["C_VIN"], rel=0.02)
    assert core.hold_gain == pytest.approx(KNOWN["HOLD_GAIN"], abs=0.01)
    assert core.pedestal_v == pytest.approx(KNOWN["HOLD_PEDESTAL"], abs=0.3e-3)
    assert core.hold_delay_s == pytest.approx(KNOWN["HOLD_DELAY"], abs=15e-12)
    assert core.decide_delay_s == pytest.approx(KNOWN["DECIDE_DELAY"], abs=15e-12)
    assert core.output_delay_s == pytest.approx(KNOWN["OUTPUT_DELAY"], abs=15e-12)
    assert core.errors == 0


def test_trim_shift_lowers_the_threshold(tmp_path):
    """A threshold above the step makes errors, and b - a > 0 on the same amplifier removes them."""
    build = program(tmp_path / "build", THRESHOLD1=35e-3, THRESHOLD2=35e-3,
                    LSB_LOW=0.5e-3, LSB_MID=0.5e-3, LSB_HIGH=0.5e-3)
    shifted = dict(MID, code1a=16, code1b=48, code2a=16, code2b=48)
    mid = biterrors.count(model.pattern_run(build, tmp_path / "mid", pat.ERRORS, MEAN, SWING, MID), 1.2).count
    moved = biterrors.count(model.pattern_run(build, tmp_path / "moved", pat.ERRORS, MEAN, SWING, shifted),
                            1.2).count
    assert mid > 50
    assert moved == 0


def test_each_amplifier_has_its_own_threshold(tmp_path):
    """A threshold above the step on amplifier 2 alone fails d2's ones and no d1 decision."""
    build = program(tmp_path / "build", THRESHOLD2=35e-3)
    record = model.pattern_run(build, tmp_path / "run", pat.ERRORS, MEAN, SWING, MID)
    failing = biterrors.count(record, 1.2).failing
    outputs = {pat.output(pat.ERRORS.counted_indices[number]) for number in failing}
    assert failing and outputs == {"d2"}


def test_noise_term_only_with_a_seed(tmp_path):
    build = program(tmp_path / "build", NOISE_RMS=30e-3)
    quiet = model.run_model(build, tmp_path / "quiet", ["+bits=400", f"+iswing={SWING}"])
    noisy = model.run_model(build, tmp_path / "noisy", ["+bits=400", f"+iswing={SWING}", "+noise_seed=3"])
    again = model.run_model(build, tmp_path / "again", ["+bits=400", f"+iswing={SWING}", "+noise_seed=3"])
    assert quiet["errors"] == 0
    assert noisy["errors"] > 20
    assert again["errors"] == noisy["errors"]


def test_missing_pattern_fails(tmp_path):
    with pytest.raises(model.HaadexError):
        model.run_model(program(tmp_path / "build"), tmp_path / "run", ["+pattern=nofile.txt"])


def test_garbled_pattern_fails(tmp_path):
    garbled = tmp_path / "pattern.txt"
    garbled.write_text("0 0\n1e-9 x\n")
    with pytest.raises(model.HaadexError):
        model.run_model(program(tmp_path / "build"), tmp_path / "run", [f"+pattern={garbled}"])
