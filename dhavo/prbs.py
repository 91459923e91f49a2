# =====================================================================
# prbs.py                PRBS7 patterns and photocurrent stimuli
# =====================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

from dhavo import MeasureError

PRBS7_PERIOD = 127
ALL_ONES     = 0x7F
AMPLITUDE    = 250e-6
EDGE_SPAN    = 0.8          # 10-90 % share of a linear ramp
PINS         = ("cathode", "anode")


# ---------------------------------------------------------------------
# Bit sequences
# ---------------------------------------------------------------------

def lfsr(order, count, state):
    """Bits of x^n + x^(n-1) + 1, MSB out first, new LSB = s(n-1) xor s(n-2)."""
    full = (1 << order) - 1
    if not 0 < state <= full:
        raise MeasureError(f"PRBS{order} start state {state:#x} is not a nonzero {order}-bit value")
    if count < 0:
        raise MeasureError(f"negative bit count {count}")
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        bits[index] = (state >> (order - 1)) & 1
        feedback = ((state >> (order - 1)) ^ (state >> (order - 2))) & 1
        state = ((state << 1) | feedback) & full
    return bits


def prbs7(count, state=ALL_ONES):
    return lfsr(7, count, state)


def parse_pattern(text):
    """Split 'prbs7:137 ones:120 zeros:8' into (kind, count) pairs."""
    segments = []
    for word in text.replace(",", " ").split():
        kind, colon, count = word.partition(":")
        kind = kind.lower()
        if not colon or kind not in SEGMENTS:
            raise MeasureError(f"pattern segment '{word}' is not one of "
                               f"{', '.join(k + ':N' for k in SEGMENTS)}")
        try:
            number = int(count)
        except ValueError:
            raise MeasureError(f"pattern segment '{word}' has no whole bit count") from None
        if number <= 0:
            raise MeasureError(f"pattern segment '{word}' must hold at least one bit")
        segments.append((kind, number))
    if not segments:
        raise MeasureError("pattern is empty")
    return segments


SEGMENTS = {
    "prbs7": prbs7,
    "ones":  lambda count: np.ones(count, dtype=np.int8),
    "zeros": lambda count: np.zeros(count, dtype=np.int8),
}


def pattern_bits(pattern):
    """Bits of a pattern string, or the given bits checked as 0/1."""
    if isinstance(pattern, str):
        return np.concatenate([SEGMENTS[kind](count) for kind, count in parse_pattern(pattern)])
    bits = np.asarray(pattern, dtype=np.int8)
    if bits.ndim != 1 or bits.size == 0 or not np.isin(bits, (0, 1)).all():
        raise MeasureError("bits must be a nonempty sequence of 0 and 1")
    return bits


# ---------------------------------------------------------------------
# PWL stimulus
# ---------------------------------------------------------------------

def pwl_points(bits, rate, edge, t0, amplitude=AMPLITUDE):
    """Corner points of the photocurrent, ramps centred on bit boundaries.

    The current is 0 A before t0 and holds the last bit's level after
    the pattern, which ends with a point at t0 + len(bits) / rate.
    """
    bits = pattern_bits(bits)
    if rate <= 0 or edge <= 0 or amplitude <= 0:
        raise MeasureError("rate, edge and amplitude must be positive")
    interval = 1.0 / rate
    ramp = edge / EDGE_SPAN
    if ramp >= interval:
        raise MeasureError(f"a {edge:g} s edge ramps over {ramp:g} s, not less than the bit time {interval:g} s")
    if t0 - ramp / 2 <= 0:
        raise MeasureError(f"t0 = {t0:g} s leaves no room for the first ramp of {ramp:g} s")

    points = [(0.0, 0.0)]
    level = 0
    for index, bit in enumerate(bits):
        if bit != level:
            boundary = t0 + index * interval
            points.append((boundary - ramp / 2, level * amplitude))
            points.append((boundary + ramp / 2, bit * amplitude))
            level = bit
    points.append((t0 + len(bits) * interval, level * amplitude))
    return points


def number(value):
    text = f"{value:.12g}"
    return "0" if text in ("0", "-0") else text


def stimulus_text(name, points, header):
    lines = [f"* {line}".rstrip() for line in header]
    lines += ["", f".subckt {name} {' '.join(PINS)}", f"ipd {' '.join(PINS)} pwl("]

    # one line per ramp
    ramps = [points[index:index + 2] for index in range(1, len(points) - 1, 2)]
    rows = [points[:1]] + ramps + [points[-1:]]
    for row in rows:
        lines.append("+ " + "  ".join(f"{number(t):<14} {number(i):<8}" for t, i in row).rstrip())
    lines += ["+ )", f".ends {name}", ""]
    return "\n".join(lines)


def rule(name, description):
    return ["=" * 69, f"{name:<22} {description}", "=" * 69]


def describe(pattern, rate):
    return f"Photocurrent, {pattern} at {rate / 1e9:g} Gb/s"


def command_line(name, rate, edge, t0, pattern, amplitude=None):
    words = ["python -m dhavo.prbs", f"--name {name}", f"--rate {rate}", f"--edge {edge}",
             f"--t0 {t0}", f"--pattern '{pattern}'"]
    if amplitude is not None:
        words.append(f"--amplitude {amplitude}")
    words.append(f"--out {name}.spice")
    return " ".join(words)


def write_stimulus(path, name, pattern, rate, edge, t0, amplitude=AMPLITUDE, generated_by=None):
    """Write one stimulus subcircuit; the header names the generating command."""
    path = Path(path)
    points = pwl_points(pattern, float(rate), float(edge), float(t0), float(amplitude))
    command = command_line(name, rate, edge, t0, pattern,
                           None if float(amplitude) == AMPLITUDE else amplitude)
    header = rule(path.name, describe(pattern, float(rate)))
    if generated_by:
        header += [f"Generated by {generated_by}, the same as", f"  {command}"]
    else:
        header += [f"Generated by {command}"]
    header += ["Do not edit by hand. Regenerate it instead."]
    path.write_text(stimulus_text(name, points, header))
    return path


# ---------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dhavo.prbs",
                                     description="Write a PWL photocurrent stimulus subcircuit.")
    parser.add_argument("--out", required=True, help="file to write")
    parser.add_argument("--name", help="subcircuit name (default: the file's stem)")
    parser.add_argument("--rate", required=True, help="bit rate in b/s")
    parser.add_argument("--edge", required=True, help="10-90 %% edge time in s")
    parser.add_argument("--t0", required=True, help="start of the first bit in s")
    parser.add_argument("--pattern", required=True, help="segments such as 'prbs7:60 ones:120'")
    parser.add_argument("--amplitude", default=str(AMPLITUDE), help="current of a one in A")
    args = parser.parse_args(argv)

    out = Path(args.out)
    try:
        write_stimulus(out, args.name or out.stem, args.pattern,
                       number_arg(args.rate, "--rate"), number_arg(args.edge, "--edge"),
                       number_arg(args.t0, "--t0"), number_arg(args.amplitude, "--amplitude"))
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def number_arg(text, option):
    try:
        float(text)
    except ValueError:
        raise MeasureError(f"{option} {text!r} is not a number") from None
    return text


if __name__ == "__main__":
    sys.exit(main())
