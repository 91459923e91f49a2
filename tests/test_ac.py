# =====================================================================
# test_ac.py             Transimpedance and bandwidth
# =====================================================================

import numpy as np
import pytest
from conftest import assert_refused, figures, run_post, write_wrdata

from dhavo import MeasureError
from dhavo.ac import transimpedance

FREQ = np.logspace(6, 11, 201)


def single_pole(resistance, pole):
    return resistance / (1 + 1j * FREQ / pole)


@pytest.mark.parametrize("resistance, pole", [(1000.0, 1.5e9), (250.0, 3e8)])
def test_single_pole(resistance, pole):
    result = transimpedance(FREQ, single_pole(resistance, pole))
    assert result.zt_dbohm == pytest.approx(20 * np.log10(resistance), abs=1e-3)
    assert result.bw_ghz == pytest.approx(pole / 1e9, rel=2e-3)


def test_two_equal_poles():
    # |Z| halves in power where (1 + x^2)^2 = 2
    pole = 2e9
    result = transimpedance(FREQ, 400.0 / (1 + 1j * FREQ / pole) ** 2)
    assert result.bw_hz == pytest.approx(pole * np.sqrt(np.sqrt(2) - 1), rel=2e-3)


def test_peaking_reads_first_fall():
    # Peaking above the low-frequency value must not move the reference.
    freq = np.logspace(6, 11, 401)
    natural, damping = 1e9, 0.3
    response = 1000.0 / (1 - (freq / natural) ** 2 + 2j * damping * freq / natural)
    result = transimpedance(freq, response)
    assert result.zt_dbohm == pytest.approx(60.0, abs=1e-3)
    magnitude = np.abs(1000.0 / (1 - (result.bw_hz / natural) ** 2 + 2j * damping * result.bw_hz / natural))
    assert 20 * np.log10(magnitude) == pytest.approx(60.0 - 3.0103, abs=0.02)
    assert result.bw_hz > natural


def test_no_fall_is_refused():
    with pytest.raises(MeasureError, match="never falls"):
        transimpedance(FREQ[:50], single_pole(1000.0, 1.5e9)[:50])


def test_falling_frequency_is_refused():
    with pytest.raises(MeasureError, match="rising"):
        transimpedance(FREQ[::-1], single_pole(1000.0, 1.5e9)[::-1])


def test_cli(tmp_path):
    write_wrdata(tmp_path / "core_ac.dat", "frequency", FREQ, {"zt": single_pole(1000.0, 1.5e9)})
    result = run_post("ac", "--file", "core_ac.dat", "--vector", "zt", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["zt_dbohm"] == pytest.approx(60.0, abs=1e-3)
    assert values["bw_ghz"] == pytest.approx(1.5, rel=2e-3)


@pytest.mark.parametrize("damage", ["missing", "real", "no_fall", "header_only"])
def test_cli_refuses_bad_input(tmp_path, damage):
    path = tmp_path / "core_ac.dat"
    if damage == "real":
        write_wrdata(path, "frequency", FREQ, {"zt": np.abs(single_pole(1000.0, 1.5e9))})
    elif damage == "no_fall":
        write_wrdata(path, "frequency", FREQ[:50], {"zt": single_pole(1000.0, 1.5e9)[:50]})
    elif damage == "header_only":
        path.write_text(" frequency       zt              zt\n")
    result = run_post("ac", "--file", "core_ac.dat", "--vector", "zt", folder=tmp_path)
    assert_refused(result, "zt_dbohm", "bw_ghz")
