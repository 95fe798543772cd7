# ----------------------------------------------------------------------------
# test_loop.py: DC loop measures
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import as_file, loop_record, loop_time, second_order
from haadex import loop
from haadex import pattern as pat
from haadex.waveform import HaadexError, Waveform, WaveformError, read

STEP = loop.EVENTS["step"]
STABILITY = loop.EVENTS["stability"]


def step_record(overshoot, initial=20e-6, final=120e-6, event=STEP, stop=3.06e-6, vin_offset=0.0):
    time = loop_time(stop)
    return loop_record(second_order(time, event, initial, final, overshoot), time, vin_offset)


def ramp_record(rise, initial=100e-6, final=110e-6, event=STABILITY, stop=0.65e-6):
    time = loop_time(stop)
    sink = initial + (final - initial) * np.clip((time - event) / rise, 0.0, 1.0)
    return loop_record(sink, time)


# ----------------------------------------------------------------------------
# Overshoot
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("overshoot", [0.10, 0.20])
def test_second_order_overshoot(overshoot):
    step = loop.sink_step(step_record(overshoot), STEP)
    assert step.initial == pytest.approx(20e-6, rel=1e-3)
    assert step.final == pytest.approx(120e-6, rel=1e-3)
    assert loop.overshoot_pct(step) == pytest.approx(overshoot * 100, abs=0.3)


def test_double_overshoot_reads_double():
    small = loop.overshoot_pct(loop.sink_step(step_record(0.08), STEP))
    large = loop.overshoot_pct(loop.sink_step(step_record(0.16), STEP))
    assert large / small == pytest.approx(2.0, rel=0.03)


def test_falling_step_overshoot():
    step = loop.sink_step(step_record(0.15, initial=120e-6, final=20e-6), STEP)
    assert step.change < 0
    assert loop.overshoot_pct(step) == pytest.approx(15.0, abs=0.3)


def test_monotone_step_has_no_overshoot():
    step = loop.sink_step(ramp_record(100e-9), STABILITY)
    assert loop.overshoot_pct(step) == pytest.approx(0.0, abs=1e-6)


def test_dip_against_the_step_is_not_overshoot():
    # Sink first falls by 30 % of the step, then rises without passing its final level
    time = loop_time(0.65e-6)
    after = np.clip(time - STABILITY, 0.0, None)
    sink = 100e-6 + 10e-6 * (1 - np.exp(-after / 100e-9)) - 4e-6 * after / 12e-9 * np.exp(1 - after / 12e-9)
    step = loop.sink_step(loop_record(sink, time), STABILITY)
    assert step.averages.min() < step.initial - 2e-6
    assert loop.overshoot_pct(step) == pytest.approx(0.0, abs=0.1)


def test_powerup_starts_from_zero():
    time = loop_time(3.03e-6)
    sink = second_order(time, 0.0, 0.0, 80e-6, 0.12)
    step = loop.sink_step(loop_record(sink, time), loop.EVENTS["powerup"])
    assert step.initial == 0.0
    assert loop.overshoot_pct(step) == pytest.approx(12.0, abs=0.3)


def test_clock_ripple_is_averaged_out():
    step = loop.sink_step(ramp_record(100e-9), STABILITY)
    assert step.final == pytest.approx(110e-6, rel=1e-4)
    assert step.initial == pytest.approx(100e-6, rel=1e-4)


# ----------------------------------------------------------------------------
# Rise time and settling
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rise", [100e-9, 200e-9])
def test_ramp_rise_time(rise):
    step = loop.sink_step(ramp_record(rise), STABILITY)
    assert loop.rise_ns(step) == pytest.approx(0.8 * rise * 1e9, abs=1.0)


def test_falling_ramp_rise_time():
    step = loop.sink_step(ramp_record(200e-9, initial=110e-6, final=100e-6), STABILITY)
    assert loop.rise_ns(step) == pytest.approx(160.0, abs=1.0)


@pytest.mark.parametrize("offset, expected", [(4e-3, 4.0), (-4e-3, 4.0), (8e-3, 8.0)])
def test_settle(offset, expected):
    assert loop.settle_mv(step_record(0.1, vin_offset=offset), STEP) == pytest.approx(expected, abs=0.01)


def test_settle_window_starts_three_microseconds_after_the_event():
    # The record runs on past the settle window, so that its final window stays still
    time = loop_time(3.3e-6)
    record = loop_record(second_order(time, STEP, 20e-6, 120e-6, 0.1), time)
    late = (time > STEP + 3.0e-6 - 1e-12) & (time < STEP + 3.028e-6 + 1e-12)
    record.columns["vin"] = np.where(late, record["vin"], record["vin"] + 0.05)
    assert loop.settle_mv(record, STEP) == pytest.approx(0.0, abs=0.01)


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

FINAL = loop.FINAL_PERIODS * pat.CLOCK_PERIOD


def with_light(record, light):
    """The record with the photodiode model's current as a column."""
    record.columns[loop.LIGHT] = light
    return record


def stability_record(sink_offset=0.0, step_gain=1.0, overshoot=0.15, stop=1.3e-6, mean=10e-6):
    """Settled 10 % step from the clocked state, with the light that caused it."""
    time = loop_time(stop)
    light = mean + 0.1 * mean * np.clip((time - STABILITY) / 20e-9, 0.0, 1.0)
    sink = second_order(time, STABILITY, mean + sink_offset, mean + sink_offset + 0.1 * mean * step_gain,
                        overshoot, frequency=4e6)
    return with_light(loop_record(sink, time), light)


def test_settled_stability_record_gives_known_answers():
    step = loop.sink_step(stability_record(), STABILITY)
    assert step.change == pytest.approx(1e-6, rel=1e-3)
    assert loop.overshoot_pct(step) == pytest.approx(15.0, abs=0.3)
    fine = np.arange(0.0, 400e-9, 10e-12)
    shape = second_order(fine, 0.0, 0.0, 1.0, 0.15, frequency=4e6)
    expected = (fine[np.argmax(shape >= 0.9)] - fine[np.argmax(shape >= 0.1)]) * 1e9
    assert loop.rise_ns(step) == pytest.approx(expected, abs=2.0)


def test_sink_still_moving_at_the_end_is_refused():
    # The sink creeps by 5 % of the step over the last 100 ns
    record = stability_record()
    time = record.time
    record.columns["i(vsnk)"] = record["i(vsnk)"] + 0.05e-6 * np.clip((time - (time[-1] - FINAL)) / FINAL, 0, 1)
    with pytest.raises(HaadexError, match="still moving at the end"):
        loop.sink_step(record, STABILITY)


def test_bump_inside_the_final_window_is_refused():
    # First and last period of the final window agree; a period in the middle does not
    record = stability_record()
    time = record.time
    middle = (time > time[-1] - FINAL / 2 - 8e-9) & (time < time[-1] - FINAL / 2 + 8e-9)
    record.columns["i(vsnk)"] = np.where(middle, record["i(vsnk)"] + 0.1e-6, record["i(vsnk)"])
    ends = loop.final_means(record, "i(vsnk)")
    assert ends[0] == pytest.approx(ends[-1], abs=1e-9)
    with pytest.raises(HaadexError, match="still moving at the end"):
        loop.sink_step(record, STABILITY)


def test_slow_drift_within_the_band_is_accepted():
    record = stability_record()
    time = record.time
    record.columns["i(vsnk)"] = record["i(vsnk)"] + 0.01e-6 * np.clip((time - (time[-1] - FINAL)) / FINAL, 0, 1)
    step = loop.sink_step(record, STABILITY)
    assert step.final_spread == pytest.approx(0.01e-6, rel=0.1)


def test_overshoot_refuses_an_unsettled_step():
    step = loop.sink_step(stability_record(), STABILITY)
    step.final_spread = 0.05 * abs(step.change)
    with pytest.raises(HaadexError, match="still moving"):
        loop.overshoot_pct(step)


def test_rise_refuses_an_unsettled_step():
    step = loop.sink_step(stability_record(), STABILITY)
    step.final_spread = 0.05 * abs(step.change)
    with pytest.raises(HaadexError, match="still moving"):
        loop.rise_ns(step)


def test_sink_moving_before_the_event_is_refused():
    # A start that still recovers from the operating point
    record = stability_record()
    time = record.time
    record.columns["i(vsnk)"] = record["i(vsnk)"] - 1.0e-6 * np.exp(-time / 40e-9)
    with pytest.raises(HaadexError, match="before the event"):
        loop.sink_step(record, STABILITY)


def test_large_step_allows_a_looser_start():
    # The step bench's 20 to 120 uA step from the operating point: a start that drifts by 6 % of the
    # step is accepted, one that drifts by 20 % is not
    time = loop_time(3.06e-6)
    light = 20e-6 + 100e-6 * np.clip((time - STEP) / 20e-9, 0.0, 1.0)
    base = second_order(time, STEP, 20e-6, 120e-6, 0.1)
    for drift, refused in [(6e-6, False), (20e-6, True)]:
        sink = base - drift * np.clip(time / STEP, 0.0, 1.0) * (time < STEP)
        record = with_light(loop_record(sink, time), light)
        if refused:
            with pytest.raises(HaadexError, match="before the event"):
                loop.sink_step(record, STEP)
        else:
            assert loop.overshoot_pct(loop.sink_step(record, STEP)) == pytest.approx(10.0, abs=1.0)


def test_sink_off_the_light_at_the_start_is_refused():
    # The DC operating point leaves the sink below the light: 20 % of the step here
    with pytest.raises(HaadexError, match="starts .* from the light"):
        loop.sink_step(stability_record(sink_offset=-0.2e-6), STABILITY)


def test_sink_that_misses_the_light_step_is_refused():
    with pytest.raises(HaadexError, match="for a light step of"):
        loop.sink_step(stability_record(step_gain=0.8), STABILITY)


def test_small_offset_from_the_light_is_accepted():
    step = loop.sink_step(stability_record(sink_offset=-0.02e-6), STABILITY)
    assert loop.overshoot_pct(step) == pytest.approx(15.0, abs=0.3)


def test_settle_refuses_a_moving_vin():
    record = step_record(0.1)
    time = record.time
    record.columns["vin"] = record["vin"] + 2e-3 * np.clip((time - (time[-1] - FINAL)) / FINAL, 0, 1)
    with pytest.raises(HaadexError, match="vin still moving"):
        loop.settle_mv(record, STEP)


def test_settle_refuses_a_vin_bump_inside_the_final_window():
    record = step_record(0.1, vin_offset=4e-3)
    time = record.time
    middle = (time > time[-1] - FINAL / 2 - 8e-9) & (time < time[-1] - FINAL / 2 + 8e-9)
    record.columns["vin"] = np.where(middle, record["vin"] + 3e-3, record["vin"])
    with pytest.raises(HaadexError, match="vin still moving"):
        loop.settle_mv(record, STEP)


def test_settle_accepts_a_still_offset():
    assert loop.settle_mv(step_record(0.1, vin_offset=-6e-3), STEP) == pytest.approx(6.0, abs=0.01)


def test_short_record_fails_settle():
    with pytest.raises(WaveformError, match="truncated"):
        loop.settle_mv(step_record(0.1, stop=3.0e-6), STEP)


def test_record_too_short_after_the_event():
    with pytest.raises(HaadexError, match="too short"):
        loop.sink_step(ramp_record(10e-9, stop=80e-9), STABILITY)


def test_flat_sink_fails():
    time = loop_time(0.65e-6)
    with pytest.raises(HaadexError, match="does not change"):
        loop.sink_step(loop_record(np.full_like(time, 50e-6), time, ripple=0.0), STABILITY)


def test_missing_sink_fails():
    time = loop_time(0.65e-6)
    with pytest.raises(WaveformError, match=r"no column i\(vsnk\)"):
        loop.sink_step(Waveform(time, {"vin": np.zeros_like(time)}), STABILITY)


def test_garbled_file_fails(tmp_path):
    path = as_file(ramp_record(100e-9), tmp_path / "loop.txt", {"i(vsnk)": "i(vsnk)"})
    assert loop.sink_step(read(path), STABILITY).final == pytest.approx(110e-6, rel=1e-4)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="garbled"):
        read(path)


# ----------------------------------------------------------------------------
# Power-up sweep
# ----------------------------------------------------------------------------

def powerup_ramp(reach, light=80e-6, stop=3.03e-6):
    """Sink that ramps linearly to the light and reaches 90 % of it at reach."""
    time = loop_time(stop)
    sink = light * np.clip(time / (reach / 0.9), 0.0, 1.0)
    return loop.sink_step(loop_record(sink, time), loop.EVENTS["powerup"])


@pytest.mark.parametrize("reach", [150e-9, 600e-9])
def test_reach_of_a_ramp(reach):
    assert loop.reach_ns(powerup_ramp(reach), 80e-6) == pytest.approx(reach * 1e9, abs=2.0)


def test_reach_is_read_against_the_light():
    step = powerup_ramp(300e-9)
    assert loop.reach_ns(step, 40e-6) == pytest.approx(150.0, abs=2.0)


def test_reach_without_light_fails():
    with pytest.raises(HaadexError, match="no light"):
        loop.reach_ns(powerup_ramp(300e-9), 0.0)


def test_reach_never_met_fails():
    with pytest.raises(HaadexError, match="never reaches"):
        loop.reach_ns(powerup_ramp(300e-9), 100e-6)


@pytest.mark.parametrize("ramp", [10e-9, 1e-6])
def test_supply_ramp(ramp):
    time = loop_time(3.03e-6)
    supply = 1.2 * np.clip(time / ramp, 0.0, 1.0)
    record = Waveform(time, {"vdd": supply})
    assert loop.ramp_ns(record) == pytest.approx(ramp * 1e9, rel=0.01, abs=0.3)


def test_flat_supply_fails():
    time = loop_time(1e-6)
    with pytest.raises(HaadexError, match="never rises"):
        loop.ramp_ns(Waveform(time, {"vdd": np.zeros_like(time)}))
