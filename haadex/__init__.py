# ----------------------------------------------------------------------------
# __init__.py: Haadex receiver measurements
# ----------------------------------------------------------------------------

from .waveform import HaadexError, Waveform, WaveformError, read

__all__ = ["HaadexError", "Waveform", "WaveformError", "read"]
