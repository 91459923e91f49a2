# =====================================================================
# loop.py                Loop phase margin by Tian's method
# =====================================================================

from dataclasses import dataclass

import numpy as np

from dhavo import MeasureError
from dhavo.ac import checked_sweep, log_crossing


@dataclass
class Margin:
    pm_deg:        float
    unity_hz:      float
    low_gain_db:   float
    source:        str = ""


def tian_loop_gain(vx1, ix1, vx2, ix2):
    """Loop gain from the two injection runs, +|T| at 0 deg for negative feedback.

    The deck must place vinj with its + node at the injection node x
    (the loop-driven side) and its - node towards the loop input, and
    iinj from ground into x, so that i(vinj) is the current the loop
    drives forward out of x. Run 1 has vinj ac 1, run 2 iinj ac 1.
    """
    vx1, ix1, vx2, ix2 = (np.asarray(v, dtype=complex) for v in (vx1, ix1, vx2, ix2))
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))
    if not np.isfinite(gain).all():
        raise MeasureError("the injection data give an infinite or undefined loop gain")
    return gain


def phase_margin(freq, gain, source=""):
    """180 deg plus the phase of T where |T| falls through 1, worst of all such points."""
    freq, gain = checked_sweep(freq, gain)
    if (gain == 0).any():
        raise MeasureError(f"{source or 'loop'}: T is exactly zero at some frequency")
    level = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))

    # negative feedback at low frequency
    if abs(phase[0]) > 90:
        raise MeasureError(f"{source or 'loop'}: T has phase {phase[0]:.1f} deg at {freq[0]:.4g} Hz, "
                           "so the loop is not negative feedback there (check the injection signs)")

    falls = np.flatnonzero((level[:-1] > 0) & (level[1:] <= 0))
    if falls.size == 0:
        raise MeasureError(f"{source or 'loop'}: |T| never falls through 1 "
                           f"({level.max():.2f} dB at most, {level[-1]:.2f} dB at {freq[-1]:.4g} Hz)")
    margins = []
    for index in falls:
        unity, share = log_crossing(freq, level, 0.0, index)
        at_unity = phase[index] + share * (phase[index + 1] - phase[index])
        margins.append(Margin(pm_deg=float(180 + at_unity), unity_hz=float(unity),
                              low_gain_db=float(level[0]), source=source))
    return min(margins, key=lambda margin: margin.pm_deg)


def worst_margin(margins):
    """Lowest margin of several loops, the first one on a tie."""
    if not margins:
        raise MeasureError("no loop data given")
    return min(margins, key=lambda margin: margin.pm_deg)
