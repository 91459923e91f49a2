# =====================================================================
# test_wake.py           Wake time, errors after rx_valid, Vce range
# =====================================================================

import numpy as np
import pytest
from conftest import assert_refused, figures, nrz, run_post, write_wrdata

from dhavo import MeasureError
from dhavo.prbs import prbs7
from dhavo.wake import measure, vce_range

RATE, VDD, VDDL = 1e9, 3.3, 1.2
EN_RISE, VALID_RISE = 20.05e-9, 51.0e-9
BITS = prbs7(60)


def ramp(time, centre, width, high):
    return np.clip((time - centre) / width + 0.5, 0, 1) * high


def wake_run(flipped=(), valid_at=VALID_RISE):
    sent = BITS.copy()
    sent[:20] = 0
    for index in flipped:
        sent[index] ^= 1
    time, dout = nrz(sent, RATE, EN_RISE, 1.4, 0.0, VDD, tail_ui=10)
    en = ramp(time, EN_RISE, 0.1e-9, VDDL)
    valid = ramp(time, valid_at, 0.1e-9, VDDL)

    # Vce extremes, 1.35 V on the first device and 0.55 V on the second
    vce = {"v(c1)": np.full_like(time, 1.5), "v(e1)": np.full_like(time, 0.5),
           "v(c2)": np.full_like(time, 1.2), "v(e2)": np.full_like(time, 0.5)}
    vce["v(c1)"][time.size // 3] = 1.85
    vce["v(c2)"][time.size // 2] = 1.05
    return time, en, valid, dout, vce


# ---------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------

def test_wake_time_and_clean_data():
    time, en, valid, dout, _ = wake_run()
    result = measure(time, en, valid, dout, RATE, VDDL, VDD, "prbs7:60")
    assert result.wake_ns == pytest.approx(30.95, abs=1e-6)
    assert result.bit_errors == 0
    assert result.eye.first_bit == 30
    assert result.eye.judged_bits == 30
    assert result.eye.latency_ui == 1


def test_errors_counted_only_after_rx_valid():
    time, en, valid, dout, _ = wake_run(flipped=(25, 35, 52))
    assert measure(time, en, valid, dout, RATE, VDDL, VDD, "prbs7:60").bit_errors == 2


def test_later_rx_valid_judges_fewer_bits():
    time, en, valid, dout, _ = wake_run(flipped=(35,), valid_at=40.2e-9 + 1.4e-9 + EN_RISE)
    result = measure(time, en, valid, dout, RATE, VDDL, VDD, "prbs7:60")
    assert result.eye.first_bit == 41
    assert result.bit_errors == 0


def test_wake_after_an_earlier_en_pulse():
    time, en, valid, dout, _ = wake_run()
    early = (time > 5e-9) & (time < 10e-9)
    en = np.where(early, VDDL, en)
    first = measure(time, en, valid, dout, RATE, VDDL, VDD, "prbs7:60")
    assert first.en_rise == pytest.approx(5e-9, abs=0.2e-9)
    later = measure(time, en, valid, dout, RATE, VDDL, VDD, "prbs7:60", after=15e-9)
    assert later.wake_ns == pytest.approx(30.95, abs=1e-6)
    assert later.bit_errors == 0


def test_no_en_rise_after_the_given_time_is_refused():
    time, en, valid, dout, _ = wake_run()
    with pytest.raises(MeasureError, match="en never rises"):
        measure(time, en, valid, dout, RATE, VDDL, VDD, after=60e-9)


def test_rx_valid_never_rising_is_refused():
    time, en, _, dout, _ = wake_run()
    with pytest.raises(MeasureError, match="rx_valid never rises"):
        measure(time, en, np.zeros_like(time), dout, RATE, VDDL, VDD)


def test_rx_valid_high_before_en_is_refused():
    time, en, _, dout, _ = wake_run()
    with pytest.raises(MeasureError, match="already high"):
        measure(time, en, np.full_like(time, VDDL), dout, RATE, VDDL, VDD)


def test_vce_range_either_order():
    time, *_, columns = wake_run()
    first = columns["v(c1)"] - columns["v(e1)"]
    second = columns["v(c2)"] - columns["v(e2)"]
    for pairs in ({"q1": first, "q2": second}, {"q2": second, "q1": first}):
        result = vce_range(time, pairs)
        assert (result.vce_min_v, result.min_name) == (pytest.approx(0.55), "q2")
        assert (result.vce_max_v, result.max_name) == (pytest.approx(1.35), "q1")


# ---------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------

def wake_file(folder, **options):
    time, en, valid, dout, vce = wake_run(**options)
    return write_wrdata(folder / "rx_wake.dat", "time", time,
                        {"v(en)": en, "v(rx_valid)": valid, "v(dout)": dout, **vce})


SUPPLIES = {"SIGNOFF_VDD": "3.3", "SIGNOFF_VDDL": "1.2"}


@pytest.mark.parametrize("order", [("c1:e1", "v(c2):v(e2)"), ("v(c2):v(e2)", "c1:e1")])
def test_cli(tmp_path, order):
    wake_file(tmp_path, flipped=(35,))
    result = run_post("wake", "--file", "rx_wake.dat", "--rate", "1e9", "--vce", order[0], "--vce", order[1],
                      folder=tmp_path, extra_env=SUPPLIES)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["wake_ns"] == pytest.approx(30.95, abs=1e-4)
    assert values["bit_errors"] == 1
    assert values["judged_bits"] == 30
    assert values["vce_min_v"] == pytest.approx(0.55, abs=1e-6)
    assert values["vce_max_v"] == pytest.approx(1.35, abs=1e-6)


def test_cli_swapped_vce_pins_change_the_figures(tmp_path):
    wake_file(tmp_path)
    result = run_post("wake", "--file", "rx_wake.dat", "--rate", "1e9", "--vce", "e1:c1",
                      folder=tmp_path, extra_env=SUPPLIES)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["vce_min_v"] == pytest.approx(-1.35, abs=1e-6)


@pytest.mark.parametrize("damage, message", [
    ("missing", "cannot read"),
    ("vce_column", "no vector 'c3'"),
    ("vce_syntax", "COLLECTOR:EMITTER"),
    ("no_vddl", "SIGNOFF_VDDL"),
    ("bad_vddl", "not a number"),
    ("no_valid", "rx_valid never rises"),
])
def test_cli_refuses_bad_input(tmp_path, damage, message):
    wake_file(tmp_path)
    path = tmp_path / "rx_wake.dat"
    vce = ["--vce", "c1:e1"]
    env = dict(SUPPLIES)
    if damage == "missing":
        path.unlink()
    elif damage == "vce_column":
        vce = ["--vce", "c3:e1"]
    elif damage == "vce_syntax":
        vce = ["--vce", "c1"]
    elif damage == "no_vddl":
        env.pop("SIGNOFF_VDDL")
    elif damage == "bad_vddl":
        env["SIGNOFF_VDDL"] = "1.2V"
    elif damage == "no_valid":
        time, en, _, dout, columns = wake_run()
        write_wrdata(path, "time", time, {"v(en)": en, "v(rx_valid)": 0 * time, "v(dout)": dout, **columns})
    result = run_post("wake", "--file", "rx_wake.dat", "--rate", "1e9", *vce, folder=tmp_path, extra_env=env)
    assert_refused(result, "wake_ns", "bit_errors", "vce_min_v", "vce_max_v")
    assert message in result.stderr
