# ----------------------------------------------------------------------------
# loop.py: DC loop overshoot, rise time and settling
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from .pattern import CLOCK_PERIOD
from .waveform import HaadexError

EVENTS = {
    "powerup":   0.0,
    "step":      20e-9,
    "stability": 50e-9,
}

WINDOW_PERIODS = 7
WINDOW         = WINDOW_PERIODS * CLOCK_PERIOD
SETTLE_AFTER   = 3.0e-6
SINK           = "i(vsnk)"


@dataclass
class LoopStep:
    initial: float
    final: float
    times: np.ndarray       # centres of the averaged clock periods after the event
    averages: np.ndarray

    @property
    def change(self):
        return self.final - self.initial


def period_means(record, name, start, periods):
    """Averages over consecutive whole clock periods from start."""
    return np.array([record.mean(name, start + number * CLOCK_PERIOD, start + (number + 1) * CLOCK_PERIOD)
                     for number in range(periods)])


def sink_step(record, event, name=SINK):
    """Sink current averaged over clock periods, with its level before and after the event."""
    record.need(name)
    before = min(int((event - record.start) / CLOCK_PERIOD + 1e-6), WINDOW_PERIODS)
    after = int((record.end - event) / CLOCK_PERIOD + 1e-6)
    if after < 2 * WINDOW_PERIODS:
        raise HaadexError(f"{record.source}: record ends {(record.end - event) * 1e9:.1f} ns after the event, "
                          f"too short for the loop measures")

    if event == 0:
        initial = 0.0
    elif before < 1:
        raise HaadexError(f"{record.source}: no whole clock period before the event")
    else:
        initial = float(np.mean(period_means(record, name, event - before * CLOCK_PERIOD, before)))
    final = float(np.mean(period_means(record, name, record.end - WINDOW, WINDOW_PERIODS)))
    if abs(final - initial) <= 1e-3 * max(abs(final), abs(initial)):
        raise HaadexError(f"{record.source}: the sink current does not change")

    averages = period_means(record, name, event, after)
    times = event + (np.arange(after) + 0.5) * CLOCK_PERIOD
    return LoopStep(initial, final, times, averages)


def overshoot_pct(step):
    """Peak beyond the final level, in the direction of the step, as a magnitude."""
    if step.change > 0:
        beyond = float(step.averages.max()) - step.final
    else:
        beyond = step.final - float(step.averages.min())
    return max(beyond, 0.0) / abs(step.change) * 100


def crossing(times, values, level, rising):
    """First time the values pass level, linearly interpolated."""
    past = values >= level if rising else values <= level
    if not past.any():
        raise HaadexError(f"the averaged sink current never reaches {level:.4g}")
    index = int(np.argmax(past))
    if index == 0:
        return float(times[0])
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return float(times[index - 1] + fraction * (times[index] - times[index - 1]))


def rise_ns(step):
    """10 to 90 % rise time of the averaged sink current."""
    rising = step.change > 0
    low = crossing(step.times, step.averages, step.initial + 0.1 * step.change, rising)
    high = crossing(step.times, step.averages, step.initial + 0.9 * step.change, rising)
    return (high - low) * 1e9


def settle_mv(record, event):
    """Distance of the vin mean from the vset mean, 3 us after the event."""
    start = event + SETTLE_AFTER
    record.need("vin", "vset")
    record.require(start, start + WINDOW)
    return abs(record.mean("vin", start, start + WINDOW) - record.mean("vset", start, start + WINDOW)) * 1e3
