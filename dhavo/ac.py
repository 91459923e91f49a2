# =====================================================================
# ac.py                  Transimpedance and bandwidth from AC data
# =====================================================================

from dataclasses import dataclass

import numpy as np

from dhavo import MeasureError

HALF_POWER_DB = 10 * np.log10(2)


@dataclass
class Response:
    zt_dbohm:  float
    bw_hz:     float

    @property
    def bw_ghz(self):
        return self.bw_hz / 1e9


def checked_sweep(freq, values):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=complex)
    if freq.ndim != 1 or freq.shape != values.shape or freq.size < 2:
        raise MeasureError("an AC sweep needs at least two points of frequency and value")
    if not (np.isfinite(freq).all() and np.isfinite(values).all()):
        raise MeasureError("the AC sweep holds a NaN or infinite value")
    if freq[0] <= 0 or (np.diff(freq) <= 0).any():
        raise MeasureError("frequency must be positive and rising")
    return freq, values


def log_crossing(freq, level, target, index):
    """Frequency between index and index + 1 where level reaches target, linear in log f."""
    share = (level[index] - target) / (level[index] - level[index + 1])
    logs = np.log10(freq[index:index + 2])
    return 10 ** (logs[0] + share * (logs[1] - logs[0])), share


def transimpedance(freq, impedance):
    """Low-frequency |Z| in dBohm and the first half-power (-3.01 dB) frequency."""
    freq, impedance = checked_sweep(freq, impedance)
    magnitude = np.abs(impedance)
    if magnitude[0] == 0:
        raise MeasureError("|Z| is zero at the lowest frequency")
    level = 20 * np.log10(np.maximum(magnitude, 1e-300))
    target = level[0] - HALF_POWER_DB
    below = np.flatnonzero(level <= target)
    if below.size == 0:
        raise MeasureError(f"|Z| never falls 3 dB below {level[0]:.3f} dBohm up to {freq[-1]:.4g} Hz")
    bandwidth, _ = log_crossing(freq, level, target, below[0] - 1)
    return Response(zt_dbohm=float(level[0]), bw_hz=float(bandwidth))
