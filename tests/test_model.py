# ----------------------------------------------------------------------------
# test_model.py: block figures and runs of the model bench
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from haadex import model
from haadex import pattern as pat
from haadex.waveform import HaadexError, Waveform, read

from conftest import GRID, CAPACITOR, ISWING, LAT_DELAY, OUTPUT_DELAY, OUTPUT_EDGE, VSET, as_file, errors_record

# ----------------------------------------------------------------------------
# Loop record with a known response
# ----------------------------------------------------------------------------

PROPORTIONAL = 9e-6
GAIN         = 40.0
LAG          = 10e-9
DRAIN        = 25e-15


def loop_drive(time):
    """vin - vset as benches/model_loop.sp drives it, from the release."""
    release, run, step = model.RELEASE, 28e-3, 20e-3
    points = [(0, 0), (release + 60e-9, 0), (release + 60.1e-9, step), (release + 180e-9, step),
              (release + 180.1e-9, 0), (release + 280e-9, 0), (release + 288e-9, 4 * run),
              (release + 304e-9, -4 * run), (release + 320e-9, 4 * run), (release + 336e-9, -4 * run),
              (release + 344e-9, 0), (release + 350e-9, 0)]
    return np.interp(time, *zip(*points))


def loop_record(proportional=PROPORTIONAL, gain=GAIN, lag=LAG, ripple=0.5e-6):
    """Sink of a type-2 loop with a lag, the drain current of its own capacitance and clock ripple."""
    time = np.arange(0.0, 550e-9, 20e-12)
    error = loop_drive(time)
    slow = model.lagged(time, error, lag)
    sink = 80e-6 + proportional * slow + gain * model.integral(time, slow, model.STEP_SPAN[0])
    sink = sink + DRAIN * np.gradient(error, time) + ripple * np.sin(2 * np.pi * time / pat.T_BIT)
    columns = {"vin": VSET + error, "vset": np.full_like(time, VSET), "i(vsnk)": sink}
    return Waveform(time, columns, source="synthetic loop record")


def test_loop_fit_known_answer():
    loop = model.loop_fit(loop_record())
    assert loop.proportional == pytest.approx(PROPORTIONAL, rel=0.08)
    assert loop.gain == pytest.approx(GAIN, rel=0.1)
    assert loop.lag_s == pytest.approx(LAG, abs=2e-9)
    assert loop.zero_hz == pytest.approx(GAIN / (2 * math.pi * PROPORTIONAL), rel=0.15)
    assert loop.residual < 0.1


def test_loop_fit_droop_follows_the_proportional_path():
    low = model.loop_fit(loop_record(lag=0)).droop_a
    high = model.loop_fit(loop_record(lag=0, proportional=2 * PROPORTIONAL)).droop_a
    assert low == pytest.approx(PROPORTIONAL * 7 * 28e-3, rel=0.1)
    assert high == pytest.approx(2 * low, rel=0.1)


def test_loop_fit_sees_a_doubled_gain():
    loop = model.loop_fit(loop_record(proportional=2 * PROPORTIONAL, gain=2 * GAIN))
    assert loop.proportional == pytest.approx(2 * PROPORTIONAL, rel=0.08)
    assert loop.gain == pytest.approx(2 * GAIN, rel=0.1)


def test_loop_fit_refuses_a_sink_that_falls_with_vin():
    with pytest.raises(model.FitError):
        model.loop_fit(loop_record(proportional=-PROPORTIONAL, gain=-GAIN))


def test_loop_fit_refuses_noise():
    record = loop_record()
    rng = np.random.default_rng(1)
    record.columns["i(vsnk)"] = record.columns["i(vsnk)"] + 0.3e-6 * rng.standard_normal(record.time.size)
    record.columns["i(vsnk)"] += np.where(record.time > model.STEP_SPAN[1], 0.4e-6, 0.0)
    with pytest.raises(model.FitError):
        model.loop_fit(record)


def test_loop_fit_refuses_a_short_record():
    record = loop_record()
    keep = record.time < model.STEP_SPAN[1]
    short = Waveform(record.time[keep], {name: values[keep] for name, values in record.columns.items()})
    with pytest.raises(HaadexError):
        model.loop_fit(short)


def test_loop_fit_needs_the_sink():
    record = loop_record()
    del record.columns["i(vsnk)"]
    with pytest.raises(HaadexError):
        model.loop_fit(record)


# ----------------------------------------------------------------------------
# Core record: the ideal receiver of conftest
# ----------------------------------------------------------------------------

def test_core_figures_known_answer():
    core = model.core_figures(errors_record(), pat.ERRORS, ISWING)
    assert core.c_vin == pytest.approx(CAPACITOR, rel=0.01)
    assert core.hold_gain == pytest.approx(1.0, abs=0.01)
    assert core.pedestal_v == pytest.approx(0.0, abs=0.1e-3)
    # The synthetic phase steps land on the 50 ps grid, so their crossing reads half a grid step early,
    # and the delays that count from the hold edge read half a step long.
    assert core.hold_delay_s == pytest.approx(pat.T0 - model.CLOCK_MID - GRID / 2, abs=5e-12)
    assert core.decide_delay_s == pytest.approx(LAT_DELAY + GRID / 2, abs=5e-12)
    assert core.output_delay_s == pytest.approx(OUTPUT_DELAY + OUTPUT_EDGE / 2 + GRID / 2, abs=5e-12)
    assert core.errors == 0


def test_core_figures_pedestal_and_gain():
    record = errors_record()
    for name in ("xrx.xcore.v1", "xrx.xcore.v2"):
        record.columns[name] = VSET + 0.9 * (record.columns[name] - VSET) + 2e-3
    core = model.core_figures(record, pat.ERRORS, ISWING)
    assert core.hold_gain == pytest.approx(0.9, abs=0.01)
    assert core.pedestal_v == pytest.approx(2e-3, abs=0.1e-3)


def test_core_figures_half_capacitance():
    core = model.core_figures(errors_record(capacitor=CAPACITOR / 2), pat.ERRORS, ISWING)
    assert core.c_vin == pytest.approx(CAPACITOR / 2, rel=0.01)


def test_core_figures_count_a_wrong_decision():
    assert model.core_figures(errors_record(flipped=(3,)), pat.ERRORS, ISWING).errors == 1


def test_core_figures_refuse_inverted_decisions():
    with pytest.raises(HaadexError):
        model.core_figures(errors_record(inverted=True), pat.ERRORS, ISWING)


def test_core_figures_refuse_a_truncated_record(tmp_path):
    record = errors_record(stop=pat.ERRORS.stop_time / 2)
    with pytest.raises(HaadexError):
        model.core_figures(record, pat.ERRORS, ISWING)


def test_core_figures_refuse_a_garbled_file(tmp_path):
    path = as_file(errors_record(), tmp_path / "core.txt")
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(HaadexError):
        model.core_figures(read(path), pat.ERRORS, ISWING)


# ----------------------------------------------------------------------------
# Threshold, parameters, sources, bisection
# ----------------------------------------------------------------------------

def test_threshold_known_answer():
    threshold = model.threshold_figures({"threshold_mv": -1.5, "threshold_held_mv": -1.0}, 0.98)
    assert threshold.held_v == pytest.approx(-1.0e-3)
    assert threshold.kick_v == pytest.approx(-0.98 * 1.5e-3 + 1.0e-3)


@pytest.mark.parametrize("values", [{"threshold_mv": -1.5}, {"threshold_held_mv": -1.0},
                                    {"threshold_mv": float("nan"), "threshold_held_mv": -1.0}])
def test_threshold_missing_figure_fails(values):
    with pytest.raises(HaadexError):
        model.threshold_figures(values, 1.0)


def test_include_refuses_a_non_finite_parameter():
    with pytest.raises(HaadexError):
        model.include_text({"C_VIN": float("nan")})
    assert "defparam dut.C_VIN" in model.include_text({"C_VIN": 5.7e-13})


def test_netlist_sources(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* The cells of bench model\n* sampler, extracted by Magic\n.subckt sampler a b\n"
                    ".ends\n* dc_loop\n.subckt dc_loop a b\n* bias node\n.ends\n")
    assert model.netlist_sources(path) == {"sampler": "extracted", "dc_loop": "schematic"}


def test_source_text_groups_cells():
    sources = {"sampler": "extracted", "dc_loop": "schematic", "sense_amp": "extracted"}
    assert model.source_text(sources, ["sampler", "dc_loop", "sense_amp", "bias"]) == \
        "extracted sampler, sense_amp; schematic dc_loop; missing from the netlist: bias"


def test_bisect_finds_the_edge():
    edge = 4.3e-6
    passing, failing = model.bisect(lambda swing: swing < edge)
    assert failing < edge <= passing
    assert passing - failing <= model.SENS_RESOLUTION * passing


def test_bisect_refuses_errors_at_the_ceiling():
    with pytest.raises(HaadexError):
        model.bisect(lambda swing: 1)


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model.shutil, "which", lambda tool: None)
    with pytest.raises(HaadexError, match="not installed"):
        model.compile_model(tmp_path, {"C_VIN": 5.7e-13})


@pytest.mark.parametrize("amplifier, outputs, read", [(1, "o1p", "11.55n"), (2, "o2p", "13.55n")])
def test_threshold_control_reads_its_own_amplifier(amplifier, outputs, read):
    text = model.threshold_control(amplifier)
    assert f"find v({outputs}) at={read}" in text
    new = model.NODES[amplifier][1]
    assert f"meas tran vnew find v({new})" in text
