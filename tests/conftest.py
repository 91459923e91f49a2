# =====================================================================
# conftest.py            Shared helpers of the measurement tests
# =====================================================================

import functools
import os
import shutil
import subprocess
import sys
from pathlib import Path

# Each process gets one BLAS thread, set before numpy loads, to stay within two cores.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


def needs_ngspice(test):
    """A case that runs ngspice fails, never skips, where ngspice is missing."""
    @functools.wraps(test)
    def checked(*args, **kwargs):
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not on PATH, so this case cannot run")
        return test(*args, **kwargs)
    return checked


def nrz(bits, rate, t0, delay_ui, low, high, ramp_ui=0.2, jitter_ui=None, levels=None,
        points_per_ui=40, tail_ui=8):
    """Linear-edged NRZ of bits, bit k starting at t0 + (k + delay_ui) / rate.

    Every change of level ramps over ramp_ui, centred on the delayed
    boundary, and jitter_ui[n] moves the n-th change. levels, when
    given, sets each bit's voltage in place of low and high.
    """
    interval = 1.0 / rate
    values = np.where(np.asarray(bits) == 1, high, low) if levels is None else np.asarray(levels, dtype=float)
    corners = [(0.0, low)]
    previous, change = low, 0
    for index, value in enumerate(values):
        if value != previous:
            shift = 0.0 if jitter_ui is None else jitter_ui[change % len(jitter_ui)]
            centre = t0 + (index + delay_ui + shift) * interval
            corners.append((centre - ramp_ui * interval / 2, previous))
            corners.append((centre + ramp_ui * interval / 2, value))
            previous, change = value, change + 1
    end = t0 + (len(values) + delay_ui + tail_ui) * interval
    corners.append((end, previous))
    corner_time, corner_volts = np.array(corners).T
    assert (np.diff(corner_time) > 0).all(), "ramps overlap, shorten ramp_ui or jitter_ui"
    grid = np.arange(0.0, end, interval / points_per_ui)
    time = np.union1d(grid, corner_time)
    return time, np.interp(time, corner_time, corner_volts)


def write_wrdata(path, scale_name, scale, vectors):
    """Write vectors in ngspice wrdata layout, complex ones as two columns."""
    names, columns = [scale_name], [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in np.column_stack(columns):
        lines.append(" " + "".join(f"{value:<16.8e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def run_post(*args, folder, extra_env=None):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    env.pop("SIGNOFF_VDD", None)
    env.pop("SIGNOFF_VDDL", None)
    env.update(extra_env or {})
    return subprocess.run([sys.executable, "-m", "dhavo.post", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and not line.startswith("#"):
            values[name.strip()] = float(value)
    return values


def assert_refused(result, *figure_names):
    """A failed run: non-zero exit, a message on stderr, no figure printed."""
    assert result.returncode != 0
    assert "error" in result.stderr.lower()
    for name in figure_names:
        assert name not in result.stdout
