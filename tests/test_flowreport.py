# =====================================================================
# test_flowreport.py     Flow slack and route figures
# =====================================================================

import importlib.util
import json
import os
from pathlib import Path

import pytest
from conftest import ROOT, figures

from dhavo import MeasureError
from dhavo.flowreport import CornerSlack, main, read_corner_report, route_violations, worst_of_corners

CASES = ROOT / "tests" / "cases"
SLOW = CASES / "flow_slow.rpt"
FAST = CASES / "flow_fast.rpt"
ROUTE = CASES / "flow_route.json"
FINAL = CASES / "flow_final.json"


def corner_text(corner, setup, hold):
    text = SLOW.read_text().replace("corner slow", f"corner {corner}")
    text = text.replace("worst slack max 1.6342", f"worst slack max {setup}")
    return text.replace("worst slack min 0.2065", f"worst slack min {hold}")


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def run(capsys, slow=SLOW, fast=FAST, route=ROUTE, final=FINAL):
    code = main(["--slow", str(slow), "--fast", str(fast),
                 "--route-metrics", str(route), "--flow-metrics", str(final)])
    return code, capsys.readouterr()


# ---------------------------------------------------------------------
# Known answer
# ---------------------------------------------------------------------

def test_reports_of_a_run(capsys):
    code, output = run(capsys)
    assert code == 0
    assert figures(output.out) == {"setup_slack_ns": 1.6342, "hold_slack_ns": 0.1309, "route_violations": 0}
    assert "+0.0 ps" in output.out
    assert "-1.4 ps" in output.out


def test_corner_report():
    slack = read_corner_report(SLOW, "slow")
    assert slack == CornerSlack(corner="slow", setup_ns=1.6342, hold_ns=0.2065)


def test_negative_slack_keeps_its_sign(tmp_path):
    path = write(tmp_path, "slow.rpt", corner_text("slow", "-0.0420", "-0.0031"))
    slack = read_corner_report(path, "slow")
    assert (slack.setup_ns, slack.hold_ns) == (-0.042, -0.0031)


def test_route_violations_counted(tmp_path):
    path = write(tmp_path, "route.json", json.dumps({"detailedroute__route__drc_errors": 7}))
    assert route_violations(path) == 7


# ---------------------------------------------------------------------
# Worst corner, in both orders
# ---------------------------------------------------------------------

@pytest.mark.parametrize("slow, fast, setup, hold", [
    ((1.2, 0.30), (2.1, 0.05), (1.2, "slow"), (0.05, "fast")),
    ((2.1, 0.05), (1.2, 0.30), (1.2, "fast"), (0.05, "slow")),
    ((0.9, 0.40), (1.5, 0.20), (0.9, "slow"), (0.20, "fast")),
    ((1.5, 0.20), (0.9, 0.40), (0.9, "fast"), (0.20, "slow")),
])
def test_worst_of_corners(tmp_path, capsys, slow, fast, setup, hold):
    worst = worst_of_corners([CornerSlack("slow", *slow), CornerSlack("fast", *fast)])
    assert (worst.setup_ns, worst.setup_corner) == setup
    assert (worst.hold_ns, worst.hold_corner) == hold

    code, output = run(capsys, slow=write(tmp_path, "slow.rpt", corner_text("slow", *slow)),
                       fast=write(tmp_path, "fast.rpt", corner_text("fast", *fast)))
    assert code == 0
    values = figures(output.out)
    assert (values["setup_slack_ns"], values["hold_slack_ns"]) == (setup[0], hold[0])


def test_corner_given_twice():
    with pytest.raises(MeasureError, match="twice"):
        worst_of_corners([CornerSlack("slow", 1.0, 0.1), CornerSlack("slow", 2.0, 0.2)])
    with pytest.raises(MeasureError, match="no corner"):
        worst_of_corners([])


# ---------------------------------------------------------------------
# Missing or garbled input
# ---------------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ("worst slack max 1.6342", "worst slack max INF", "unconstrained"),
    ("worst slack min 0.2065", "worst slack min nan", "unconstrained"),
    ("worst slack max 1.6342", "worst slack max 1.63.42", "not a number"),
    ("worst slack min 0.2065\n", "", "no 'worst slack min'"),
    ("worst slack max 1.6342\n", "worst slack max 1.6342\nworst slack max 1.7\n", "twice"),
    ("corner slow", "corner fast", "not 'slow'"),
    ("corner slow\n", "", "no 'corner'"),
    ("check_setup issues 0", "check_setup issues 2\n  Warning: There are 2 unconstrained endpoints.",
     "check_setup reports 2"),
    (" time 1ns", " time 1ps", "not 1ns"),
])
def test_garbled_corner_report(tmp_path, old, new, message):
    text = SLOW.read_text()
    assert old in text
    path = write(tmp_path, "slow.rpt", text.replace(old, new))
    with pytest.raises(MeasureError, match=message):
        read_corner_report(path, "slow")


def test_missing_or_empty_report(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_corner_report(tmp_path / "absent.rpt", "slow")
    with pytest.raises(MeasureError, match="empty"):
        read_corner_report(write(tmp_path, "slow.rpt", "\n"), "slow")


@pytest.mark.parametrize("text, message", [
    ('{"detailedroute__route__drc_errors__iter:0": 3}', "no metric"),
    ('{"detailedroute__route__drc_errors": "0"}', "not a number"),
    ('{"detailedroute__route__drc_errors": null}', "not a number"),
    ('{"detailedroute__route__drc_errors": 2.5}', "not a count"),
    ('{"detailedroute__route__drc_errors": -1}', "not a count"),
    ('{"detailedroute__route__drc_errors": 0', "not JSON"),
    ('[0]', "not a JSON object"),
])
def test_garbled_route_metrics(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        route_violations(write(tmp_path, "route.json", text))


def test_refused_run_prints_no_figure(tmp_path, capsys):
    final = json.loads(FINAL.read_text())
    del final["finish__timing__hold__ws"]
    cases = [dict(fast=tmp_path / "absent.rpt"),
             dict(slow=FAST),
             dict(route=tmp_path / "absent.json"),
             dict(final=write(tmp_path, "final.json", json.dumps(final)))]
    for case in cases:
        code, output = run(capsys, **case)
        assert code == 1
        assert "error" in output.err
        assert figures(output.out) == {}


# ---------------------------------------------------------------------
# Routed netlist on the logic bench
# ---------------------------------------------------------------------

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"


def load_netlist_sim():
    spec = importlib.util.spec_from_file_location("netlist_sim", ROOT / "flow" / "netlist_sim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


NETLIST_SIM = load_netlist_sim()

CELL_MODELS = """
module sg13g2_and2_1 (X, A, B);
	output X;
	input A, B;
	and (X, A, B);
endmodule
module sg13g2_buf_1 (X, A);
	output X;
	input A;
	buf (X, A);
endmodule
"""

BUFFERED_GATE = """
module dhavo_seq(clk, rst_n, sleep, en, pd, rx_valid);
  output rx_valid;
  wire net1;
  wire \\valid_terms[0] ;
  sg13g2_and2_1 _55_ (.A(\\valid_terms[0] ),
    .B(valid_q),
    .X(net1));
  sg13g2_buf_1 output2 (.A(net1),
    .X(rx_valid));
endmodule
"""


@pytest.mark.parametrize("text", [None, ""])
def test_netlist_missing_or_empty_refused(tmp_path, capsys, text):
    netlist = tmp_path / "6_final.v"
    if text is not None:
        netlist.write_text(text)
    code = NETLIST_SIM.main(["--netlist", str(netlist), "--models", str(MODELS), "--work", str(tmp_path / "run")])
    output = capsys.readouterr()
    assert code == 1
    assert "no routed netlist" in output.err
    assert figures(output.out) == {}


def test_gate_found_behind_output_buffer(tmp_path):
    models = write(tmp_path, "cells.v", CELL_MODELS)
    netlist = write(tmp_path, "6_final.v", BUFFERED_GATE)
    cell, name, inputs = NETLIST_SIM.valid_gate(netlist, NETLIST_SIM.cell_outputs(models))
    assert (cell, name, inputs) == ("sg13g2_and2_1", "_55_", ["A", "B"])
    assert NETLIST_SIM.hierarchical("\\u1 ", "A") == "dut.\\u1 .A"


def test_undriven_output_refused(tmp_path):
    models = write(tmp_path, "cells.v", CELL_MODELS)
    netlist = write(tmp_path, "6_final.v", BUFFERED_GATE.replace(".X(rx_valid)", ".X(other)"))
    with pytest.raises(NETLIST_SIM.SimError, match="no driver"):
        NETLIST_SIM.valid_gate(netlist, NETLIST_SIM.cell_outputs(models))


@pytest.mark.parametrize("delay, message", [("(0.0,0.0)", None), ("(0.0,0.1)", "carries a delay")])
def test_model_copy_zero_delay_only(tmp_path, delay, message):
    text = ("module c (X, A);\n\toutput X;\n\tinput A;\n\tbuf (X, A);\n\tspecify\n\t\tifnone \n"
            f"\t\t\t(posedge A => (X : A)) = {delay};\n\tendspecify\nendmodule\n")
    source = write(tmp_path, "cells.v", text)
    if message:
        with pytest.raises(NETLIST_SIM.SimError, match=message):
            NETLIST_SIM.model_copy(source, tmp_path / "copy.v")
    else:
        assert NETLIST_SIM.model_copy(source, tmp_path / "copy.v") == 1
        assert "ifnone" not in (tmp_path / "copy.v").read_text()
