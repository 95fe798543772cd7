# ----------------------------------------------------------------------------
# test_loop.py: DC loop measures
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import as_file, loop_record, loop_time, second_order
from haadex import loop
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
    time = loop_time(3.06e-6)
    record = loop_record(second_order(time, STEP, 20e-6, 120e-6, 0.1), time)
    late = (time > STEP + 3.0e-6 - 1e-12) & (time < STEP + 3.028e-6 + 1e-12)
    record.columns["vin"] = np.where(late, record["vin"], record["vin"] + 0.05)
    assert loop.settle_mv(record, STEP) == pytest.approx(0.0, abs=0.01)


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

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
