# =====================================================================
# test_fingers.py        Parallel fingers of an extraction merged
# =====================================================================

import pytest

from dhavo import MeasureError
from dhavo.fingers import main, merge

NETLIST = """\
* extracted
.subckt cell a b g vss vdd
X0 a g vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.45u
X1 vss g a vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u
+ l=0.45u
X2 a g vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u
X3 b g vdd vdd sg13_hv_pmos ad=2p pd=6u as=2p ps=6u w=4u l=0.45u ng=2
X4 b g vdd vdd sg13_hv_pmos ad=1p pd=3u as=1p ps=3u w=2u l=0.45u
X5 a b vss rppd l=10u w=1u
C0 a b 1.5f
C1 a vss 2e-15
.ends
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def test_fingers_with_drain_and_source_swapped_merge():
    text, before, after = merge(NETLIST)
    assert (before, after) == (5, 3)
    found = devices(text)
    nmos = dict(word.split("=") for word in found["X0"][6:])
    assert float(nmos["w"]) == pytest.approx(4e-6)
    assert float(nmos["as"]) == pytest.approx(2e-12)
    assert nmos["ng"] == "2"
    pmos = dict(word.split("=") for word in found["X3"][6:])
    assert float(pmos["w"]) == pytest.approx(6e-6)
    assert pmos["ng"] == "3"


def test_other_lengths_resistors_and_capacitors_stay():
    text, _, _ = merge(NETLIST)
    found = devices(text)
    assert "X2" in found and "X5" in found
    assert "X1" not in found and "X4" not in found
    assert "C0 a b 1.5f" in text and "C1 a vss 2e-15" in text


def test_garbled_devices_fail():
    with pytest.raises(MeasureError):
        merge("X0 a g vss vss sg13_hv_nmos w=2u\n")
    with pytest.raises(MeasureError):
        merge("X0 a g vss vss sg13_hv_nmos w=two l=1u\nX1 a g vss vss sg13_hv_nmos w=2u l=1u\n")
    with pytest.raises(MeasureError):
        merge("C0 a b 1f\n")
    with pytest.raises(MeasureError):
        merge("+ l=1u\n")


def test_command_writes_the_merged_netlist(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(NETLIST)
    target = tmp_path / "merged.spice"
    assert main([str(source), str(target)]) == 0
    assert target.read_text().startswith("* Written by python -m dhavo.fingers")
    assert main([str(tmp_path / "missing.spice"), str(target)]) == 1


def test_small_couplings_move_to_ground_and_keep_each_total():
    text, _, _ = merge(NETLIST, threshold=1e-15, ground="vss")
    caps = [line.split() for line in text.splitlines() if line.startswith("C")]
    assert ["C0", "a", "b", "1.5f"] in caps
    assert ["C1", "a", "vss", "2e-15"] in caps
    kept = merge(NETLIST.replace("C0 a b 1.5f", "C0 a b 0.5f"), threshold=1e-15, ground="vss")[0]
    lumped = {line.split()[1]: float(line.split()[3]) for line in kept.splitlines() if line.startswith("Clump")}
    assert lumped == {"a": pytest.approx(0.5e-15), "b": pytest.approx(0.5e-15)}
    assert "C0 a b" not in kept


def test_lumping_outside_a_subcircuit_fails():
    with pytest.raises(MeasureError):
        merge("X0 a g vss vss sg13_hv_nmos w=1u l=1u\nC0 a b 0.1f\n", threshold=1e-15)
