# ----------------------------------------------------------------------------
# common_level.py: input node level and per-bit steps
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from . import pattern as pat
from .latency import crossing_time
from .waveform import HaadexError

DRIFT_LIMIT = 10e-3
VIN_LOW     = 0.69
VIN_HIGH    = 1.01

PHOTODIODE  = 420e-15
HOLD_NODES  = ("xrx.xcore.v1", "xrx.xcore.v2")
EDGE_NODES  = {"d1": ("xrx.phi1_b", "xrx.lat1"), "d2": ("xrx.phi2_b", "xrx.lat2")}
EDGE_SEARCH = 1e-9          # window for a corner's edges after the nominal hold edge
LAT_START   = 0.1           # of the rail, where the comparator clock starts to rise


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
    period_means: tuple = ()

    @property
    def spread_v(self):
        """Largest difference between any two period means."""
        means = self.period_means or (self.first_v, self.last_v)
        return max(means) - min(means)

    @property
    def mean_offset_mv(self):
        return abs(self.mean_v - self.vset_v) * 1e3


def counted_window(pattern=pat.ERRORS):
    return pat.boundary(pattern.first_counted), pat.end_time(pattern.last_counted)


def period_groups(pattern=pat.ERRORS):
    """Counted bits in groups of one pattern period each; a short last group is dropped.

    A group's bits need not be contiguous: the uncounted idle bit inside one
    is left out, so every group holds one whole run of each level.
    """
    size = 2 * pat.RUN
    indices = pattern.counted_indices
    return [indices[start:start + size] for start in range(0, len(indices) - size + 1, size)]


def measure(record, pattern=pat.ERRORS):
    """Means of vin over whole pattern periods of the counted bits."""
    groups = period_groups(pattern)
    if not groups:
        raise HaadexError("fewer counted bits than one pattern period")
    record.need("vin", "vset")
    start, stop = counted_window(pattern)
    record.require(start, stop)

    means = [float(np.mean([record.mean("vin", pat.boundary(index), pat.end_time(index)) for index in group]))
             for group in groups]
    low, high = record.extremes("vin", start, stop)
    return check(CommonLevel(
        mean_v=float(np.mean(means)),
        vset_v=record.mean("vset", start, stop),
        first_v=means[0],
        last_v=means[-1],
        vin_min_v=low,
        vin_max_v=high,
        periods=len(groups),
        period_means=tuple(means),
    ))


def check(level):
    """Refuse a record that has not settled or that leaves the vin window."""
    spread = level.spread_v
    if spread > DRIFT_LIMIT:
        raise RecordRefused(f"vin period means span {spread * 1e3:.1f} mV "
                            f"(limit {DRIFT_LIMIT * 1e3:g} mV), the loop has not settled")
    if level.vin_min_v < VIN_LOW or level.vin_max_v > VIN_HIGH:
        raise RecordRefused(f"vin spans {level.vin_min_v:.3f} to {level.vin_max_v:.3f} V, "
                            f"outside {VIN_LOW} to {VIN_HIGH} V")
    return level


# ----------------------------------------------------------------------------
# Per-bit steps on the hold nodes
# ----------------------------------------------------------------------------

def rising_edge(record, name, start, level):
    times, values = record.segment(name, start, start + EDGE_SEARCH)
    time = crossing_time(times, values, level, rising=True)
    if time is None:
        raise HaadexError(f"{record.source}: {name} does not rise within "
                          f"{EDGE_SEARCH * 1e9:g} ns of {start * 1e9:.3f} ns")
    return time


def sample_time(record, index, rail):
    """Where the comparator clock starts to rise after the hold edge, at this corner.

    The step is read when the amplifier starts to evaluate, before its kick.
    The drawn sampler's hold nodes are still settling from the hold edge's
    feedthrough for about 100 ps, so a point midway between the hold edge and
    the comparator clock read them tens of mV off.
    """
    phase, lat = EDGE_NODES[pat.output(index)]
    held = rising_edge(record, phase, pat.end_time(index) - EDGE_SEARCH / 2, rail / 2)
    return rising_edge(record, lat, held, LAT_START * rail)


def steps(record, pattern=pat.ERRORS, nodes=HOLD_NODES):
    """New minus old hold node just after each counted bit's hold edge."""
    edges = [name for pair in EDGE_NODES.values() for name in pair]
    record.need(*nodes, *edges)
    rail = max(float(np.max(record[name])) for name in edges)
    first, second = nodes
    result = {}
    for index in pattern.counted_indices:
        time = sample_time(record, index, rail)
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
