# ----------------------------------------------------------------------------
# test_worst_seed.py: in-run trim search and its read-back checks
# ----------------------------------------------------------------------------

import math

import pytest

from haadex import pattern as pat
from haadex import trim
from haadex import worst_seed as worst
from haadex.waveform import HaadexError

from conftest import CASES

VDD  = 1.2
HIGH = 1.2
LOW  = 1.2e-5


def bisection(threshold):
    """Codes tried and decisions of an amplifier whose inp wins from `threshold` up."""
    low, high, path = trim.LOW, trim.HIGH, []
    for _ in range(worst.CODE_STEPS):
        code = math.floor((low + high) / 2)
        won = code >= threshold
        path.append((code, won))
        low, high = (low, code) if won else (code, high)
    return path


def trial_log(first, second, split=()):
    """Trial lines as the bench echoes them, for two amplifier thresholds."""
    lines = ["Circuit: Haadex worst seed", ""]
    for number, ((code1, won1), (code2, won2)) in enumerate(zip(bisection(first), bisection(second)), 1):
        level1, level2 = (HIGH if won1 else LOW), (HIGH if won2 else LOW)
        earlier1 = (LOW if won1 else HIGH) if number in split else level1
        lines.append(f"trial {number}: code1 {code1} d1 {earlier1} {level1} code2 {code2} d2 {level2} {level2}")
    return "\n".join(lines) + "\n"


def probe_values(prefix, vdd, vpd, temp):
    return {f"{prefix}_vdd": vdd, f"{prefix}_vpd": vpd, f"{prefix}_clock_v": vdd - 4e-3, f"{prefix}_temp": temp}


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(5, -13), (0, 0), (-60, 60), (33, -40)])
def test_codes_known_answer(first, second):
    found = worst.trials(trial_log(first, second))
    assert worst.search_codes(found, VDD) == (first, second)
    assert worst.split_trials(found, VDD) == 0


def test_case_file_from_a_typ_run():
    found = worst.trials((CASES / "worst_seed_trials.log").read_text())
    assert worst.search_codes(found, VDD) == (7, -25)
    assert worst.split_trials(found, VDD) == 1


def test_last_decision_counts_and_split_is_counted():
    found = worst.trials(trial_log(5, -13, split=(2, 5)))
    assert worst.search_codes(found, VDD) == (5, -13)
    assert worst.split_trials(found, VDD) == 2


@pytest.mark.parametrize("threshold", [trim.HIGH + 1, trim.LOW])
def test_untried_edge_is_refused(threshold):
    found = worst.trials(trial_log(threshold, 0))
    with pytest.raises(HaadexError, match="untried edge"):
        worst.search_codes(found, VDD)


def test_code_off_the_bisection_is_refused():
    text = trial_log(5, -13).replace("trial 4: code1 6 ", "trial 4: code1 7 ")
    with pytest.raises(HaadexError, match="bisection's next"):
        worst.search_codes(worst.trials(text), VDD)


def test_garbled_trials_are_refused():
    with pytest.raises(HaadexError, match="unreadable"):
        worst.trials(trial_log(5, -13).replace("code2 -14 d2", "code2 -14 d2 1.2 d2", 1))
    with pytest.raises(HaadexError, match="not a number"):
        worst.trials(trial_log(5, -13).replace("d1 1.2 1.2", "d1 nan 1.2", 1))
    with pytest.raises(HaadexError, match="whole number"):
        worst.trials(trial_log(5, -13).replace("code2 -1 ", "code2 -1.5 ", 1))


def test_missing_trial_is_refused():
    lines = [line for line in trial_log(5, -13).splitlines() if not line.startswith("trial 6:")]
    with pytest.raises(HaadexError, match="expected trials"):
        worst.trials("\n".join(lines))
    with pytest.raises(HaadexError, match="expected trials"):
        worst.trials("")


# ----------------------------------------------------------------------------
# Read-back and control text
# ----------------------------------------------------------------------------

def test_probes_known_answer():
    values = probe_values("run", 1.08, 1.08, 125.0)
    assert worst.probes(values, "run", 1.08, 1.08, 125) == values


@pytest.mark.parametrize("name, value", [("run_vdd", 1.2), ("run_vpd", 1.2), ("run_clock_v", 1.0), ("run_temp", 27.0)])
def test_probe_that_did_not_move_is_refused(name, value):
    values = probe_values("run", 1.08, 1.08, 125.0)
    values[name] = value
    with pytest.raises(HaadexError, match=name):
        worst.probes(values, "run", 1.08, 1.08, 125)


def test_missing_probe_is_refused():
    values = probe_values("trim", 1.2, 1.2, 27.0)
    del values["trim_temp"]
    with pytest.raises(HaadexError, match="missing trim_temp"):
        worst.probes(values, "trim", 1.2, 1.2, 27)


def test_read_times_are_the_last_decisions():
    reads = worst.read_times(24e-9, 2)
    assert reads["d1"] == pytest.approx([17.05e-9, 21.05e-9])
    assert reads["d2"] == pytest.approx([19.05e-9, 23.05e-9])
    assert all(pat.output(round((moment - 2e-9 - pat.T0) / pat.T_BIT) - 1) == "d1" for moment in reads["d1"])
    with pytest.raises(HaadexError):
        worst.read_times(6e-9, 2)


def test_control_trims_at_nominal_then_runs_at_corner():
    text = worst.control(1.08, 1.08, 125)
    search = text.index('echo "search_code1 = $k1hi"')
    assert text.index("option temp=27") < text.index("alter vdd dc = 1.2") < search
    assert search < text.index("option temp=125") < text.index("alter vdd dc = 1.08") < text.index("$&pattern_stop")
    assert "alter v.xclock.vclk_p pulse = [ 0 1.08 1n" in text
    assert "alter v.xt2b.vbit5 dc = $&trim_pin" in text


def test_lead_body_has_no_control_section():
    body = worst.lead_body()
    assert ".control" not in body and "shold" in body and "bench_temp" in body
