# ----------------------------------------------------------------------------
# common_level.py: input node level and per-bit steps
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from . import pattern as pat
from .waveform import HaadexError

DRIFT_LIMIT = 10e-3
VIN_LOW     = 0.69
VIN_HIGH    = 1.01

STEP_DELAY  = 0.1e-9        # after the PMOS cut-off, before lat rises and kicks
PHOTODIODE  = 420e-15
HOLD_NODES  = ("xrx.xcore.v1", "xrx.xcore.v2")


class RecordRefused(HaadexError):
    pass


# ----------------------------------------------------------------------------
# Common level
# ----------------------------------------------------------------------------

@dataclass
class CommonLevel:
    mean_v: float
    vset_v: float
    first_v: float
    last_v: float
    vin_min_v: float
    vin_max_v: float
    periods: int

    @property
    def mean_offset_mv(self):
        return abs(self.mean_v - self.vset_v) * 1e3


def counted_window(pattern=pat.ERRORS):
    return pat.boundary(pattern.first_counted), pat.end_time(pattern.last_counted)


def measure(record, pattern=pat.ERRORS):
    """Means of vin over whole pattern periods of the counted window."""
    start, stop = counted_window(pattern)
    periods = math.floor((stop - start) / pat.PERIOD + 1e-6)
    if periods < 1:
        raise HaadexError("counted window is shorter than one pattern period")
    record.need("vin", "vset")
    record.require(start, stop)

    edges = [start + number * pat.PERIOD for number in range(periods + 1)]
    means = [record.mean("vin", left, right) for left, right in zip(edges[:-1], edges[1:])]
    low, high = record.extremes("vin", start, stop)
    return check(CommonLevel(
        mean_v=float(np.mean(means)),
        vset_v=record.mean("vset", edges[0], edges[-1]),
        first_v=means[0],
        last_v=means[-1],
        vin_min_v=low,
        vin_max_v=high,
        periods=periods,
    ))


def check(level):
    """Refuse a record that has not settled or that leaves the vin window."""
    drift = abs(level.last_v - level.first_v)
    if drift > DRIFT_LIMIT:
        raise RecordRefused(f"vin mean moves {drift * 1e3:.1f} mV from the first to the last period "
                            f"(limit {DRIFT_LIMIT * 1e3:g} mV), the loop has not settled")
    if level.vin_min_v < VIN_LOW or level.vin_max_v > VIN_HIGH:
        raise RecordRefused(f"vin spans {level.vin_min_v:.3f} to {level.vin_max_v:.3f} V, "
                            f"outside {VIN_LOW} to {VIN_HIGH} V")
    return level


# ----------------------------------------------------------------------------
# Per-bit steps on the hold nodes
# ----------------------------------------------------------------------------

def steps(record, pattern=pat.ERRORS, nodes=HOLD_NODES):
    """New minus old hold node just after each counted bit's hold edge."""
    record.need(*nodes)
    first, second = nodes
    result = {}
    for index in pattern.counted_indices:
        time = pat.end_time(index) + STEP_DELAY
        new, old = (first, second) if pat.output(index) == "d1" else (second, first)
        result[index] = float(record.at(new, time) - record.at(old, time))
    return result


def unit_steps(record, pattern=pat.ERRORS, nodes=HOLD_NODES):
    """Step magnitude per second of full swing current, so edge bits compare with middle bits."""
    magnitudes = {}
    for index, step in steps(record, pattern, nodes).items():
        if step == 0:
            raise HaadexError(f"no step at bit {index}")
        magnitudes[index] = abs(step) / abs(pattern.charge_time(index))
    return magnitudes


def full_runs(pattern):
    runs = pattern.runs()
    if not runs:
        raise HaadexError("pattern has no full runs")
    return runs


def input_capacitance(record, iswing, pattern=pat.ERRORS, nodes=HOLD_NODES):
    """Receiver capacitance on vin from the first two steps of every run, in farads."""
    unit = unit_steps(record, pattern, nodes)
    early = [unit[index] for run in full_runs(pattern) for index in run[:2]]
    return iswing / float(np.mean(early)) - PHOTODIODE


def last_step_ratio(record, pattern=pat.ERRORS, nodes=HOLD_NODES):
    """Mean over runs of the last step over the run's mean step."""
    unit = unit_steps(record, pattern, nodes)
    ratios = [unit[run[-1]] / np.mean([unit[index] for index in run]) for run in full_runs(pattern)]
    return float(np.mean(ratios))
