# =====================================================================
# test_loop.py           Tian loop gain and phase margin
# =====================================================================

import subprocess

import numpy as np
import pytest
from conftest import assert_refused, figures, needs_ngspice, run_post, write_wrdata

from dhavo import MeasureError
from dhavo.loop import phase_margin, tian_loop_gain, worst_margin
from dhavo.post import read_wrdata

FREQ = np.logspace(4, 11, 1401)


def two_pole(gain, first, second, freq=FREQ):
    return gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second))


def two_pole_margin(gain, first, second):
    # |T| = 1 where (1 + x^2)(1 + y^2) = gain^2 with x = f/first, y = f/second
    a, b = 1 / first ** 2, 1 / second ** 2
    square = (-(a + b) + np.sqrt((a + b) ** 2 - 4 * a * b * (1 - gain ** 2))) / (2 * a * b)
    unity = np.sqrt(square)
    return 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second)), unity


# ---------------------------------------------------------------------
# Injection circuit
# ---------------------------------------------------------------------
# An inverting VCVS with an RC pole drives node x through ro, and x
# feeds the loop input y, loaded by rin || cin. vinj runs from x (+)
# to y (-) and iinj injects into x.

CIRCUIT = dict(gain=100.0, r1=1e3, c1=1e-12, ro=1e3, rin=10e3, cin=0.5e-12)


def true_loop_gain(freq, gain, r1, c1, ro, rin, cin):
    s = 2j * np.pi * freq
    load = 1 / (1 / rin + s * cin)
    return gain / (1 + s * r1 * c1) * load / (load + ro)


def injection_runs(freq, gain, r1, c1, ro, rin, cin):
    s = 2j * np.pi * freq
    load = 1 / (1 / rin + s * cin)
    return injection(-gain / (1 + s * r1 * c1), ro, load)


def injection(forward, ro, load):
    """vx1, ix1, vx2, ix2 of x driven by forward * v(y) through ro, y loaded by load."""
    runs = []
    for vinj, iinj in ((1.0, 0.0), (0.0, 1.0)):
        vy = (vinj / ro - iinj) / ((forward - 1) / ro - 1 / load)
        runs += [vy + vinj, vy / load]
    return runs


def test_tian_matches_true_loop_gain():
    gain = tian_loop_gain(*injection_runs(FREQ, **CIRCUIT))
    assert np.allclose(gain, true_loop_gain(FREQ, **CIRCUIT), rtol=1e-9, atol=0)


def test_tian_with_swapped_runs_is_wrong():
    vx1, ix1, vx2, ix2 = injection_runs(FREQ, **CIRCUIT)
    assert not np.allclose(tian_loop_gain(vx2, ix2, vx1, ix1), true_loop_gain(FREQ, **CIRCUIT), rtol=1e-3)


# ---------------------------------------------------------------------
# Phase margin
# ---------------------------------------------------------------------

@pytest.mark.parametrize("gain, first, second", [(1000.0, 1e6, 1e9), (100.0, 1e7, 2e8), (10.0, 1e8, 1e8)])
def test_two_pole_margin(gain, first, second):
    expected, unity = two_pole_margin(gain, first, second)
    margin = phase_margin(FREQ, two_pole(gain, first, second))
    assert margin.pm_deg == pytest.approx(expected, abs=0.05)
    assert margin.unity_hz == pytest.approx(unity, rel=1e-3)


def test_margin_of_injection_circuit():
    margin = phase_margin(FREQ, tian_loop_gain(*injection_runs(FREQ, **CIRCUIT)))
    truth = true_loop_gain(FREQ, **CIRCUIT)
    index = np.argmin(np.abs(np.abs(truth) - 1))
    assert margin.pm_deg == pytest.approx(180 + np.degrees(np.angle(truth[index])), abs=0.3)


def test_flipped_sign_is_refused():
    with pytest.raises(MeasureError, match="not negative feedback"):
        phase_margin(FREQ, -two_pole(1000.0, 1e6, 1e9))
    flipped = dict(CIRCUIT, gain=-CIRCUIT["gain"])
    with pytest.raises(MeasureError):
        phase_margin(FREQ, tian_loop_gain(*injection_runs(FREQ, **flipped)))


def test_gain_below_one_is_refused():
    with pytest.raises(MeasureError, match="never falls"):
        phase_margin(FREQ, two_pole(0.5, 1e6, 1e9))


def test_third_pole_lowers_margin():
    gain = two_pole(1000.0, 1e6, 1e9) / (1 + 1j * FREQ / 2e9)
    assert phase_margin(FREQ, gain).pm_deg < two_pole_margin(1000.0, 1e6, 1e9)[0] - 10


def test_worst_margin_either_order():
    good = phase_margin(FREQ, two_pole(1000.0, 1e6, 1e9), source="active")
    poor = phase_margin(FREQ, two_pole(1000.0, 1e6, 1e8), source="standby")
    assert worst_margin([good, poor]).source == "standby"
    assert worst_margin([poor, good]).source == "standby"


# ---------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------

def loop_file(path, gain, first, second):
    # The forward gain is scaled so that T across the resistive ro and load is the two-pole one.
    ro, load = 2e3, 5e3
    forward = -two_pole(gain, first, second) * (load + ro) / load
    vectors = dict(zip(("vx1", "ix1", "vx2", "ix2"), injection(forward, ro, load)))
    write_wrdata(path, "frequency", FREQ, vectors)
    return path


def test_loop_file_helper_gives_its_gain(tmp_path):
    table = read_wrdata(loop_file(tmp_path / "loop.dat", 1000.0, 1e6, 1e9))
    gain = tian_loop_gain(*(table.complex(name) for name in ("vx1", "ix1", "vx2", "ix2")))
    assert np.allclose(gain, two_pole(1000.0, 1e6, 1e9), rtol=1e-6)


@pytest.mark.parametrize("order", [("active.dat", "standby.dat"), ("standby.dat", "active.dat")])
def test_cli_reports_worst_file(tmp_path, order):
    loop_file(tmp_path / "active.dat", 1000.0, 1e6, 1e9)
    loop_file(tmp_path / "standby.dat", 1000.0, 1e6, 1e8)
    result = run_post("loop", "--file", order[0], "--file", order[1], folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["pm_deg"] == pytest.approx(two_pole_margin(1000.0, 1e6, 1e8)[0], abs=0.05)
    assert "worst margin from standby.dat" in result.stdout


@pytest.mark.parametrize("damage", ["missing", "column", "no_cross"])
def test_cli_refuses_bad_input(tmp_path, damage):
    loop_file(tmp_path / "active.dat", 1000.0, 1e6, 1e9)
    other = tmp_path / "standby.dat"
    if damage == "column":
        loop_file(other, 1000.0, 1e6, 1e8)
        other.write_text(other.read_text().replace("ix2", "iy2"))
    elif damage == "no_cross":
        loop_file(other, 0.5, 1e6, 1e8)
    result = run_post("loop", "--file", "active.dat", "--file", "standby.dat", folder=tmp_path)
    assert_refused(result, "pm_deg")
    assert "standby.dat" in result.stderr


# ---------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------

DECK = """* Tian injection check
rin y 0 {rin}
cin y 0 {cin}
e1 n1 0 y 0 {negative}
r1 n1 n2 {r1}
c1 n2 0 {c1}
e2 n3 0 n2 0 1
ro n3 x {ro}
vinj x y dc 0 ac 1
iinj 0 x dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 200 1e4 1e11
alter vinj acmag=0
alter iinj acmag=1
ac dec 200 1e4 1e11
let vx1 = ac1.v(x)
let ix1 = ac1.i(vinj)
let vx2 = ac2.v(x)
let ix2 = ac2.i(vinj)
wrdata loop.dat vx1 ix1 vx2 ix2
.endc
.end
"""


@needs_ngspice
def test_ngspice_injection(tmp_path):
    (tmp_path / "loop.sp").write_text(DECK.format(negative=-CIRCUIT["gain"], **CIRCUIT))
    subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    table = read_wrdata(tmp_path / "loop.dat")
    gain = tian_loop_gain(*(table.complex(name) for name in ("vx1", "ix1", "vx2", "ix2")))
    assert np.allclose(gain, true_loop_gain(table.scale, **CIRCUIT), rtol=1e-5)
    result = run_post("loop", "--file", "loop.dat", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    expected = phase_margin(table.scale, true_loop_gain(table.scale, **CIRCUIT)).pm_deg
    assert figures(result.stdout)["pm_deg"] == pytest.approx(expected, abs=0.01)
