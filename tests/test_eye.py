# =====================================================================
# test_eye.py            Eye sampling, latency, height and width
# =====================================================================

import numpy as np
import pytest
from conftest import assert_refused, figures, nrz, run_post, write_wrdata

from dhavo import MeasureError
from dhavo.eye import circular_mean, crossing_times, duty_cycle_distortion, measure
from dhavo.prbs import prbs7

RATE, VDD, T0, SKIP = 1e9, 3.3, 5e-9, 10
BITS = prbs7(137)
JUDGED = 137 - SKIP
JITTER = [0.05, -0.05]


def receiver(delay_ui=2.3, low=0.05, high=0.95, jitter=JITTER, bits=BITS, ramp_ui=0.2):
    return nrz(bits, RATE, T0, delay_ui, low * VDD, high * VDD, ramp_ui=ramp_ui, jitter_ui=jitter)


# ---------------------------------------------------------------------
# Known eyes
# ---------------------------------------------------------------------

def test_clean_eye_with_delay_and_jitter():
    time, volts = receiver()
    eye = measure(time, volts, RATE, VDD, T0, "prbs7:137", skip=SKIP)
    assert eye.bit_errors == 0
    assert eye.judged_bits == JUDGED
    assert eye.latency_ui == 2
    assert eye.phase_ui == pytest.approx(0.8, abs=0.01)
    assert eye.eye_height_frac == pytest.approx(0.90, abs=1e-6)
    assert eye.eye_width_ui == pytest.approx(0.90, abs=1e-6)


def test_smaller_swing_and_more_jitter():
    time, volts = receiver(low=0.3, high=0.7, jitter=[0.1, 0.0, -0.1])
    eye = measure(time, volts, RATE, VDD, T0, "prbs7:137", skip=SKIP)
    assert eye.bit_errors == 0
    assert eye.eye_height_frac == pytest.approx(0.40, abs=1e-6)
    assert eye.eye_width_ui == pytest.approx(0.80, abs=1e-6)


@pytest.mark.parametrize("delay, latency", [(0.3, 0), (1.3, 1), (3.7, 4), (4.3, 4), (5.2, 5)])
def test_latency_found(delay, latency):
    time, volts = receiver(delay_ui=delay, jitter=None)
    eye = measure(time, volts, RATE, VDD, T0, "prbs7:137", skip=SKIP)
    assert eye.latency_ui == latency
    assert eye.bit_errors == 0
    assert eye.eye_width_ui == pytest.approx(1.0, abs=1e-6)


def test_crossings_around_the_ui_boundary():
    # Crossings at phases 0.93 and 0.03 are 0.1 UI apart, not 0.9.
    time, volts = receiver(delay_ui=1.98)
    eye = measure(time, volts, RATE, VDD, T0, "prbs7:137", skip=SKIP)
    assert eye.bit_errors == 0
    assert eye.phase_ui == pytest.approx(0.48, abs=0.01)
    assert eye.eye_width_ui == pytest.approx(0.90, abs=1e-6)
    assert eye.eye_height_frac == pytest.approx(0.90, abs=1e-6)


def test_flipped_bits_are_counted_only_when_judged():
    sent = BITS.copy()
    for index in (5, 40, 77, 101):
        sent[index] ^= 1
    time, volts = receiver(bits=sent, jitter=None)
    eye = measure(time, volts, RATE, VDD, T0, "prbs7:137", skip=SKIP)
    assert eye.bit_errors == 3
    assert eye.eye_height_frac == pytest.approx(-0.90, abs=1e-6)


def test_inverted_output_fails_every_bit():
    time, volts = receiver()
    eye = measure(time, VDD - volts, RATE, VDD, T0, "prbs7:137", skip=SKIP)
    assert eye.bit_errors == JUDGED
    assert eye.eye_height_frac == pytest.approx(-0.90, abs=1e-6)


def test_stuck_output_has_no_width():
    time = np.linspace(0, 160e-9, 2000)
    eye = measure(time, np.zeros_like(time), RATE, VDD, T0, "prbs7:137", skip=SKIP)
    assert eye.bit_errors == int(BITS[SKIP:].sum())
    assert eye.eye_width_ui == 0.0
    assert eye.eye_height_frac == 0.0


def test_height_from_lowest_one_and_highest_zero():
    levels = np.where(BITS == 1, 0.95, 0.05) * VDD
    weak_one = SKIP + int(np.flatnonzero(BITS[SKIP:] == 1)[20])
    weak_zero = SKIP + int(np.flatnonzero(BITS[SKIP:] == 0)[30])
    early_one = int(np.flatnonzero(BITS[:SKIP] == 1)[0])
    levels[weak_one], levels[weak_zero], levels[early_one] = 0.7 * VDD, 0.2 * VDD, 0.55 * VDD
    time, volts = nrz(BITS, RATE, T0, 2.3, 0.05 * VDD, 0.95 * VDD, levels=levels)
    eye = measure(time, volts, RATE, VDD, T0, "prbs7:137", skip=SKIP)
    assert eye.bit_errors == 0
    assert eye.eye_height_frac == pytest.approx(0.50, abs=1e-6)


# ---------------------------------------------------------------------
# Duty-cycle distortion
# ---------------------------------------------------------------------
# Edges alternate, and the first is a rise, so jitter [a, b] moves every
# rise by a and every fall by b.

@pytest.mark.parametrize("jitter, dcd", [
    ([0.05, -0.05], -0.10),
    ([-0.05, 0.05], 0.10),
    ([0.025, -0.025], -0.05),
    ([0.08, 0.08], 0.0),
    (None, 0.0),
])
def test_duty_cycle_known_shifts(jitter, dcd):
    time, volts = receiver(jitter=jitter)
    eye = measure(time, volts, RATE, VDD, T0, "prbs7:137", skip=SKIP)
    assert eye.dcd_ui == pytest.approx(dcd, abs=2e-3)


def test_duty_cycle_across_the_ui_boundary():
    # Rises at phase 0.03 and falls at 0.93 are 0.1 UI apart, not 0.9.
    time, volts = receiver(delay_ui=1.98)
    eye = measure(time, volts, RATE, VDD, T0, "prbs7:137", skip=SKIP)
    assert eye.dcd_ui == pytest.approx(-0.10, abs=2e-3)


def test_duty_cycle_of_inverted_output_changes_sign():
    time, volts = receiver()
    eye = measure(time, VDD - volts, RATE, VDD, T0, "prbs7:137", skip=SKIP)
    assert eye.dcd_ui == pytest.approx(0.10, abs=2e-3)


def test_duty_cycle_helper():
    assert duty_cycle_distortion([1.2e-9, 3.2e-9], [2.1e-9, 5.1e-9], 0.0, 1e-9) == pytest.approx(-0.1)
    assert duty_cycle_distortion([2.1e-9, 5.1e-9], [1.2e-9, 3.2e-9], 0.0, 1e-9) == pytest.approx(0.1)
    assert np.isnan(duty_cycle_distortion([], [2.1e-9], 0.0, 1e-9))
    assert np.isnan(duty_cycle_distortion([1.2e-9], [], 0.0, 1e-9))


def test_stuck_output_has_no_duty_cycle():
    time = np.linspace(0, 160e-9, 2000)
    eye = measure(time, np.full_like(time, VDD), RATE, VDD, T0, "prbs7:137", skip=SKIP)
    assert np.isnan(eye.dcd_ui)


def test_run_too_short_is_refused():
    time, volts = receiver()
    keep = time < T0 + 100e-9
    with pytest.raises(MeasureError, match="run ends"):
        measure(time[keep], volts[keep], RATE, VDD, T0, "prbs7:137", skip=SKIP)


def test_helpers():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    volts = np.array([0.0, 2.0, 2.0, 0.0])
    assert crossing_times(time, volts, 1.0).tolist() == [0.5, 2.5]
    assert crossing_times(time, volts, 1.0, direction=-1).tolist() == [2.5]
    assert abs((circular_mean([0.95, 0.05]) + 0.5) % 1.0 - 0.5) < 1e-12
    assert circular_mean([0.2, 0.4]) == pytest.approx(0.3)


# ---------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------

EYE_ARGS = ["eye", "--file", "rx_eye.dat", "--rate", "1e9", "--t0", "5e-9", "--pattern", "prbs7:137", "--skip", "10"]


def test_cli_prints_figures_and_plot(tmp_path):
    time, volts = receiver()
    write_wrdata(tmp_path / "rx_eye.dat", "time", time, {"v(dout)": volts, "v(other)": volts * 0})
    result = run_post(*EYE_ARGS, "--png", "eye.png", folder=tmp_path, extra_env={"SIGNOFF_VDD": "3.3"})
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["bit_errors"] == 0
    assert values["eye_height_frac"] == pytest.approx(0.90, abs=1e-4)
    assert values["eye_width_ui"] == pytest.approx(0.90, abs=1e-4)
    assert values["dcd_ps"] == pytest.approx(-100, abs=2)
    assert (tmp_path / "eye.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_cli_duty_cycle_in_picoseconds_at_2g(tmp_path):
    time, volts = nrz(BITS, 2e9, T0, 2.3, 0.05 * VDD, 0.95 * VDD, jitter_ui=[-0.05, 0.05])
    write_wrdata(tmp_path / "rx_eye.dat", "time", time, {"v(dout)": volts})
    args = list(EYE_ARGS)
    args[args.index("--rate") + 1] = "2e9"
    result = run_post(*args, folder=tmp_path, extra_env={"SIGNOFF_VDD": "3.3"})
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["dcd_ps"] == pytest.approx(50, abs=1)


def test_cli_refuses_output_with_one_edge(tmp_path):
    time = np.linspace(0, 160e-9, 4000)
    volts = np.where(time > 80.3e-9, VDD, 0.0)
    write_wrdata(tmp_path / "rx_eye.dat", "time", time, {"v(dout)": volts})
    result = run_post(*EYE_ARGS, folder=tmp_path, extra_env={"SIGNOFF_VDD": "3.3"})
    assert_refused(result, "bit_errors", "eye_width_ui", "dcd_ps")
    assert "dcd_ps is nan" in result.stderr


def test_cli_vdd_option_sets_threshold(tmp_path):
    time, volts = receiver()
    write_wrdata(tmp_path / "rx_eye.dat", "time", time, {"v(dout)": volts})
    result = run_post(*EYE_ARGS, "--vdd", "1.65", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["eye_height_frac"] == pytest.approx(1.80, abs=1e-4)


@pytest.mark.parametrize("damage, message", [
    ("missing", "cannot read"),
    ("column", "no vector"),
    ("garbled", "not a row of numbers"),
    ("nan", "NaN"),
    ("short", "columns"),
    ("empty", "no data rows"),
    ("novdd", "SIGNOFF_VDD"),
])
def test_cli_refuses_bad_input(tmp_path, damage, message):
    time, volts = receiver()
    path = write_wrdata(tmp_path / "rx_eye.dat", "time", time, {"v(dout)": volts})
    lines = path.read_text().splitlines()
    env = {"SIGNOFF_VDD": "3.3"}
    if damage == "missing":
        path.unlink()
    elif damage == "column":
        path.write_text(path.read_text().replace("v(dout)", "v(data)"))
    elif damage == "garbled":
        lines[500] = lines[500][:20] + "x.5e-01"
    elif damage == "nan":
        lines[500] = lines[500].rsplit(None, 1)[0] + "  nan"
    elif damage == "short":
        lines[500] = lines[500].rsplit(None, 1)[0]
    elif damage == "empty":
        lines = lines[:1]
    elif damage == "novdd":
        env = {}
    if damage in ("garbled", "nan", "short", "empty"):
        path.write_text("\n".join(lines) + "\n")
    result = run_post(*EYE_ARGS, folder=tmp_path, extra_env=env)
    assert_refused(result, "bit_errors", "eye_height_frac", "eye_width_ui")
    assert message in result.stderr


@pytest.mark.parametrize("option, value", [("--rate", "nan"), ("--rate", "-1e9"), ("--t0", "inf")])
def test_cli_refuses_bad_numbers(tmp_path, option, value):
    time, volts = receiver()
    write_wrdata(tmp_path / "rx_eye.dat", "time", time, {"v(dout)": volts})
    args = list(EYE_ARGS)
    args[args.index(option) + 1] = value
    result = run_post(*args, folder=tmp_path, extra_env={"SIGNOFF_VDD": "3.3"})
    assert_refused(result, "bit_errors", "eye_height_frac", "eye_width_ui")
    assert option in result.stderr
