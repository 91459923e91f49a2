# =====================================================================
# test_model.py          Core model fit, compiled model and records
# =====================================================================

import functools
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest
from conftest import ROOT, assert_refused, figures, needs_ngspice, nrz

from dhavo import MeasureError
from dhavo.ac import transimpedance
from dhavo.model import (CARD_FILE, Parameters, compile_model, falling_edge, fill, fit_limit,
                         fit_two_poles, ngspice, read_card, spiceinit, two_pole, wake_time_constant)
from dhavo.post import read_wrdata
from dhavo.records import (ideal_comparator, judge, parse_peaks, prbs15, read_record,
                           threshold_code)

FREQ = np.logspace(6, np.log10(3e10), 178)


def needs_openvaf(test):
    """A case that compiles the model fails, never skips, where openvaf is missing."""
    @functools.wraps(test)
    def checked(*args, **kwargs):
        if shutil.which("openvaf") is None:
            pytest.fail("openvaf is not on PATH, so this case cannot run")
        return test(*args, **kwargs)
    return checked


def run_module(module, *args, folder, extra_env=None):
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF")}
    env.update(PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(folder), **(extra_env or {}))
    return subprocess.run([sys.executable, "-m", module, *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=600)


def run_model(*args, folder, extra_env=None):
    return run_module("dhavo.model", *args, folder=folder, extra_env=extra_env)


def run_records(*args, folder):
    return run_module("dhavo.records", *args, folder=folder)


# ---------------------------------------------------------------------
# Two-pole fit
# ---------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(1.2e9, 6e9), (6e9, 1.2e9)])
def test_two_poles_returned_in_order(first, second):
    fit = fit_two_poles(FREQ, two_pole(FREQ, 400.0, first, second))
    assert fit.zt_ohm == pytest.approx(400.0, rel=1e-4)
    assert fit.f1_hz == pytest.approx(1.2e9, rel=5e-3)
    assert fit.f2_hz == pytest.approx(6e9, rel=5e-3)
    assert fit.error < 1e-4


def test_two_equal_poles():
    fit = fit_two_poles(FREQ, two_pole(FREQ, 300.0, 2e9, 2e9))
    assert fit.f1_hz == pytest.approx(2e9, rel=2e-2)
    assert fit.f2_hz == pytest.approx(2e9, rel=2e-2)


def test_third_pole_keeps_bandwidth():
    # A far third pole moves the fitted pair a little, never the bandwidth.
    response = two_pole(FREQ, 400.0, 1.5e9, 8e9) / (1 + 1j * FREQ / 60e9)
    fit = fit_two_poles(FREQ, response)
    assert fit.f1_hz == pytest.approx(1.5e9, rel=3e-2)
    assert fit.f2_hz == pytest.approx(8e9, rel=0.15)
    fitted = transimpedance(FREQ, two_pole(FREQ, fit.zt_ohm, fit.f1_hz, fit.f2_hz))
    assert fitted.bw_hz == pytest.approx(transimpedance(FREQ, response).bw_hz, rel=1e-2)


def test_inverted_response_is_refused():
    with pytest.raises(MeasureError, match="not a positive transimpedance"):
        fit_two_poles(FREQ, -two_pole(FREQ, 400.0, 1.2e9, 6e9))


def test_short_sweep_is_refused():
    short = FREQ[FREQ < 2e9]
    with pytest.raises(MeasureError, match="(below the fit band|never falls)"):
        fit_two_poles(short, two_pole(short, 400.0, 1.2e9, 6e9))


def test_nan_response_is_refused():
    response = two_pole(FREQ, 400.0, 1.2e9, 6e9)
    response[40] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        fit_two_poles(FREQ, response)


# ---------------------------------------------------------------------
# Limiting level
# ---------------------------------------------------------------------

CURRENT = np.linspace(-200e-6, 800e-6, 101)


def test_limit_known():
    volts = 0.3 * np.tanh(400.0 * CURRENT / 0.3) + 1.5e-3
    fit = fit_limit(CURRENT, volts, 400.0)
    assert fit.vlim_v == pytest.approx(0.3, rel=1e-3)
    assert fit.offset_v == pytest.approx(1.5e-3, abs=1e-5)


def test_linear_sweep_has_no_limit():
    with pytest.raises(MeasureError, match="no limiting"):
        fit_limit(CURRENT, 400.0 * CURRENT, 400.0)


def test_sweep_not_through_zero_is_refused():
    with pytest.raises(MeasureError, match="through zero"):
        fit_limit(CURRENT + 300e-6, 0.3 * np.tanh(400.0 * CURRENT / 0.3), 400.0)


def test_falling_sweep_is_refused():
    with pytest.raises(MeasureError, match="must rise"):
        fit_limit(CURRENT[::-1], 0.3 * np.tanh(400.0 * CURRENT[::-1] / 0.3), 400.0)


# ---------------------------------------------------------------------
# Wake time constant
# ---------------------------------------------------------------------

TIME = np.arange(0, 61e-9, 10e-12)
START = 1e-9


def first_order(final, tau):
    return np.where(TIME < START, 0.0, final * (1 - np.exp(-(TIME - START) / tau)))


@pytest.mark.parametrize("final", [-60e-3, 45e-3])
def test_wake_first_order(final):
    assert wake_time_constant(TIME, first_order(final, 5e-9), START, final) == pytest.approx(5e-9, rel=2e-3)


@pytest.mark.parametrize("early, late", [(3.0, 1.5), (1.5, 3.0)])
def test_wake_takes_last_excursion(early, late):
    # Two excursions outside the band, each size in either order: the later one counts.
    final = -50e-3
    volts = np.where(TIME < START, 0.0, final)
    volts = np.where((TIME >= 4e-9) & (TIME < 6e-9), final * early, volts)
    volts = np.where((TIME >= 12e-9) & (TIME < 14e-9), final * (2 - late), volts)
    assert wake_time_constant(TIME, volts, START, final) == pytest.approx(13e-9, abs=20e-12)


def test_wake_never_settling_is_refused():
    with pytest.raises(MeasureError, match="never settles"):
        wake_time_constant(TIME, first_order(-60e-3, 5e-9), START, 60e-3)


def test_wake_settling_at_the_end_is_refused():
    with pytest.raises(MeasureError, match="too near its end"):
        wake_time_constant(TIME, first_order(-60e-3, 52e-9), START, -60e-3)


def test_wake_already_settled_is_refused():
    with pytest.raises(MeasureError, match="already settled"):
        wake_time_constant(TIME, np.full(TIME.size, -60e-3), START, -60e-3)


def test_wake_without_step_is_refused():
    with pytest.raises(MeasureError, match="no step"):
        wake_time_constant(TIME, first_order(-60e-3, 5e-9), START, 0.0)


def test_falling_edge():
    volts = np.interp(TIME, [0, 1e-9, 1.1e-9, 61e-9], [1.2, 1.2, 0, 0])
    assert falling_edge(TIME, volts, 0.6) == pytest.approx(1.05e-9, abs=1e-13)
    with pytest.raises(MeasureError, match="never falls"):
        falling_edge(TIME, 1.2 - volts, 0.6)


# ---------------------------------------------------------------------
# Model card
# ---------------------------------------------------------------------

KNOWN = Parameters(zt=500.0, f1=1e9, f2=5e9, vlim=0.2, tau_wake=4e-9, pd_mid=0.6)


def test_card_round_trip(tmp_path):
    path = tmp_path / CARD_FILE
    path.write_text(KNOWN.card("test card"))
    assert read_card(path) == KNOWN


@pytest.mark.parametrize("damage", ["missing", "garbled", "negative", "short", "empty"])
def test_bad_card_is_refused(tmp_path, damage):
    path = tmp_path / CARD_FILE
    text = KNOWN.card("test card")
    if damage == "garbled":
        path.write_text(text.replace("= 5e+09", "= 5e+O9"))
    elif damage == "negative":
        path.write_text(text.replace("= 500", "= -500"))
    elif damage == "short":
        path.write_text("\n".join(line for line in text.splitlines() if "vlim" not in line))
    elif damage == "empty":
        path.write_text("")
    with pytest.raises(MeasureError):
        read_card(path)


# ---------------------------------------------------------------------
# Bench and ngspice
# ---------------------------------------------------------------------

def test_bench_outside_signoff_is_refused(tmp_path):
    result = run_model("bench", folder=tmp_path)
    assert_refused(result, "bw_error_pct", "wake_tau_ns")


def test_bench_with_missing_netlist_is_refused(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    result = run_model("bench", folder=tmp_path,
                       extra_env={"SIGNOFF_HEADER": str(header), "SIGNOFF_VDDL": "1.2",
                                  "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")})
    assert_refused(result, "bw_error_pct", "wake_tau_ns")
    assert "cells.spice" in result.stderr


@needs_ngspice
@pytest.mark.parametrize("command", ["print v(nowhere)", "wrdata out.dat v(nowhere)"])
def test_ngspice_error_line_fails(tmp_path, command):
    # ngspice exits 0 here and writes out.dat all the same.
    deck = tmp_path / "broken.sp"
    deck.write_text(f"* broken\nr1 a 0 1k\ni1 0 a 1m\n.control\nop\n{command}\n"
                    "wrdata out.dat v(a)\n.endc\n.end\n")
    with pytest.raises(MeasureError, match="nowhere"):
        ngspice(deck, ["out.dat"])


@needs_ngspice
def test_ngspice_missing_output_fails(tmp_path):
    deck = tmp_path / "quiet.sp"
    deck.write_text("* quiet\nr1 a 0 1k\ni1 0 a 1m\n.control\nop\n.endc\n.end\n")
    with pytest.raises(MeasureError, match="wrote no out.dat"):
        ngspice(deck, ["out.dat"])


@needs_ngspice
@needs_openvaf
def test_compiled_model_known_answer(tmp_path):
    # The deck of the model bench on a card of known values.
    card = tmp_path / CARD_FILE
    card.write_text(KNOWN.card("known card"))
    spiceinit(tmp_path)
    osdi = compile_model(tmp_path)
    deck = fill("model_fit.sp", tmp_path, "model_fit.sp",
                {"OSDI": osdi, "CARD": card, "SINK": "100e-6", "VDDL": "1.2"})
    ngspice(deck, ["model_ac.dat", "model_wake.dat"])

    ac = read_wrdata(tmp_path / "model_ac.dat")
    response = transimpedance(ac.scale, ac.complex("out"))
    expected = transimpedance(FREQ, two_pole(FREQ, 500.0, 1e9, 5e9))
    assert response.zt_dbohm == pytest.approx(20 * math.log10(500.0), abs=0.01)
    assert response.bw_hz == pytest.approx(expected.bw_hz, rel=5e-3)

    wake = read_wrdata(tmp_path / "model_wake.dat")
    final = 0.2 * math.tanh(-500.0 * 100e-6 / 0.2)
    assert wake.real("out")[-1] == pytest.approx(final, rel=1e-3)
    start = falling_edge(wake.scale, wake.real("pd"), 0.6)
    assert wake_time_constant(wake.scale, wake.real("out"), start, final) == pytest.approx(4e-9, rel=1e-2)


# ---------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------

def test_prbs15():
    bits = prbs15(32767 + 200)
    assert (bits[:15] == 1).all() and bits[15] == 0
    assert (bits[32767:] == bits[:200]).all()
    assert int(bits[:32767].sum()) == 16384
    index = np.arange(15, bits.size)
    assert (bits[index] == bits[index - 14] ^ bits[index - 15]).all()
    with pytest.raises(MeasureError):
        prbs15(10, state=0)


@pytest.mark.parametrize("peak, code", [(100e-6, 2), (150e-6, 3), (250e-6, 5), (300e-6, 6),
                                        (350e-6, 7), (500e-6, 7)])
def test_threshold_code(peak, code):
    assert threshold_code(peak) == code


def test_threshold_code_refuses_no_light():
    with pytest.raises(MeasureError):
        threshold_code(0.0)


def test_ideal_comparator_crossings():
    # A triangle wave is linear between samples, so its zeros are exact.
    time = np.linspace(0, 10e-9, 1001)
    volts = 2 * np.abs((time / 2e-9 + 0.3) % 1.0 - 0.5) - 0.5
    sliced_time, sliced = ideal_comparator(time, volts)
    crossings = sliced_time[sliced == 0.5]
    expected = np.arange(10) * 1e-9 + 0.9e-9
    assert crossings == pytest.approx(expected, abs=1e-15)
    assert set(np.unique(sliced)) == {0.0, 0.5, 1.0}
    assert (sliced[sliced != 0.5] == (volts > 0)).all()


RATE = 1e9
T0 = 5e-9


@pytest.mark.parametrize("sign", [1, -1])
def test_judge_known_eye(sign):
    bits = prbs15(400)
    time, volts = nrz(bits, RATE, T0, 0.3, -0.04, 0.06, jitter_ui=[0.05, -0.05])
    record = judge(time, sign * (volts - 0.01), bits, 250e-6, 5, rate=RATE, t0=T0, skip=10)
    if sign > 0:
        assert record.bit_errors == 0
        assert record.eye_width_ui == pytest.approx(0.9, abs=2e-3)
        assert record.opening_mv == pytest.approx(100.0, abs=0.1)
    else:
        assert record.bit_errors == record.judged_bits


@pytest.mark.parametrize("damage", ["missing", "header", "garbled"])
def test_bad_record_is_refused(tmp_path, damage):
    path = tmp_path / "records.dat"
    if damage == "header":
        path.write_text(" time v(x)\n 0 0\n 1e-9 1\n")
    elif damage == "garbled":
        path.write_text(" time out\n 0 0\n 1e-9 x\n")
    with pytest.raises(MeasureError):
        read_record(path)


def test_peak_list():
    assert parse_peaks("100, 250") == pytest.approx([100e-6, 250e-6])
    for text in ("", "100 x", "-100"):
        with pytest.raises(MeasureError):
            parse_peaks(text)


@needs_ngspice
@needs_openvaf
def test_short_records(tmp_path):
    card = tmp_path / CARD_FILE
    card.write_text(KNOWN.card("known card"))
    result = run_records("--card", str(card), "--out", str(tmp_path / "records"),
                       "--bits", "1000", "--peaks", "100,500", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["bit_errors_100ua"] == 0 and values["bit_errors_500ua"] == 0
    assert 0.5 < values["eye_width_ui_100ua"] <= 1.0
    # 500 uA at code 7 sits off centre, so its eye is narrower than at 100 uA, code 2.
    assert values["eye_width_ui_500ua"] < values["eye_width_ui_100ua"]
    assert (tmp_path / "records" / "records.md").is_file()


def test_records_without_card_is_refused(tmp_path):
    result = run_records("--card", str(tmp_path / "none.spice"), "--out", str(tmp_path),
                       folder=tmp_path)
    assert_refused(result, "eye_width_ui")
