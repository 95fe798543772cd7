# ----------------------------------------------------------------------------
# waveform.py: reader for ngspice wrdata records
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np

# Slack on record ends, below the 9 digits that wrdata prints
TIME_SLACK = 1e-15

SUFFIX = {"meg": 1e6, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*\s*$",
                    re.IGNORECASE)


class HaadexError(Exception):
    pass


class WaveformError(HaadexError):
    pass


def spice_number(text):
    """A SPICE value such as '8u', '6e-06' or '1.2'."""
    match = NUMBER.match(str(text))
    if not match:
        raise HaadexError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIX[match.group(2).lower()]
    return value


def column_name(vector):
    """Normalise an ngspice vector name: v(x) -> x, vsnk#branch -> i(vsnk)."""
    name = vector.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    if name.endswith("#branch"):
        return f"i({name[:-7]})"
    return name


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

class Waveform:
    def __init__(self, time, columns, source="record"):
        self.time = np.asarray(time, dtype=float)
        self.columns = {name: np.asarray(values, dtype=float) for name, values in columns.items()}
        self.source = source

    @property
    def start(self):
        return float(self.time[0])

    @property
    def end(self):
        return float(self.time[-1])

    def __contains__(self, name):
        return name in self.columns

    def __getitem__(self, name):
        self.need(name)
        return self.columns[name]

    def need(self, *names):
        missing = [name for name in names if name not in self.columns]
        if missing:
            known = ", ".join(sorted(self.columns))
            raise WaveformError(f"{self.source}: no column {', '.join(missing)} (has {known})")

    def require(self, start, stop=None):
        """Fail unless the record covers start..stop."""
        stop = start if stop is None else stop
        if start < self.start - TIME_SLACK:
            raise WaveformError(f"{self.source}: record starts at {self.start * 1e9:.3f} ns, "
                                f"measure needs {start * 1e9:.3f} ns")
        if stop > self.end + TIME_SLACK:
            raise WaveformError(f"{self.source}: record ends at {self.end * 1e9:.3f} ns, "
                                f"measure needs {stop * 1e9:.3f} ns (truncated)")

    def at(self, name, times):
        """Linear interpolation of a column at one or more times."""
        times = np.asarray(times, dtype=float)
        if times.size:
            self.require(float(times.min()), float(times.max()))
        return np.interp(times, self.time, self[name])

    def segment(self, name, start, stop):
        """Times and values over start..stop, with both ends interpolated."""
        self.require(start, stop)
        inside = (self.time > start) & (self.time < stop)
        times = np.concatenate(([start], self.time[inside], [stop]))
        return times, np.interp(times, self.time, self[name])

    def mean(self, name, start, stop):
        """Time average over start..stop (trapezoidal, so uneven steps are weighted right)."""
        if stop <= start:
            raise WaveformError(f"{self.source}: empty window {start!r}..{stop!r}")
        times, values = self.segment(name, start, stop)
        return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (stop - start))

    def extremes(self, name, start, stop):
        _, values = self.segment(name, start, stop)
        return float(values.min()), float(values.max())


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def read(path):
    """Read a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    names = [column_name(vector) for vector in lines[0].split()]
    if not names or names[0] != "time":
        raise WaveformError(f"{path}: first column is not time (header {lines[0].strip()!r})")
    repeated = {name for name in names if names.count(name) > 1}
    if repeated:
        raise WaveformError(f"{path}: repeated columns {sorted(repeated)}")
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two rows")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, header has {len(names)} (garbled)")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not numeric (garbled)") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}:{number}: value is not finite")
        rows.append(row)
    data = np.array(rows)

    # ngspice can print two equal times near a breakpoint, so only a step back is refused
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        back = float(data[int(np.argmax(steps < 0)), 0])
        raise WaveformError(f"{path}: time goes backwards after {back:.6e} s")
    if data[-1, 0] <= data[0, 0]:
        raise WaveformError(f"{path}: time does not advance")

    columns = {name: data[:, index] for index, name in enumerate(names) if index}
    return Waveform(data[:, 0], columns, source=str(path))
