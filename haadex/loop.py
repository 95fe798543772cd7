# ----------------------------------------------------------------------------
# loop.py: DC loop overshoot, rise time and settling
# ----------------------------------------------------------------------------
# Every measure refuses a record that has not settled: the mean of each clock
# period over the record's final window must stay within a band, judged on
# every period and not only on the first and the last. A step that starts
# after the record's beginning must also start settled, and where the record
# carries the photocurrent the sink must match it before the event and follow
# it by the intended step.

from dataclasses import dataclass

import numpy as np

from .pattern import CLOCK_PERIOD
from .waveform import HaadexError

# Time of the light's step in each bench. The stability bench starts from the
# clocked state with vin held, releases it at 64 ns and steps the light at 140 ns.
EVENTS = {
    "powerup":   0.0,
    "step":      20e-9,
    "stability": 140e-9,
}

WINDOW_PERIODS = 7                  # periods averaged for a level
WINDOW         = WINDOW_PERIODS * CLOCK_PERIOD
FINAL_PERIODS  = 25                 # final window in which the record must be still
START_PERIODS  = 15                 # window before the event in which it must be still
SETTLE_AFTER   = 3.0e-6

SINK  = "i(vsnk)"
LIGHT = "@b.xpd.bphoto[i]"          # photocurrent of the photodiode model, where saved

SINK_STILL  = 0.02                  # sink period means within 2 % of the step at the end
START_STILL = 0.03                  # and within 3 % before a step smaller than its start level
LARGE_STILL = 0.10                  # or 10 % before a larger step (the step bench's 20 to 120 uA),
                                    # where the start enters only through the initial level
VIN_STILL   = 1.0e-3                # vin - vset period means within 1 mV
LIGHT_MATCH = 0.05                  # sink against light, 5 % of the light's step


@dataclass
class LoopStep:
    initial: float
    final: float
    times: np.ndarray       # centres of the averaged clock periods after the event
    averages: np.ndarray
    final_spread: float = 0.0   # spread of the sink's period means over the final window
    start_spread: float = 0.0   # the same before the event
    source: str = "record"

    @property
    def change(self):
        return self.final - self.initial

    def require_settled(self):
        """Refuse a step whose sink still moves at the record's end or before the event."""
        limit = SINK_STILL * abs(self.change)
        if self.final_spread > limit:
            raise HaadexError(f"{self.source}: sink still moving at the end, its period means span "
                              f"{self.final_spread * 1e9:.4g} nA over the last {FINAL_PERIODS} periods "
                              f"(limit {limit * 1e9:.4g} nA, {SINK_STILL:.0%} of the step)")
        fraction = start_fraction(self)
        start_limit = fraction * abs(self.change)
        if self.start_spread > start_limit:
            raise HaadexError(f"{self.source}: sink still moving before the event, its period means span "
                              f"{self.start_spread * 1e9:.4g} nA (limit {start_limit * 1e9:.4g} nA, "
                              f"{fraction:.0%} of the step)")


def start_fraction(step):
    """Tolerance on the start, as a fraction of the step: tighter for a small-signal step."""
    return START_STILL if abs(step.change) < abs(step.initial) else LARGE_STILL


def period_means(record, name, start, periods):
    """Averages over consecutive whole clock periods from start."""
    return np.array([record.mean(name, start + number * CLOCK_PERIOD, start + (number + 1) * CLOCK_PERIOD)
                     for number in range(periods)])


def spread(values):
    return float(np.max(values) - np.min(values)) if len(values) else 0.0


def final_means(record, name, periods=FINAL_PERIODS):
    """Period means over the record's final window."""
    available = int((record.end - record.start) / CLOCK_PERIOD + 1e-6)
    if available < periods:
        raise HaadexError(f"{record.source}: record of {available} clock periods, shorter than the "
                          f"{periods}-period final window")
    return period_means(record, name, record.end - periods * CLOCK_PERIOD, periods)


def sink_step(record, event, name=SINK, light=LIGHT):
    """Sink current averaged over clock periods, with its level before and after the event."""
    record.need(name)
    before = min(int((event - record.start) / CLOCK_PERIOD + 1e-6), START_PERIODS)
    after = int((record.end - event) / CLOCK_PERIOD + 1e-6)
    if after < 2 * WINDOW_PERIODS or after < FINAL_PERIODS:
        raise HaadexError(f"{record.source}: record ends {(record.end - event) * 1e9:.1f} ns after the event, "
                          f"too short for the loop measures")

    start_spread = 0.0
    if event == 0:
        initial = 0.0
    elif before < 1:
        raise HaadexError(f"{record.source}: no whole clock period before the event")
    else:
        leading = period_means(record, name, event - before * CLOCK_PERIOD, before)
        initial = float(np.mean(leading[-WINDOW_PERIODS:]))
        start_spread = spread(leading)
    closing = final_means(record, name)
    final = float(np.mean(closing[-WINDOW_PERIODS:]))
    if abs(final - initial) <= 1e-3 * max(abs(final), abs(initial)):
        raise HaadexError(f"{record.source}: the sink current does not change")

    averages = period_means(record, name, event, after)
    times = event + (np.arange(after) + 0.5) * CLOCK_PERIOD
    step = LoopStep(initial, final, times, averages, spread(closing), start_spread, record.source)
    step.require_settled()
    if light in record and event > 0:
        check_light(record, step, event, before, light)
    return step


def check_light(record, step, event, before, light):
    """Refuse a step whose sink did not start on the light or did not follow its step."""
    light_initial = float(np.mean(period_means(record, light, event - before * CLOCK_PERIOD, before)
                                  [-WINDOW_PERIODS:]))
    light_final = float(np.mean(final_means(record, light)[-WINDOW_PERIODS:]))
    light_change = light_final - light_initial
    if abs(light_change) <= 1e-3 * abs(light_final):
        raise HaadexError(f"{record.source}: the light does not change")
    limit = LIGHT_MATCH * abs(light_change)
    start_limit = max(limit, start_fraction(step) * abs(light_change))
    if abs(step.initial - light_initial) > start_limit:
        raise HaadexError(f"{record.source}: the sink starts {(step.initial - light_initial) * 1e9:+.4g} nA "
                          f"from the light (limit {start_limit * 1e9:.4g} nA), not from a settled loop")
    if abs(step.change - light_change) > limit:
        raise HaadexError(f"{record.source}: the sink moves {step.change * 1e9:.4g} nA for a light step of "
                          f"{light_change * 1e9:.4g} nA (limit {limit * 1e9:.4g} nA)")


def overshoot_pct(step):
    """Peak beyond the final level, in the direction of the step, as a magnitude."""
    step.require_settled()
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
    step.require_settled()
    rising = step.change > 0
    low = crossing(step.times, step.averages, step.initial + 0.1 * step.change, rising)
    high = crossing(step.times, step.averages, step.initial + 0.9 * step.change, rising)
    return (high - low) * 1e9


def reach_ns(step, light, fraction=0.9):
    """First time the averaged sink reaches a fraction of the light, from the record's start."""
    if light <= 0:
        raise HaadexError(f"{step.source}: no light ({light * 1e6:.4g} uA)")
    return crossing(step.times, step.averages, fraction * light, rising=True) * 1e9


def light_level(record, light=LIGHT):
    """Photocurrent over the record's final window."""
    return float(np.mean(final_means(record, light)[-WINDOW_PERIODS:]))


def ramp_ns(record, name="vdd", within=1e-3):
    """Time at which the supply first comes within 1 mV of its final value."""
    values = record[name]
    arrived = np.abs(values - values[-1]) <= within
    if not arrived.any() or values[-1] <= within:
        raise HaadexError(f"{record.source}: the supply never rises")
    return float(record.time[int(np.argmax(arrived))]) * 1e9


def settle_mv(record, event):
    """Distance of the vin mean from the vset mean, 3 us after the event, from a record that is still."""
    start = event + SETTLE_AFTER
    record.need("vin", "vset")
    record.require(start, start + WINDOW)
    offsets = final_means(record, "vin") - final_means(record, "vset")
    if spread(offsets) > VIN_STILL:
        raise HaadexError(f"{record.source}: vin still moving at the end, its period means span "
                          f"{spread(offsets) * 1e3:.3g} mV over the last {FINAL_PERIODS} periods "
                          f"(limit {VIN_STILL * 1e3:g} mV)")
    return abs(record.mean("vin", start, start + WINDOW) - record.mean("vset", start, start + WINDOW)) * 1e3
