# =====================================================================
# test_pins.py           Port names of the macro's views
# =====================================================================

import struct
from pathlib import Path

import pytest

from dhavo import MeasureError
from dhavo.pins import gds_labels, lef_pins, spice_ports, verilog_ports, views

ROOT = Path(__file__).resolve().parents[1]


def record(kind, body=b""):
    if len(body) % 2:
        body += b"\0"
    return struct.pack(">HBB", len(body) + 4, kind, 6) + body


def text(string):
    return record(0x0C) + record(0x0D, b"\0\x1e") + record(0x10, b"\0" * 8) + record(0x19, string) + record(0x11)


def stream(*cells):
    data = record(0x00, b"\0\x05") + record(0x01, b"\0" * 24) + record(0x02, b"lib")
    for name, labels in cells:
        data += record(0x05, b"\0" * 24) + record(0x06, name)
        for label in labels:
            data += text(label)
        data += record(0x07)
    return data + record(0x04)


# ---------------------------------------------------------------------
# The built macro
# ---------------------------------------------------------------------

def test_every_view_of_the_macro_names_one_set_of_pins():
    sets = views(ROOT, "dhavo_rx")
    expected = sets["SPICE"]
    assert {"in", "dout", "vdd", "vddl", "vss", "iref", "pd", "sleep", "thr0", "thr1", "thr2"} == expected
    for name, pins in sets.items():
        assert pins == expected, f"{name} differs: {sorted(pins ^ expected)}"


# ---------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------

def test_gds_labels_of_the_named_cell_only():
    data = stream((b"leaf", [b"inner"]), (b"top", [b"a", b"dout"]))
    assert gds_labels(data, "top") == {"a", "dout"}
    assert gds_labels(data, "leaf") == {"inner"}


def test_gds_without_the_cell_or_cut_short_fails():
    data = stream((b"top", [b"a"]))
    with pytest.raises(MeasureError):
        gds_labels(data, "other")
    with pytest.raises(MeasureError):
        gds_labels(data[:-4], "top")
    with pytest.raises(MeasureError):
        gds_labels(data[:-3], "top")


LEF = """\
MACRO other
  PIN z
  END z
END other
MACRO top
  CLASS BLOCK ;
  PIN in
    PORT
      LAYER Metal3 ;
    END
  END in
  PIN dout
  END dout
  OBS
  END
END top
"""


def test_lef_pins_of_the_named_macro():
    assert lef_pins(LEF, "top") == {"in", "dout"}
    assert lef_pins(LEF, "other") == {"z"}
    with pytest.raises(MeasureError):
        lef_pins(LEF, "missing")
    with pytest.raises(MeasureError):
        lef_pins("MACRO top\nEND top\n", "top")


def test_spice_ports_follow_continuation_lines():
    netlist = ".subckt top a b\n+ c d w=1\n.ends\n.subckt topper x\n.ends\n"
    assert spice_ports(netlist, "top") == {"a", "b", "c", "d"}
    assert spice_ports(netlist, "topper") == {"x"}
    with pytest.raises(MeasureError):
        spice_ports(netlist, "to")


def test_verilog_ports_and_a_broken_list():
    module = "module top (\n    inout wire a, // rail\n    input wire b,\n    output wire c\n);\nendmodule\n"
    assert verilog_ports(module, "top") == {"a", "b", "c"}
    with pytest.raises(MeasureError):
        verilog_ports(module.replace("wire b,", "wire b,,"), "top")
    with pytest.raises(MeasureError):
        verilog_ports(module, "other")


def test_a_pin_left_out_of_one_view_shows():
    full = spice_ports(".subckt top a b c\n.ends\n", "top")
    short = lef_pins("MACRO top\n  PIN a\n  END a\n  PIN b\n  END b\nEND top\n", "top")
    assert full ^ short == {"c"}
