# =====================================================================
# wake.py                Wake time, errors and Vce from the wake bench
# =====================================================================

from dataclasses import dataclass

import numpy as np

from dhavo import MeasureError
from dhavo import eye as eyes


@dataclass
class Wake:
    wake_ns:      float
    en_rise:      float
    valid_rise:   float
    eye:          eyes.Eye

    @property
    def bit_errors(self):
        return self.eye.bit_errors


@dataclass
class VceRange:
    vce_min_v:    float
    vce_max_v:    float
    min_name:     str
    min_time:     float
    max_name:     str
    max_time:     float


def rise_time(time, volts, level, name, after=None):
    rises = eyes.crossing_times(time, volts, level, direction=+1)
    if after is not None:
        rises = rises[rises >= after]
    if rises.size == 0:
        where = "" if after is None else f" after {after:.6g} s"
        raise MeasureError(f"{name} never rises through {level:.4g} V{where}")
    return float(rises[0])


def measure(time, en, valid, dout, rate, vddl, vdd, pattern="prbs7:60", after=None):
    """Wake time and bit errors on output bits that start after rx_valid rises.

    The expected data are the pattern's bits with bit 0 starting at
    en's rise through vddl / 2, the first rise after `after` if given.
    """
    time, en = eyes.checked_waveform(time, en)
    _, valid = eyes.checked_waveform(time, valid)
    _, dout = eyes.checked_waveform(time, dout)
    if vddl <= 0:
        raise MeasureError("vddl must be positive")

    en_rise = rise_time(time, en, vddl / 2, "en", after=after)
    if np.interp(en_rise, time, valid) > vddl / 2:
        raise MeasureError(f"rx_valid is already high when en rises at {en_rise:.6g} s")
    valid_rise = rise_time(time, valid, vddl / 2, "rx_valid", after=en_rise)

    eye = eyes.measure(time, dout, rate, vdd, en_rise, pattern, after=valid_rise)
    return Wake(wake_ns=(valid_rise - en_rise) * 1e9, en_rise=en_rise, valid_rise=valid_rise, eye=eye)


def vce_range(time, pairs):
    """Least and greatest Vce of named (collector - emitter) waveforms over the whole run."""
    if not pairs:
        raise MeasureError("no Vce pair given")
    time = np.asarray(time, dtype=float)
    low = high = None
    for name, vce in pairs.items():
        vce = np.asarray(vce, dtype=float)
        if vce.shape != time.shape or vce.size == 0 or not np.isfinite(vce).all():
            raise MeasureError(f"Vce {name} is empty, of the wrong length or not finite")
        least, most = int(np.argmin(vce)), int(np.argmax(vce))
        if low is None or vce[least] < low[0]:
            low = (float(vce[least]), name, float(time[least]))
        if high is None or vce[most] > high[0]:
            high = (float(vce[most]), name, float(time[most]))
    return VceRange(vce_min_v=low[0], min_name=low[1], min_time=low[2],
                    vce_max_v=high[0], max_name=high[1], max_time=high[2])
