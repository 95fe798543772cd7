# ----------------------------------------------------------------------------
# noise.py: receiver noise estimate from .noise spectra
# ----------------------------------------------------------------------------
"""Noise command bench. Every figure is an estimate from .noise, not a transient."""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice
from .waveform import HaadexError

DECK      = spice.ROOT / "benches" / "noise.sp"
TITLE     = "Haadex noise estimate"
BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19

T_BIT       = 2e-9
C_VIN       = 600e-15       # photodiode 420 fF and at least 180 fF of the receiver
SHOT_MEAN   = 150e-6        # highest mean photocurrent
RSIL_CAP    = 1e-12         # load of the rsil test resistor in the deck
SIGMAS      = 7             # about 1e-12 bit-error rate
LOWEST_HZ   = 1e6           # flicker below the loop's band is tracked out


@dataclass
class Estimate:
    hold_mv: float          # one hold node, kT/C through the sampler
    sense_mv: float         # sense amplifier, input-referred over its window
    sink_mv: float          # sink current integrated on vin over one bit
    shot_mv: float          # photocurrent shot noise at the highest mean
    window_ps: float
    rsil_ratio: float       # rsil's noise over kT/C of its load

    @property
    def sigma_mv(self):
        return math.sqrt(2 * self.hold_mv ** 2 + self.sense_mv ** 2
                         + self.sink_mv ** 2 + self.shot_mv ** 2)

    @property
    def shift_mv(self):
        return SIGMAS * self.sigma_mv


# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------

def spectrum(path):
    """Frequency and density columns of a wrdata noise spectrum."""
    path = Path(path)
    if not path.exists():
        raise HaadexError(f"{path.name}: no spectrum written")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise HaadexError(f"{path.name}: unreadable spectrum ({error})") from error
    if data.shape[0] < 10 or data.shape[1] < 2:
        raise HaadexError(f"{path.name}: {data.shape[0]} points, too short")
    frequency, density = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(density)) or np.any(density < 0) or not np.any(density > 0):
        raise HaadexError(f"{path.name}: density is not finite and positive")
    if np.any(np.diff(frequency) <= 0):
        raise HaadexError(f"{path.name}: frequencies do not rise")
    return frequency, density


def sinc(x):
    return np.sinc(x / np.pi)


def boxcar_rms(frequency, density, window):
    """rms of a density (per root hertz) averaged over a window of length `window`."""
    keep = frequency >= LOWEST_HZ
    f, d = frequency[keep], density[keep]
    return math.sqrt(np.trapezoid(d ** 2 * sinc(np.pi * f * window) ** 2, f))


def integrated_rms(frequency, current, bit=T_BIT, capacitance=C_VIN):
    """rms voltage that a current noise density leaves on a capacitance over one bit."""
    keep = frequency >= LOWEST_HZ
    f, d = frequency[keep], current[keep]
    gain = bit * sinc(np.pi * f * bit) / capacitance
    return math.sqrt(np.trapezoid(d ** 2 * gain ** 2, f))


def shot_rms(current=SHOT_MEAN, bit=T_BIT, capacitance=C_VIN):
    """Shot noise of a mean photocurrent integrated over one bit, in volts."""
    return math.sqrt(CHARGE * current * bit) / capacitance


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def need(values, name):
    if name not in values:
        raise HaadexError(f"the noise run printed no {name}")
    value = values[name]
    if not math.isfinite(value):
        raise HaadexError(f"{name} is {value}")
    return value


def estimate(folder, temp):
    """Run the noise deck in `folder` at the corner in force and return the estimate."""
    folder = Path(folder)
    values = spice.run(folder, TITLE, spice.deck_body(DECK))
    window = need(values, "window_s")
    if not 0 < window < 1e-9:
        raise HaadexError(f"integration window of {window * 1e12:.1f} ps is not plausible")

    hold = need(values, "hold_rms_v")
    sense = boxcar_rms(*spectrum(folder / "noise_sense.txt"), window)
    sink = integrated_rms(*spectrum(folder / "noise_sink.txt"))
    kelvin = temp + 273.15
    rsil = need(values, "rsil_rms_v") ** 2 / (BOLTZMANN * kelvin / RSIL_CAP)
    return Estimate(hold_mv=hold * 1e3, sense_mv=sense * 1e3, sink_mv=sink * 1e3,
                    shot_mv=shot_rms() * 1e3, window_ps=window * 1e12, rsil_ratio=rsil)


def main():
    try:
        result = estimate(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_TEMP"]))
    except (HaadexError, spice.SpiceError, KeyError) as error:
        print(f"haadex.noise: {error}", file=sys.stderr)
        return 1
    print("* estimate from .noise, devices are silent in the transient")
    for name in ("hold_mv", "sense_mv", "sink_mv", "shot_mv", "window_ps", "rsil_ratio"):
        print(f"{name} = {getattr(result, name):.4g}")
    print(f"sigma_mv = {result.sigma_mv:.4g}")
    print(f"shift_mv = {result.shift_mv:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
