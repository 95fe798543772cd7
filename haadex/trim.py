# ----------------------------------------------------------------------------
# trim.py: signed trim code to the two six-bit words
# ----------------------------------------------------------------------------

from .waveform import HaadexError

MID   = 32
LOW   = -62
HIGH  = 61


def codes(shift):
    """Signed code k as (a, b) words about mid-scale, with b - a = k."""
    if not LOW <= shift <= HIGH:
        raise HaadexError(f"signed trim code {shift} is outside {LOW} to {HIGH}")
    half = shift // 2
    return MID - half, MID + shift - half
