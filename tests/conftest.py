# ----------------------------------------------------------------------------
# conftest.py: synthetic bench records with known answers
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from haadex import pattern as pat
from haadex.waveform import Waveform

CASES = Path(__file__).resolve().parent / "cases"

VDD       = 1.2
VSET      = 0.85
ISWING    = 8e-6
CAPACITOR = 490e-15         # photodiode plus 70 fF of receiver load
GRID      = 50e-12          # every pattern and output corner lies on this grid
OUTPUT_DELAY = 0.3e-9
OUTPUT_EDGE  = 50e-12
NON_OVERLAP  = 0.5e-9
LAT_DELAY    = 0.125e-9     # comparator clock after the hold edge


# ----------------------------------------------------------------------------
# Writer in the ngspice wrdata layout
# ----------------------------------------------------------------------------

def write_record(path, time, columns):
    """Write columns as ngspice does with wr_vecnames and wr_singlescale."""
    names = ["time"] + list(columns)
    data = np.column_stack([time] + [columns[name] for name in columns])
    header = "".join(f" {name:<15}" for name in names)
    rows = [" ".join(f"{value: .8e}" for value in row) for row in data]
    Path(path).write_text(header + "\n" + "\n".join(" " + row for row in rows) + "\n")
    return Path(path)


def as_file(record, path, names=None):
    """Write a Waveform with its columns renamed to ngspice vector names."""
    names = names or {}
    columns = {names.get(name, f"v({name})"): values for name, values in record.columns.items()}
    return write_record(path, record.time, columns)


# ----------------------------------------------------------------------------
# Errors bench record
# ----------------------------------------------------------------------------

def integrate(time, current, capacitor):
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    return charge / capacitor


def bit_index(time):
    return np.floor((time - pat.T0) / pat.T_BIT + 1e-6).astype(int)


def hold_node(time, vin, parity, delay=0.0):
    """Ideal sampler node that holds on edges of the given parity (0 for v2, 1 for v1)."""
    last = bit_index(time - delay)
    edge = np.where((last - parity) % 2 == 0, last, last - 1)
    held = (edge >= 0) & (time < pat.boundary(edge + 1) + delay + NON_OVERLAP)
    return np.where(held, np.interp(pat.boundary(edge) + delay, time, vin), vin)


def phase_wave(time, parity, delay=0.0):
    """phi_b high from each hold edge of the given parity for the non-overlap."""
    last = bit_index(time - delay)
    edge = np.where((last - parity) % 2 == 0, last, last - 1)
    start = pat.boundary(edge) + delay
    # a femtosecond of slack, so float rounding puts no edge a grid step late
    high = (edge >= 0) & (time >= start - 1e-15) & (time < start + NON_OVERLAP - 1e-15)
    return VDD * high


def lat_wave(time, parity, delay=0.0):
    """Comparator clock high from LAT_DELAY after its hold edge to the next hold edge's."""
    last = bit_index(time - delay - LAT_DELAY)
    return VDD * (((last - parity) % 2 == 0) & (last >= 0))


def output_wave(time, events):
    """NRZ output from (switch time, level) events with linear edges."""
    points, level = [(0.0, 0.0)], 0.0
    for moment, target in sorted(events):
        points += [(moment, level), (moment + OUTPUT_EDGE, target)]
        level = target
    times, values = zip(*points)
    return np.interp(time, times, values)


def errors_record(pattern=pat.ERRORS, offset=0.0, capacitor=CAPACITOR, gains=None, sent=None,
                  inverted=False, flipped=(), drift=0.0, stop=None, edge_delay=0.0):
    """Ideal receiver: integrated photocurrent on vin, ideal hold nodes, NRZ d1 and d2."""
    stop = pattern.stop_time if stop is None else stop
    time = np.arange(0.0, stop + GRID / 2, GRID)
    points = pat.pwl_points(pattern)
    current = ISWING * np.interp(time, *zip(*points))
    if gains is not None:
        index = np.clip(bit_index(time), 0, len(gains) - 1)
        current = current * np.where(bit_index(time) >= 0, np.asarray(gains)[index], 1.0)
    vin = VSET + offset + integrate(time, current, capacitor) + drift * time / stop

    sent = pattern.symbols if sent is None else sent
    flipped_indices = {pattern.counted_indices[number] for number in flipped}
    events = {"d1": [], "d2": []}
    for index, symbol in enumerate(sent):
        if symbol == 0:
            continue
        level = pat.bit(symbol) ^ inverted ^ (index in flipped_indices)
        events[pat.output(index)].append((pat.end_time(index) + OUTPUT_DELAY, VDD * level))

    columns = {
        "vin": vin,
        "vset": np.full_like(time, VSET),
        "d1": output_wave(time, events["d1"]),
        "d2": output_wave(time, events["d2"]),
        "xrx.xcore.v1": hold_node(time, vin, 1, edge_delay),
        "xrx.xcore.v2": hold_node(time, vin, 0, edge_delay),
        "xrx.phi1_b": phase_wave(time, 1, edge_delay),
        "xrx.phi2_b": phase_wave(time, 0, edge_delay),
        "xrx.lat1": lat_wave(time, 1, edge_delay),
        "xrx.lat2": lat_wave(time, 0, edge_delay),
    }
    return Waveform(time, columns, source="synthetic errors record")


# ----------------------------------------------------------------------------
# Loop bench record
# ----------------------------------------------------------------------------

def second_order(time, event, initial, final, overshoot, frequency=2e6):
    """Underdamped step response whose first peak exceeds final by overshoot (a fraction)."""
    zeta = -np.log(overshoot) / np.sqrt(np.pi ** 2 + np.log(overshoot) ** 2)
    omega = 2 * np.pi * frequency
    damped = omega * np.sqrt(1 - zeta ** 2)
    after = np.clip(time - event, 0.0, None)
    shape = 1 - np.exp(-zeta * omega * after) * (np.cos(damped * after)
                                                 + zeta / np.sqrt(1 - zeta ** 2) * np.sin(damped * after))
    return initial + (final - initial) * shape


def loop_record(sink, time, vin_offset=0.0, ripple=0.3):
    """Loop bench columns around a sink current, with clock ripple on the sink and on vin."""
    clock = np.sin(2 * np.pi * time / pat.CLOCK_PERIOD)
    amplitude = ripple * (np.max(sink) - np.min(sink))
    columns = {
        "vin": VSET + vin_offset + 5e-3 * clock,
        "vset": np.full_like(time, VSET),
        "i(vsnk)": sink + amplitude * clock,
    }
    return Waveform(time, columns, source="synthetic loop record")


def loop_time(stop, step=0.25e-9):
    return np.arange(0.0, stop + step / 2, step)


@pytest.fixture
def empty_home(tmp_path, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    return home
