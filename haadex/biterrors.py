# ----------------------------------------------------------------------------
# biterrors.py: bit-error counter at the fixed latency
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from . import pattern as pat

# The outputs change about 0.3 ns after the hold edge and hold for a clock period
LATENCY = 2.0e-9


@dataclass
class BitErrors:
    count: int
    failing: list      # counted-bit numbers, 0 for the first counted bit
    checked: int


def sample_times(pattern=pat.ERRORS, latency=LATENCY):
    return [pat.end_time(index) + latency for index in pattern.counted_indices]


def received(record, vdd, pattern=pat.ERRORS, latency=LATENCY):
    """Logic levels read from d1 and d2 in serial order, one per counted bit."""
    levels = []
    for index in pattern.counted_indices:
        voltage = record.at(pat.output(index), pat.end_time(index) + latency)
        levels.append(1 if voltage > vdd / 2 else 0)
    return levels


def count(record, vdd, pattern=pat.ERRORS, latency=LATENCY):
    """Compare d1 and d2 with the sent bits, with no search for alignment or polarity."""
    record.require(max(sample_times(pattern, latency)))
    record.need("d1", "d2")

    sent = pattern.bits
    got = received(record, vdd, pattern, latency)
    failing = [number for number, (want, have) in enumerate(zip(sent, got)) if want != have]
    return BitErrors(len(failing), failing, len(sent))
