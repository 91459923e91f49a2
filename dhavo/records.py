# =====================================================================
# records.py             Long eye records of the compiled core model
# =====================================================================

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dhavo import MeasureError
from dhavo import eye
from dhavo.post import run_command
from dhavo.model import CARD_NAME, compile_model, fill, ngspice, read_card, spiceinit
from dhavo.prbs import EDGE_SPAN, lfsr, pwl_points, stimulus_text

PRBS15_PERIOD = 32767
PRBS15_ONES   = 0x7FFF
RATE          = 1e9
EDGE          = 100e-12        # 10-90 %, the photodiode's at 1 Gb/s
FIRST_BIT     = 5e-9
LEAD_BITS     = 10             # settling bits, not judged
TAIL_BITS     = 8
SINK_STEP     = 25e-6
LARGEST_CODE  = 7


# ---------------------------------------------------------------------
# PRBS15 and threshold code
# ---------------------------------------------------------------------

def prbs15(count, state=PRBS15_ONES):
    if count <= 0:
        raise MeasureError(f"bit count {count} is not positive")
    return lfsr(15, count, state)


def threshold_code(peak):
    """Code whose sink is half the peak current, held at the largest code."""
    if not (math.isfinite(peak) and peak > 0):
        raise MeasureError(f"peak current {peak!r} A is not positive")
    return min(round(peak / (2 * SINK_STEP)), LARGEST_CODE)


# ---------------------------------------------------------------------
# Ideal slicing
# ---------------------------------------------------------------------

def ideal_comparator(time, volts):
    """0/1 decision of volts against zero, with a 0.5 point at each interpolated crossing."""
    time, volts = eye.checked_waveform(time, volts)
    high = volts > 0
    index = np.flatnonzero(high[1:] != high[:-1])
    share = -volts[index] / (volts[index + 1] - volts[index])
    crossing = time[index] + share * (time[index + 1] - time[index])
    return (np.insert(time, index + 1, crossing),
            np.insert(high.astype(float), index + 1, 0.5))


def opening(time, volts, result, bits, rate, t0):
    """Vertical opening of volts at the eye's sampling instants: least one less greatest zero."""
    judged = np.arange(result.first_bit, result.last_bit + 1)
    instants = t0 + (judged + result.latency_ui + result.phase_ui) / rate
    levels = np.interp(instants, time, volts)
    wanted = np.asarray(bits)[judged] == 1
    if wanted.all() or not wanted.any():
        raise MeasureError("the judged bits need both ones and zeros to measure an opening")
    return float(levels[wanted].min() - levels[~wanted].max())


@dataclass
class Record:
    peak_ua:       float
    code:          int
    bit_errors:    int
    judged_bits:   int
    eye_width_ui:  float
    opening_mv:    float
    dcd_ps:        float


def judge(time, volts, bits, peak, code, rate=RATE, t0=FIRST_BIT, skip=LEAD_BITS):
    """Eye of the ideal comparator's output, and the opening of volts itself."""
    time, volts = eye.checked_waveform(time, volts)
    sliced_time, sliced = ideal_comparator(time, volts)
    result = eye.measure(sliced_time, sliced, rate, 1.0, t0, bits, skip=skip)
    return Record(peak_ua=peak * 1e6, code=code, bit_errors=result.bit_errors,
                  judged_bits=result.judged_bits, eye_width_ui=result.eye_width_ui,
                  opening_mv=opening(time, volts, result, bits, rate, t0) * 1e3,
                  dcd_ps=result.dcd_ui / rate * 1e12)


# ---------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------

def read_record(path):
    """time and out of a long wrdata file, read in one pass."""
    path = Path(path)
    try:
        with open(path) as stream:
            header = stream.readline().split()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror or error}") from None
    if header != ["time", "out"]:
        raise MeasureError(f"{path}: header {' '.join(header) or '(empty)'} is not 'time out'")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 2:
        raise MeasureError(f"{path}: expected rows of time and out")
    return eye.checked_waveform(data[:, 0], data[:, 1])


def parse_peaks(text):
    try:
        peaks = [float(word) * 1e-6 for word in text.replace(",", " ").split()]
    except ValueError:
        raise MeasureError(f"peak list {text!r} is not a list of numbers in uA") from None
    if not peaks or not all(math.isfinite(peak) and peak > 0 for peak in peaks):
        raise MeasureError(f"peak list {text!r} needs positive currents")
    return peaks


def run(args):
    card = Path(args.card).resolve()
    read_card(card)
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    count = PRBS15_PERIOD if args.bits is None else args.bits
    if count < 1000:
        raise MeasureError(f"{count} bits is not a long record")
    spiceinit(folder)
    osdi = compile_model(folder)
    bits = prbs15(count + LEAD_BITS)
    stop = FIRST_BIT + (bits.size + TAIL_BITS) / RATE

    records = []
    for peak in parse_peaks(args.peaks):
        code = threshold_code(peak)
        label = f"{peak * 1e6:.0f}ua"
        name = f"prbs15_{label}"
        points = pwl_points(bits, RATE, EDGE, FIRST_BIT, peak)
        header = [f"PRBS15, {bits.size} bits at {RATE / 1e9:g} Gb/s, {peak * 1e6:.0f} uA peak, "
                  f"edges {EDGE * 1e12:.0f} ps over {EDGE / EDGE_SPAN * 1e12:.0f} ps"]
        stimulus = folder / f"{name}.spice"
        stimulus.write_text(stimulus_text(name, points, header))
        data = f"records_{label}.dat"
        deck = fill("model_records.sp", folder, f"records_{label}.sp",
                    {"CARD": card, "OSDI": osdi, "STIMULUS": stimulus, "PATTERN": name,
                     "SINK": f"{code * SINK_STEP:.6g}", "STOP": f"{stop:.6g}", "DATA": data})
        ngspice(deck, [data])
        time, volts = read_record(folder / data)
        records.append(judge(time, volts, bits, peak, code))

    write_table(folder / "records.md", records, card, bits.size)
    notes = [f"compiled model ({CARD_NAME} from {card}), ideal comparator of e less er against zero",
             f"PRBS15 from all ones, {bits.size} bits, the first {LEAD_BITS} not judged; table in "
             f"{folder / 'records.md'}"]
    figures = []
    for record in records:
        label = f"{record.peak_ua:.0f}ua"
        figures += [(f"bit_errors_{label}", record.bit_errors),
                    (f"eye_width_ui_{label}", record.eye_width_ui),
                    (f"opening_mv_{label}", record.opening_mv),
                    (f"dcd_ps_{label}", record.dcd_ps)]
    return figures, notes


def write_table(path, records, card, count):
    lines = [f"Compiled model from {card}, PRBS15 of {count} bits at 1 Gb/s, ideal comparator.", "",
             "| Peak (uA) | Code | Sink (uA) | Judged bits | Bit errors | Eye width (UI) | "
             "Opening at e less er (mV) | DCD (ps) |",
             "|---|---|---|---|---|---|---|---|"]
    for record in records:
        lines.append(f"| {record.peak_ua:.0f} | {record.code} | {record.code * SINK_STEP * 1e6:.0f} | "
                     f"{record.judged_bits} | {record.bit_errors} | {record.eye_width_ui:.4f} | "
                     f"{record.opening_mv:.2f} | {round(record.dcd_ps, 2) + 0.0:.2f} |")
    Path(path).write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------

def parser():
    top = argparse.ArgumentParser(prog="python -m dhavo.records",
                                  description="Long eye records of the compiled core model.")
    top.add_argument("--card", required=True, help="model card written by the model bench")
    top.add_argument("--out", required=True, help="folder for the decks and records")
    top.add_argument("--bits", type=int, help="bits judged (default: one PRBS15 period)")
    top.add_argument("--peaks", default="100,150,200,250,300,350,400,450,500",
                     help="peak photocurrents in uA")
    top.set_defaults(command="records", run=run)
    return top


def main(argv=None):
    return run_command(parser().parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
