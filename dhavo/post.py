# =====================================================================
# post.py                Figures from ngspice wrdata files
# =====================================================================

import argparse
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from dhavo import MeasureError
from dhavo import ac, eye, loop, wake


# ---------------------------------------------------------------------
# wrdata files
# ---------------------------------------------------------------------

@dataclass
class Table:
    """One wrdata file written with wr_singlescale and wr_vecnames."""

    path:      Path
    scale:     np.ndarray
    names:     list
    columns:   dict = field(default_factory=dict)

    def vector(self, name):
        key = name.lower()
        for candidate in (key, f"v({key})"):
            if candidate in self.columns:
                return self.columns[candidate]
        raise MeasureError(f"{self.path}: no vector '{name}' (the file holds {', '.join(self.names)})")

    def real(self, name):
        values = self.vector(name)
        if np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: vector '{name}' is complex where a real one is needed")
        return values

    def complex(self, name):
        values = self.vector(name)
        if not np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: vector '{name}' has one column, not the two of a complex vector")
        return values


def read_wrdata(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror or error}") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: the file is empty")
    header_line, header = lines[0]
    if is_number(header[0]):
        raise MeasureError(f"{path}: line {header_line} has no vector names (set wr_vecnames)")

    # A name written twice in a row is a complex vector, real part first.
    scale_name = header[0].lower()
    groups = []
    for column, name in enumerate(header[1:], 1):
        name = name.lower()
        if name == scale_name:
            raise MeasureError(f"{path}: the scale '{name}' repeats in the header (set wr_singlescale)")
        if groups and groups[-1][0] == name and len(groups[-1][1]) == 1:
            groups[-1][1].append(column)
        elif any(name == other for other, _ in groups):
            raise MeasureError(f"{path}: vector '{name}' appears twice in the header")
        else:
            groups.append((name, [column]))
    if not groups:
        raise MeasureError(f"{path}: the header names no vector besides the scale '{scale_name}'")

    rows = []
    for number, words in lines[1:]:
        if len(words) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(words)} columns, the header {len(header)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not a row of numbers: {' '.join(words)[:80]}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}: line {number} holds a NaN or infinite value")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: no data rows below the header")

    data = np.array(rows)
    if (np.diff(data[:, 0]) < 0).any():
        raise MeasureError(f"{path}: the scale '{scale_name}' runs backwards (one sweep per file)")
    columns = {scale_name: data[:, 0]}
    for name, index in groups:
        columns[name] = data[:, index[0]] if len(index) == 1 else data[:, index[0]] + 1j * data[:, index[1]]
    return Table(path=path, scale=data[:, 0], names=[name for name, _ in groups], columns=columns)


def is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


# ---------------------------------------------------------------------
# Settings from the environment
# ---------------------------------------------------------------------

def signoff_dir():
    return Path(os.environ.get("SIGNOFF_DIR") or ".")


def in_signoff_dir(name):
    path = Path(name)
    return path if path.is_absolute() else signoff_dir() / path


def supply(value, variable, option):
    if value is None:
        value = os.environ.get(variable)
        if value is None or not value.strip():
            raise MeasureError(f"supply unknown: set {variable} or pass {option}")
    try:
        volts = float(value)
    except ValueError:
        raise MeasureError(f"{option} / {variable} value {value!r} is not a number") from None
    if not math.isfinite(volts) or volts <= 0:
        raise MeasureError(f"{option} / {variable} must be a positive voltage, not {value!r}")
    return volts


# ---------------------------------------------------------------------
# Sub-commands
# ---------------------------------------------------------------------

def run_eye(args):
    table = read_wrdata(in_signoff_dir(args.file))
    vdd = supply(args.vdd, "SIGNOFF_VDD", "--vdd")
    volts = table.real(args.vector)
    result = eye.measure(table.scale, volts, args.rate, vdd, args.t0, args.pattern, skip=args.skip)
    notes = [f"{result.judged_bits} bits judged, latency {result.latency_ui} UI, "
             f"sampled {result.phase_ui:.3f} UI after each bit start"]
    if args.png:
        png = in_signoff_dir(args.png)
        eye.plot(png, table.scale, volts, args.rate, vdd, args.t0, result)
        notes.append(f"eye diagram in {png}")
    figures = [("bit_errors", result.bit_errors), ("eye_height_frac", result.eye_height_frac),
               ("eye_width_ui", result.eye_width_ui), ("dcd_ps", result.dcd_ui / args.rate * 1e12)]
    return figures, notes


def run_ac(args):
    table = read_wrdata(in_signoff_dir(args.file))
    result = ac.transimpedance(table.scale, table.complex(args.vector))
    return [("zt_dbohm", result.zt_dbohm), ("bw_ghz", result.bw_ghz)], []


def run_loop(args):
    margins = []
    for name in args.file:
        table = read_wrdata(in_signoff_dir(name))
        gain = loop.tian_loop_gain(*(table.complex(vector) for vector in ("vx1", "ix1", "vx2", "ix2")))
        margins.append(loop.phase_margin(table.scale, gain, source=name))
    worst = loop.worst_margin(margins)
    notes = [f"{margin.source}: {margin.pm_deg:.2f} deg at {margin.unity_hz / 1e9:.4g} GHz" for margin in margins]
    notes.append(f"worst margin from {worst.source}")
    return [("pm_deg", worst.pm_deg)], notes


def run_wake(args):
    table = read_wrdata(in_signoff_dir(args.file))
    vddl = supply(args.vddl, "SIGNOFF_VDDL", "--vddl")
    vdd = supply(args.vdd, "SIGNOFF_VDD", "--vdd")
    pairs = {}
    for pair in args.vce:
        collector, colon, emitter = pair.partition(":")
        if not colon or not collector or not emitter or ":" in emitter:
            raise MeasureError(f"--vce {pair!r} must be COLLECTOR:EMITTER")
        pairs[pair] = table.real(collector) - table.real(emitter)

    result = wake.measure(table.scale, table.real(args.en), table.real(args.valid), table.real(args.dout),
                          args.rate, vddl, vdd, args.pattern, after=args.after)
    vce = wake.vce_range(table.scale, pairs)
    notes = [f"en rises at {result.en_rise * 1e9:.4f} ns, rx_valid at {result.valid_rise * 1e9:.4f} ns",
             f"{result.eye.judged_bits} bits judged, latency {result.eye.latency_ui} UI",
             f"least Vce on {vce.min_name} at {vce.min_time * 1e9:.4g} ns, "
             f"greatest on {vce.max_name} at {vce.max_time * 1e9:.4g} ns"]
    figures = [("wake_ns", result.wake_ns), ("bit_errors", result.bit_errors),
               ("judged_bits", result.eye.judged_bits),
               ("vce_min_v", vce.vce_min_v), ("vce_max_v", vce.vce_max_v)]
    return figures, notes


# ---------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------

def finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not a finite number")
    return value


def positive(text):
    value = finite(text)
    if value <= 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not positive")
    return value


def parser():
    top = argparse.ArgumentParser(prog="python -m dhavo.post",
                                  description="Print figures from ngspice wrdata files in $SIGNOFF_DIR.")
    subcommands = top.add_subparsers(dest="command", required=True)

    command = subcommands.add_parser("eye", help="bit errors, eye height and width of a transient")
    command.add_argument("--file", required=True)
    command.add_argument("--vector", default="v(dout)")
    command.add_argument("--rate", type=positive, required=True, help="bit rate in b/s")
    command.add_argument("--t0", type=finite, required=True, help="start of the first input bit in s")
    command.add_argument("--pattern", required=True)
    command.add_argument("--skip", type=int, default=0, help="leading bits not judged")
    command.add_argument("--vdd", help="output supply in V (default: $SIGNOFF_VDD)")
    command.add_argument("--png", help="eye diagram to write")
    command.set_defaults(run=run_eye)

    command = subcommands.add_parser("ac", help="transimpedance and bandwidth")
    command.add_argument("--file", required=True)
    command.add_argument("--vector", required=True, help="complex transimpedance for 1 A of AC input")
    command.set_defaults(run=run_ac)

    command = subcommands.add_parser("loop", help="worst phase margin of Tian injection files")
    command.add_argument("--file", required=True, action="append", help="file with vx1 ix1 vx2 ix2")
    command.set_defaults(run=run_loop)

    command = subcommands.add_parser("wake", help="wake time, bit errors and Vce range")
    command.add_argument("--file", required=True)
    command.add_argument("--rate", type=positive, required=True, help="bit rate in b/s")
    command.add_argument("--pattern", default="prbs7:60", help="bits sent from en's rise (default: prbs7:60)")
    command.add_argument("--vce", required=True, action="append", help="COLLECTOR:EMITTER vector names")
    command.add_argument("--after", type=finite, help="judge the wake at en's first rise after this time in s")
    command.add_argument("--en", default="v(en)")
    command.add_argument("--valid", default="v(rx_valid)")
    command.add_argument("--dout", default="v(dout)")
    command.add_argument("--vddl", help="control supply in V (default: $SIGNOFF_VDDL)")
    command.add_argument("--vdd", help="output supply in V (default: $SIGNOFF_VDD)")
    command.set_defaults(run=run_wake)
    return top


def figure_text(name, value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}, not a figure")
    return f"{value:.6g}"


def run_command(args):
    """Run a sub-command and print its notes and figures, or only an error."""
    try:
        figures, notes = args.run(args)
        lines = [f"{name} = {figure_text(name, value)}" for name, value in figures]
    except (MeasureError, OSError) as error:
        print(f"error: {args.command}: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"# {note}")
    for line in lines:
        print(line)
    return 0


def main(argv=None):
    return run_command(parser().parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
