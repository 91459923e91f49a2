# =====================================================================
# test_post.py           wrdata reading and ngspice end to end
# =====================================================================

import subprocess

import numpy as np
import pytest
from conftest import ROOT, figures, needs_ngspice, run_post

from dhavo import MeasureError
from dhavo.post import read_wrdata

AC_TEXT = """ frequency       vb              vb              ib              ib
 1.00000000e+06  9.99960523e-01 -6.28293727e-03 -3.94768591e-08 -6.28293727e-06
 3.16227766e+06  9.99605372e-01 -1.98613356e-02 -3.94628383e-07 -1.98613356e-05
"""

TRAN_TEXT = """ time            v(a)            V(B)
 0.00000000e+00  0.00000000e+00  1.00000000e+00
 1.00000000e-09  5.00000000e-01  2.00000000e+00
"""


def write(tmp_path, text, name="data.dat"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ---------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------

def test_complex_pairs(tmp_path):
    table = read_wrdata(write(tmp_path, AC_TEXT))
    assert table.names == ["vb", "ib"]
    assert table.scale.tolist() == [1e6, 3.16227766e6]
    assert table.complex("vb")[0] == pytest.approx(9.99960523e-01 - 6.28293727e-03j)
    assert table.complex("ib")[1] == pytest.approx(-3.94628383e-07 - 1.98613356e-05j)
    with pytest.raises(MeasureError, match="complex"):
        table.real("vb")


def test_real_columns_by_name(tmp_path):
    table = read_wrdata(write(tmp_path, TRAN_TEXT))
    assert table.real("v(a)").tolist() == [0.0, 0.5]
    assert table.real("b").tolist() == [1.0, 2.0]
    assert table.real("V(b)").tolist() == [1.0, 2.0]
    with pytest.raises(MeasureError, match="one column"):
        table.complex("a")
    with pytest.raises(MeasureError, match="no vector 'c'"):
        table.real("c")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" 0.0 1.0\n 1.0 2.0\n", "wr_vecnames"),
    (" time v(a) time v(b)\n 0 1 0 2\n", "wr_singlescale"),
    (" time v(a) v(b) v(a)\n 0 1 2 3\n", "twice"),
    (" time v(a)\n 0 1\n 1 2 3\n", "columns"),
    (" time v(a)\n 0 1\n 1 inf\n", "NaN or infinite"),
    (" time v(a)\n 0 1\n 1 one\n", "not a row of numbers"),
    (" time v(a)\n 1 1\n 0 2\n", "backwards"),
    (" time\n 0\n", "no vector"),
])
def test_bad_files(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(write(tmp_path, text))


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "absent.dat")


def test_unknown_subcommand_fails(tmp_path):
    result = run_post("noise", "--file", "x.dat", folder=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


# ---------------------------------------------------------------------
# ngspice end to end
# ---------------------------------------------------------------------
# The 1 Gb/s stimulus drives 1 kohm, an ideal gain of 13.2 brings
# 250 uA to 3.3 V, and a matched line delays it by 2.3 ns.

DECK = """* eye end to end
.include {stimulus}
xpd 0 in prbs7_1g
rload in 0 1k
eamp a 0 in 0 13.2
rsource a b 50
tline b 0 c 0 z0=50 td=2.3n
rterm c 0 50
edout dout 0 c 0 2
.tran 5p 150n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata rx_eye.dat v(dout) v(in)
.endc
.end
"""


@needs_ngspice
def test_ngspice_eye(tmp_path):
    (tmp_path / "eye.sp").write_text(DECK.format(stimulus=ROOT / "tests" / "cases" / "prbs7_1g.spice"))
    subprocess.run(["ngspice", "-b", "eye.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    result = run_post("eye", "--file", "rx_eye.dat", "--rate", "1e9", "--t0", "5e-9", "--pattern", "prbs7:137",
                      "--skip", "10", "--vdd", "3.3", "--png", "eye.png", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["bit_errors"] == 0
    assert values["eye_height_frac"] == pytest.approx(1.0, abs=1e-3)
    assert values["eye_width_ui"] == pytest.approx(1.0, abs=2e-3)
    assert "latency 2 UI" in result.stdout
    assert "sampled 0.8" in result.stdout
    table = read_wrdata(tmp_path / "rx_eye.dat")
    assert np.max(table.real("v(in)")) == pytest.approx(0.25, rel=1e-3)
