# =====================================================================
# eye.py                 Eye measurement of the receiver output
# =====================================================================

import math
from dataclasses import dataclass

import numpy as np

from dhavo import MeasureError
from dhavo.prbs import pattern_bits

MAX_LATENCY = 5


@dataclass
class Eye:
    bit_errors:      int
    judged_bits:     int
    eye_height_frac: float
    eye_width_ui:    float
    dcd_ui:          float
    latency_ui:      int
    phase_ui:        float
    crossings:       int
    first_bit:       int
    last_bit:        int


# ---------------------------------------------------------------------
# Waveform helpers
# ---------------------------------------------------------------------

def checked_waveform(time, volts):
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape:
        raise MeasureError("time and voltage must be one-dimensional and of equal length")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.isfinite(time).all() and np.isfinite(volts).all()):
        raise MeasureError("the waveform holds a NaN or infinite value")
    if (np.diff(time) < 0).any():
        raise MeasureError("time runs backwards in the waveform")
    return time, volts


def crossing_times(time, volts, level, direction=0):
    """Interpolated times where volts passes level; direction +1 rise, -1 fall, 0 both."""
    above = volts > level
    index = np.flatnonzero(above[1:] != above[:-1])
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    share = (level - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + share * (time[index + 1] - time[index])


def circular_mean(phases):
    return (np.angle(np.exp(2j * np.pi * np.asarray(phases)).mean()) / (2 * np.pi)) % 1.0


def wrapped(phases, centre):
    return (np.asarray(phases) - centre + 0.5) % 1.0 - 0.5


def duty_cycle_distortion(rises, falls, t0, interval):
    """Mean falling-crossing phase less mean rising-crossing phase, in UI.

    Each phase is taken against the bit grid and wrapped about the
    circular mean of all the crossings. A positive figure means that high
    pulses come out wider than the bits that made them, a negative one
    narrower. NaN when either kind of edge is missing.
    """
    rises, falls = np.asarray(rises, dtype=float), np.asarray(falls, dtype=float)
    if rises.size == 0 or falls.size == 0:
        return math.nan
    rise_phases = (rises - t0) / interval
    fall_phases = (falls - t0) / interval
    centre = circular_mean(np.concatenate((rise_phases, fall_phases)))
    return float(wrapped(fall_phases, centre).mean() - wrapped(rise_phases, centre).mean())


# ---------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------

def measure(time, volts, rate, vdd, t0, pattern, skip=0, after=None):
    """Sample volts at the eye centre and judge it against pattern.

    Input bit k starts at t0 + k / rate. Bits below skip are never
    judged. With after given, only bits whose output bit starts at or
    after that time are judged.
    """
    time, volts = checked_waveform(time, volts)
    expected = pattern_bits(pattern)
    if rate <= 0 or vdd <= 0:
        raise MeasureError("rate and vdd must be positive")
    if not 0 <= skip < expected.size:
        raise MeasureError(f"skip {skip} leaves none of the {expected.size} pattern bits")
    interval = 1.0 / rate
    threshold = vdd / 2
    count = expected.size

    first = skip
    if after is not None:
        first = max(first, math.ceil((after - t0) / interval - 1e-9))
        if first >= count:
            raise MeasureError(f"no pattern bit starts after {after:.6g} s")

    # sampling phase
    crossings = crossing_times(time, volts, threshold)
    start = t0 + first * interval
    stop = t0 + (count + MAX_LATENCY + 1) * interval
    settled = crossings[(crossings >= start) & (crossings <= stop)]
    phase = 0.5
    if settled.size:
        phase = (circular_mean((settled - t0) / interval) + 0.5) % 1.0

    # latency search
    def sample(bits, latency):
        return np.interp(t0 + (bits + latency + phase) * interval, time, volts)

    reach = math.floor((time[-1] - t0) / interval - phase - MAX_LATENCY + 1e-9)
    window = np.arange(first, min(count, reach + 1))
    if window.size == 0:
        raise MeasureError(f"the run ends at {time[-1]:.6g} s, before the latency search window")
    if t0 + (first + phase) * interval < time[0]:
        raise MeasureError(f"the run starts at {time[0]:.6g} s, after the first sample")
    signs = 2 * expected[window] - 1
    scores = [abs(np.sum(signs * np.where(sample(window, latency) > threshold, 1, -1)))
              for latency in range(MAX_LATENCY + 1)]
    latency = int(np.argmax(scores))

    # judged bits
    judged = np.arange(skip, count)
    if after is not None:
        judged = judged[t0 + (judged + latency + phase - 0.5) * interval >= after - 1e-15]
    if judged.size == 0:
        raise MeasureError("no bit is left to judge")
    last_time = t0 + (judged[-1] + latency + phase) * interval
    if last_time > time[-1]:
        raise MeasureError(f"the run ends at {time[-1]:.6g} s, before the last sample at {last_time:.6g} s")
    levels = sample(judged, latency)
    wanted = expected[judged]
    errors = int(np.sum((levels > threshold) != (wanted == 1)))

    if not wanted.any() or wanted.all():
        raise MeasureError("the judged bits need both ones and zeros to measure eye height")
    height = (levels[wanted == 1].min() - levels[wanted == 0].max()) / vdd

    # width and duty cycle over the judged span
    first_time = t0 + (judged[0] + latency + phase) * interval
    inside = crossings[(crossings >= first_time) & (crossings <= last_time)]
    width = 0.0
    if inside.size:
        phases = (inside - t0) / interval
        spread = wrapped(phases, circular_mean(phases))
        width = 1.0 - (spread.max() - spread.min())
    rises, falls = (edges[(edges >= first_time) & (edges <= last_time)]
                    for edges in (crossing_times(time, volts, threshold, +1),
                                  crossing_times(time, volts, threshold, -1)))
    dcd = duty_cycle_distortion(rises, falls, t0, interval)

    return Eye(bit_errors=errors, judged_bits=int(judged.size), eye_height_frac=float(height),
               eye_width_ui=float(width), dcd_ui=dcd, latency_ui=latency, phase_ui=float(phase),
               crossings=int(inside.size), first_bit=int(judged[0]), last_bit=int(judged[-1]))


# ---------------------------------------------------------------------
# Eye diagram
# ---------------------------------------------------------------------

def plot(path, time, volts, rate, vdd, t0, eye, title=None):
    """Overlay 2-UI traces centred on the sampling instants of the judged bits."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.collections import LineCollection
    from matplotlib.figure import Figure

    time, volts = checked_waveform(time, volts)
    interval = 1.0 / rate
    traces = []
    for bit in range(eye.first_bit, eye.last_bit + 1):
        centre = t0 + (bit + eye.latency_ui + eye.phase_ui) * interval
        begin, end = np.searchsorted(time, [centre - interval, centre + interval])
        begin, end = max(begin - 1, 0), min(end + 1, time.size)
        traces.append(np.column_stack(((time[begin:end] - centre) / interval, volts[begin:end])))

    figure = Figure(figsize=(6, 4))
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    axes.add_collection(LineCollection(traces, linewidths=0.6, colors="tab:blue", alpha=0.4))
    axes.axhline(vdd / 2, color="gray", linewidth=0.6)
    axes.axvline(0, color="gray", linewidth=0.6, linestyle="--")
    axes.set_xlim(-1, 1)
    axes.set_ylim(-0.1 * vdd, 1.1 * vdd)
    axes.set_xlabel("time from sampling instant (UI)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(title or f"{rate / 1e9:g} Gb/s, {eye.judged_bits} bits, {eye.bit_errors} errors")
    axes.text(0.02, 0.02, f"height {eye.eye_height_frac:.3f} vdd, width {eye.eye_width_ui:.3f} UI",
              transform=axes.transAxes, fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    return path
