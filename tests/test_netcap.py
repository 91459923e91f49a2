# =====================================================================
# test_netcap.py         Wiring capacitance of extracted nets
# =====================================================================

import pytest

from dhavo import MeasureError
from dhavo.netcap import farads, main, net_capacitance

NETLIST = """\
* extracted
.subckt cell in out vss
X0 out in vss vss sg13_hv_nmos w=1u l=0.45u
C0 in vss 12.5f
C1 in out 2e-15
C2 out vss 0.3p
C3 vss vss 5f
.ends
"""


def test_sums_every_capacitor_on_a_net():
    total, nets = net_capacitance(NETLIST.splitlines())
    assert total["in"] == pytest.approx(14.5e-15)
    assert total["out"] == pytest.approx(302e-15)
    assert total["vss"] == pytest.approx(312.5e-15)
    assert {"in", "out", "vss"} <= nets


@pytest.mark.parametrize("text, value", [("3f", 3e-15), ("0.3p", 3e-13), ("2e-15", 2e-15), ("7.5a", 7.5e-18)])
def test_suffixes(text, value):
    assert farads(text) == pytest.approx(value)


def test_prints_nets_in_the_order_asked(tmp_path, capsys):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    assert main(["--file", str(path), "--net", "out", "--net", "in"]) == 0
    assert capsys.readouterr().out.splitlines() == ["wiring_out_ff = 302.00", "wiring_in_ff = 14.50"]


@pytest.mark.parametrize("name", ["sg13_hv_nmos", "w=1u"])
def test_model_and_parameters_are_not_nets(tmp_path, capsys, name):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    assert main(["--file", str(path), "--net", name]) == 1
    assert capsys.readouterr().out == ""


def test_unknown_net_fails(tmp_path, capsys):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    assert main(["--file", str(path), "--net", "inr"]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("text", ["C0 in vss twelve\n", "C0 in vss\n", "* no capacitors\nX0 a b c d m\n"])
def test_garbled_netlist_fails(text):
    with pytest.raises(MeasureError):
        net_capacitance(text.splitlines())


def test_missing_file_fails(tmp_path, capsys):
    assert main(["--file", str(tmp_path / "absent.spice"), "--net", "in"]) == 1
    assert "cannot read" in capsys.readouterr().err
