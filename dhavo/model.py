# =====================================================================
# model.py               Core model fit and the model bench
# =====================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dhavo import MeasureError
from dhavo.ac import checked_sweep, transimpedance
from dhavo.eye import checked_waveform
from dhavo.post import read_wrdata, run_command

ROOT       = Path(__file__).resolve().parents[1]
VERILOG_A  = ROOT / "model" / "dhavo_core.va"
MODULE     = "dhavo_core"
CARD_FILE  = "dhavo_core_fit.spice"
CARD_NAME  = "dhavo_core_fit"

FIT_SPAN        = 2.0          # pole fit band, multiples of the core's bandwidth
FIT_POINTS      = 10
FIT_ITERATIONS  = 200
POLE_REACH      = 100.0        # farthest pole the band may imply, multiples of its top
LIMIT_RANGE     = (1e-3, 1e2)  # V
WAKE_LEVEL      = math.exp(-1)
WAKE_WINDOW     = 0.8          # share of the record in which the wake must settle
INPUT_SENSE_OHM = 1.0
PD_WIDTH_V      = 0.05
CODE5_SINK_A    = 125e-6       # threshold code 5 of model_core.sp


# ---------------------------------------------------------------------
# Two-pole fit
# ---------------------------------------------------------------------

@dataclass
class PoleFit:
    zt_ohm:     float
    f1_hz:      float
    f2_hz:      float
    error:      float          # rms of (model - data) / |data| over the band
    points:     int
    iterations: int


def two_pole(freq, zt, f1, f2):
    freq = np.asarray(freq, dtype=float)
    return zt / ((1 + 1j * freq / f1) * (1 + 1j * freq / f2))


def initial_poles(freq, ratio):
    """Levy's linear estimate of two real poles from 1/H - 1 = s a + s^2 b."""
    excess = 1 / ratio - 1
    a = np.sum(freq * excess.imag) / np.sum(freq ** 2)
    b = -np.sum(freq ** 2 * excess.real) / np.sum(freq ** 4)
    if a <= 0 or b <= 0:
        return None
    discriminant = a * a - 4 * b
    if discriminant < 0:
        pole = 1 / math.sqrt(b)
        return pole, pole
    root = math.sqrt(discriminant)
    return (a - root) / (2 * b), (a + root) / (2 * b)


def fit_two_poles(freq, response, span=FIT_SPAN):
    """zt from the lowest frequency, two real poles fitted up to span times the bandwidth."""
    freq, response = checked_sweep(freq, response)
    low = response[0]
    if low.real <= 0:
        raise MeasureError(f"the response at {freq[0]:.4g} Hz is {low:.4g} ohm, not a positive transimpedance")
    if abs(low.imag) > 0.05 * abs(low):
        raise MeasureError(f"the response at {freq[0]:.4g} Hz has a phase of "
                           f"{math.degrees(np.angle(low)):.1f} deg, so it is not yet flat")
    zt = abs(low)
    bandwidth = transimpedance(freq, response).bw_hz
    top = span * bandwidth
    if freq[-1] < top:
        raise MeasureError(f"the sweep ends at {freq[-1]:.4g} Hz, below the fit band's top of {top:.4g} Hz")
    band = freq <= top
    if np.count_nonzero(band) < FIT_POINTS:
        raise MeasureError(f"only {np.count_nonzero(band)} points below {top:.4g} Hz, fewer than {FIT_POINTS}")
    freq, ratio = freq[band], response[band] / zt
    weight = 1 / np.abs(ratio)

    start = initial_poles(freq, ratio) or (bandwidth, 4 * bandwidth)
    logs = np.log(np.asarray(start, dtype=float))

    def residual(logs):
        poles = np.exp(logs)
        fitted = two_pole(freq, 1.0, *poles)
        error = (fitted - ratio) * weight
        return fitted, np.concatenate((error.real, error.imag))

    # Levenberg-Marquardt on the logarithms of the poles
    fitted, error = residual(logs)
    cost = float(error @ error)
    damping = 1e-3
    for iteration in range(1, FIT_ITERATIONS + 1):
        poles = np.exp(logs)
        columns = [fitted * (1j * freq / pole) / (1 + 1j * freq / pole) * weight for pole in poles]
        jacobian = np.vstack((np.column_stack([c.real for c in columns]),
                              np.column_stack([c.imag for c in columns])))
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -gradient)
        trial_fitted, trial_error = residual(logs + step)
        trial_cost = float(trial_error @ trial_error)
        if trial_cost <= cost:
            settled = cost - trial_cost <= 1e-12 * cost and np.max(np.abs(step)) < 1e-9
            logs, fitted, error, cost = logs + step, trial_fitted, trial_error, trial_cost
            damping = max(damping / 3, 1e-12)
            if settled:
                break
        else:
            damping *= 4
            if damping > 1e12:
                break
    else:
        raise MeasureError(f"the two-pole fit did not settle in {FIT_ITERATIONS} iterations")
    if damping > 1e12:
        raise MeasureError("the two-pole fit stalled before it settled")

    f1, f2 = sorted(float(pole) for pole in np.exp(logs))
    if not (math.isfinite(f1) and math.isfinite(f2)) or f2 > POLE_REACH * top:
        raise MeasureError(f"the fit puts a pole at {f2:.4g} Hz, beyond what a band up to {top:.4g} Hz resolves")
    return PoleFit(zt_ohm=float(zt), f1_hz=f1, f2_hz=f2, error=math.sqrt(cost / freq.size),
                   points=int(freq.size), iterations=iteration)


# ---------------------------------------------------------------------
# Limiting level
# ---------------------------------------------------------------------

@dataclass
class LimitFit:
    vlim_v:   float
    offset_v: float
    error_v:  float


def fit_limit(current, volts, zt):
    """vlim of vlim * tanh(zt * i / vlim) against a DC sweep, its offset at zero removed."""
    current, volts = np.asarray(current, dtype=float), np.asarray(volts, dtype=float)
    if current.ndim != 1 or current.shape != volts.shape:
        raise MeasureError("current and voltage must be one-dimensional and of equal length")
    if not (np.isfinite(current).all() and np.isfinite(volts).all()):
        raise MeasureError("the DC sweep holds a NaN or infinite value")
    if current.size < 5:
        raise MeasureError(f"a DC sweep of {current.size} points is too short to fit a limit")
    if (np.diff(current) <= 0).any():
        raise MeasureError("the swept current must rise")
    if not current[0] < 0 < current[-1]:
        raise MeasureError(f"the sweep from {current[0]:.4g} A to {current[-1]:.4g} A "
                           "does not take the net input through zero")
    if not (math.isfinite(zt) and zt > 0):
        raise MeasureError(f"transimpedance {zt!r} is not positive")
    offset = float(np.interp(0.0, current, volts))
    excess = volts - offset

    def cost(limit):
        return float(np.sum((excess - limit * np.tanh(zt * current / limit)) ** 2))

    # coarse grid, then golden section inside the best cell
    grid = np.logspace(*np.log10(LIMIT_RANGE), 241)
    costs = np.array([cost(limit) for limit in grid])
    best = int(np.argmin(costs))
    if best == 0:
        raise MeasureError(f"the limit fit runs into its floor of {LIMIT_RANGE[0]} V")
    if best == grid.size - 1:
        raise MeasureError(f"the sweep shows no limiting below {LIMIT_RANGE[1]} V")
    low, high = math.log(grid[best - 1]), math.log(grid[best + 1])
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(100):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if cost(math.exp(left)) < cost(math.exp(right)):
            high = right
        else:
            low = left
    limit = math.exp((low + high) / 2)
    return LimitFit(vlim_v=limit, offset_v=offset, error_v=math.sqrt(cost(limit) / current.size))


# ---------------------------------------------------------------------
# Wake time constant
# ---------------------------------------------------------------------

def falling_edge(time, volts, level):
    """First time that volts falls through level."""
    time, volts = checked_waveform(time, volts)
    below = np.flatnonzero((volts[:-1] > level) & (volts[1:] <= level))
    if below.size == 0:
        raise MeasureError(f"the pd record never falls through {level:.4g} V")
    index = below[0]
    share = (volts[index] - level) / (volts[index] - volts[index + 1])
    return float(time[index] + share * (time[index + 1] - time[index]))


def wake_time_constant(time, volts, start, final):
    """Time from start after which volts stays within 1/e of its step to final.

    A first-order state stepping from zero at start reaches this band
    after exactly one time constant, so the figure is the time constant
    of the model state that settles as late as the record.
    """
    time, volts = checked_waveform(time, volts)
    if not (math.isfinite(final) and abs(final) > 1e-6):
        raise MeasureError(f"final value {final!r} V leaves no step to time")
    if not time[0] < start < time[-1]:
        raise MeasureError(f"the wake at {start:.4g} s is outside the record")
    after = time >= start
    span, level = time[after], volts[after]
    distance = np.abs(level - final) / abs(final)
    outside = np.flatnonzero(distance > WAKE_LEVEL)
    if outside.size == 0:
        raise MeasureError("the record is already settled when pd falls, so it shows no wake")
    last = outside[-1]
    if last == span.size - 1:
        raise MeasureError(f"the record never settles within 1/e of {final * 1e3:.4g} mV")
    share = (distance[last] - WAKE_LEVEL) / (distance[last] - distance[last + 1])
    settled = span[last] + share * (span[last + 1] - span[last])
    if settled - start > WAKE_WINDOW * (time[-1] - start):
        raise MeasureError(f"the record settles at {settled:.4g} s, too near its end at {time[-1]:.4g} s")
    return float(settled - start)


# ---------------------------------------------------------------------
# Model card
# ---------------------------------------------------------------------

@dataclass
class Parameters:
    zt:       float            # ohm
    f1:       float            # Hz
    f2:       float            # Hz
    vlim:     float            # V
    tau_wake: float            # s
    pd_mid:   float            # V

    def card(self, comment):
        values = {"rin": INPUT_SENSE_OHM, "zt": self.zt, "f1": self.f1, "f2": self.f2, "vlim": self.vlim,
                  "tau_wake": self.tau_wake, "pd_mid": self.pd_mid, "pd_width": PD_WIDTH_V}
        lines = [f"* {comment}", f".model {CARD_NAME} {MODULE}"]
        lines += [f"+ {name:<9} = {value:.6g}" for name, value in values.items()]
        return "\n".join(lines) + "\n"


CARD_LINE = re.compile(r"^\+\s*(\w+)\s*=\s*(\S+)\s*$")


def read_card(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror or error}") from None
    values = {}
    for line in text.splitlines():
        match = CARD_LINE.match(line)
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise MeasureError(f"{path}: {match[1]} = {match[2]!r} is not a number") from None
    wanted = ("zt", "f1", "f2", "vlim", "tau_wake", "pd_mid")
    missing = [name for name in wanted if name not in values]
    if f".model {CARD_NAME} {MODULE}" not in text or missing:
        raise MeasureError(f"{path}: not a {MODULE} model card"
                           + (f", missing {', '.join(missing)}" if missing else ""))
    if not all(math.isfinite(values[name]) and values[name] > 0 for name in wanted):
        raise MeasureError(f"{path}: every parameter must be a positive number")
    return Parameters(**{name: values[name] for name in wanted})


# ---------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------

FAILURE = re.compile(r"\berror\b|aborted|timestep too small|singular matrix|not available", re.IGNORECASE)


def spiceinit(folder):
    """Start-up file of every run: one thread, the kit's OSDI models."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise MeasureError("PDK_ROOT is not set, so the kit's OSDI models cannot be loaded")
    osdi = Path(kit) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        model = osdi / f"{name}.osdi"
        if not model.is_file():
            raise MeasureError(f"the kit's {model} is missing")
        lines.append(f"osdi {model}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def fill(template, folder, name, tokens):
    """Write a deck from a template in benches/, replacing each @TOKEN@."""
    source = ROOT / "benches" / template
    try:
        text = source.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {source}: {error.strerror or error}") from None
    tokens = dict(tokens, ROOT=str(ROOT))
    for token, value in tokens.items():
        text = text.replace(f"@{token}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise MeasureError(f"{source}: no value for {', '.join(sorted(set(left)))}")
    deck = Path(folder) / name
    deck.write_text(text)
    return deck


def ngspice(deck, outputs):
    """Run one deck in its folder; fail on an exit code, an error line or a missing output."""
    deck = Path(deck)
    if shutil.which("ngspice") is None:
        raise MeasureError("ngspice is not on PATH")
    log = deck.with_suffix(".log")
    for name in outputs:
        (deck.parent / name).unlink(missing_ok=True)
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failed = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or failed:
        reason = failed[0] if failed else f"exit code {result.returncode}"
        raise MeasureError(f"ngspice on {deck.name}: {reason} (see {log})")
    for name in outputs:
        if not (deck.parent / name).is_file():
            raise MeasureError(f"ngspice on {deck.name} wrote no {name} (see {log})")
    return log


def compile_model(folder):
    if shutil.which("openvaf") is None:
        raise MeasureError("openvaf is not on PATH")
    target = Path(folder) / f"{MODULE}.osdi"
    target.unlink(missing_ok=True)
    result = subprocess.run(["openvaf", str(VERILOG_A), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise MeasureError(f"openvaf failed on {VERILOG_A}: {(result.stderr or result.stdout).strip()[-400:]}")
    return target


# ---------------------------------------------------------------------
# Model bench
# ---------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; the bench runs under signoff")
    return value


def bench():
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = (Path(environment(name)) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
    try:
        vddl = float(environment("SIGNOFF_VDDL"))
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDDL {os.environ['SIGNOFF_VDDL']!r} is not a number") from None
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed corner")
    spiceinit(folder)
    notes = []

    # core runs
    deck = fill("model_core.sp", folder, "model_core.sp", {"HEADER": header, "NETLIST": netlist})
    ngspice(deck, ["core_ac.dat", "core_dc.dat", "core_wake.dat"])
    ac = read_wrdata(folder / "core_ac.dat")
    dc = read_wrdata(folder / "core_dc.dat")
    wake = read_wrdata(folder / "core_wake.dat")

    # fits
    core = transimpedance(ac.scale, ac.complex("zt"))
    poles = fit_two_poles(ac.scale, ac.complex("zt"))
    sink = CODE5_SINK_A
    limit = fit_limit(dc.scale - sink, dc.real("d"), poles.zt_ohm)
    dark = float(np.interp(-sink, dc.scale - sink, dc.real("d")))
    start = falling_edge(wake.scale, wake.real("v(pd)"), vddl / 2)
    tau = wake_time_constant(wake.scale, wake.real("d"), start, dark)
    notes.append(f"poles fitted on {poles.points} points up to {FIT_SPAN:g} x the core's bandwidth, "
                 f"{poles.iterations} iterations")
    notes.append(f"limit fitted on {dc.scale.size} points of net input {-sink * 1e6:.0f} to "
                 f"{(dc.scale[-1] - sink) * 1e6:.0f} uA, offset {limit.offset_v * 1e3:.3f} mV removed")
    notes.append(f"dark wake: pd falls at {start * 1e9:.3f} ns, e less er settles towards {dark * 1e3:.3f} mV")

    # compiled model against the core
    parameters = Parameters(zt=poles.zt_ohm, f1=poles.f1_hz, f2=poles.f2_hz, vlim=limit.vlim_v,
                            tau_wake=tau, pd_mid=vddl / 2)
    (folder / CARD_FILE).write_text(parameters.card(f"{MODULE} fitted to the extracted front at {corner}"))
    osdi = compile_model(folder)
    deck = fill("model_fit.sp", folder, "model_fit.sp",
                {"OSDI": osdi, "CARD": folder / CARD_FILE, "SINK": f"{sink:.6g}", "VDDL": f"{vddl:.6g}"})
    ngspice(deck, ["model_ac.dat", "model_wake.dat"])
    model_ac = read_wrdata(folder / "model_ac.dat")
    model_wake = read_wrdata(folder / "model_wake.dat")
    model = transimpedance(model_ac.scale, model_ac.complex("out"))
    model_start = falling_edge(model_wake.scale, model_wake.real("pd"), vddl / 2)
    model_dark = parameters.vlim * math.tanh(-parameters.zt * sink / parameters.vlim)
    model_tau = wake_time_constant(model_wake.scale, model_wake.real("out"), model_start, model_dark)

    error = 100 * abs(model.bw_hz - core.bw_hz) / core.bw_hz
    figures = [("bw_error_pct", error),
               ("core_bw_ghz", core.bw_ghz),
               ("model_bw_ghz", model.bw_ghz),
               ("zt_dbohm", 20 * math.log10(poles.zt_ohm)),
               ("f1_ghz", poles.f1_hz / 1e9),
               ("f2_ghz", poles.f2_hz / 1e9),
               ("fit_error_pct", 100 * poles.error),
               ("vlim_mv", limit.vlim_v * 1e3),
               ("limit_error_mv", limit.error_v * 1e3),
               ("wake_tau_ns", tau * 1e9),
               ("model_wake_tau_ns", model_tau * 1e9)]
    return figures, notes


# ---------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------

def run_bench(args):
    return bench()


def parser():
    top = argparse.ArgumentParser(prog="python -m dhavo.model",
                                  description="Fit the core model and compare it with the extracted front.")
    commands = top.add_subparsers(dest="command", required=True)
    command = commands.add_parser("bench", help="model bench of one corner, in $SIGNOFF_DIR")
    command.set_defaults(run=run_bench)
    return top


def main(argv=None):
    return run_command(parser().parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
