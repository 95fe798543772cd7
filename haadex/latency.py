# ----------------------------------------------------------------------------
# latency.py: hold edge to data output latency
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np

from . import pattern as pat
from .waveform import HaadexError, read, spice_number


def toggling_bits(pattern=pat.LATENCY):
    """Counted bits whose value differs from the previous bit on the same output."""
    toggles = []
    for index in pattern.counted_indices:
        previous = pattern.neighbour(index - 2)
        if previous != 0 and pat.bit(previous) != pat.bit(pattern.symbols[index]):
            toggles.append(index)
    return toggles


def crossing_time(times, values, level, rising):
    """First crossing of level in the given direction, linearly interpolated."""
    if rising:
        hits = np.flatnonzero((values[:-1] < level) & (values[1:] >= level))
    else:
        hits = np.flatnonzero((values[:-1] > level) & (values[1:] <= level))
    if hits.size == 0:
        return None
    index = int(hits[0])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return float(times[index] + fraction * (times[index + 1] - times[index]))


def latencies(record, vdd, pattern=pat.LATENCY):
    """Latency of every toggling counted bit, in seconds."""
    record.need("d1", "d2")
    result = []
    for index in toggling_bits(pattern):
        start = pat.end_time(index)
        times, values = record.segment(pat.output(index), start, start + pat.CLOCK_PERIOD)
        rising = pat.bit(pattern.symbols[index]) == 1
        crossing = crossing_time(times, values, vdd / 2, rising)
        if crossing is None:
            raise HaadexError(f"{record.source}: {pat.output(index)} does not switch within a clock period "
                              f"of bit {index}")
        result.append(crossing - start)
    if not result:
        raise HaadexError("pattern has no toggling bits")
    return result


def mean_latency_ps(record, vdd, pattern=pat.LATENCY):
    return float(np.mean(latencies(record, vdd, pattern))) * 1e12


def spread_ps(means):
    """Largest minus smallest of the mean latencies."""
    means = list(means)
    if len(means) < 2:
        raise HaadexError("a spread needs at least two latencies")
    return max(means) - min(means)


if __name__ == "__main__":
    try:
        vdd = spice_number(os.environ.get("SIGNOFF_VDD", ""))
        means = [mean_latency_ps(read(path), vdd) for path in sys.argv[1:]]
        print(f"spread_ps = {spread_ps(means):.2f}")
    except HaadexError as error:
        print(f"latency: {error}", file=sys.stderr)
        sys.exit(1)
