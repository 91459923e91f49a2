# =====================================================================
# flowreport.py          Slack and route figures of the stock flow
# =====================================================================

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from dhavo import MeasureError

CORNERS = ("slow", "fast")

ROUTE_KEY       = "detailedroute__route__drc_errors"
FLOW_SETUP_KEY  = "finish__timing__setup__ws"
FLOW_HOLD_KEY   = "finish__timing__hold__ws"
DIE_KEY         = "finish__design__die__area"
CELLS_KEY       = "finish__design__instance__count__stdcell"

CORNER_LINE     = re.compile(r"^corner\s+(\S+)\s*$")
ISSUES_LINE     = re.compile(r"^check_setup issues\s+(\S+)\s*$")
TIME_UNIT_LINE  = re.compile(r"^\s*time\s+(\S+)\s*$")
SLACK_LINE      = re.compile(r"^worst slack\s+(max|min)\s+(\S+)\s*$")


@dataclass
class CornerSlack:
    corner:    str
    setup_ns:  float
    hold_ns:   float


@dataclass
class Worst:
    setup_ns:      float
    setup_corner:  str
    hold_ns:       float
    hold_corner:   str


# ---------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------

def read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror or error}") from None


def finite_number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what} is {text}, so the path is unconstrained or the report is broken")
    return value


def single(matches, path, what):
    if len(matches) != 1:
        count = "no" if not matches else f"{len(matches)}"
        raise MeasureError(f"{path}: {count} '{what}' lines where exactly one is needed")
    return matches[0]


def read_corner_report(path, corner):
    """Worst setup and hold slack from one corner's OpenSTA report, in ns."""
    lines = read_text(path).splitlines()
    if not any(line.strip() for line in lines):
        raise MeasureError(f"{path}: the report is empty")

    def matching(pattern):
        return [found for found in map(pattern.match, lines) if found]

    named = single(matching(CORNER_LINE), path, "corner").group(1)
    if named != corner:
        raise MeasureError(f"{path}: the report is for corner '{named}', not '{corner}'")

    issues = single(matching(ISSUES_LINE), path, "check_setup issues").group(1)
    if issues != "0":
        raise MeasureError(f"{path}: check_setup reports {issues} issues (unconstrained ports or endpoints)")

    unit = single(matching(TIME_UNIT_LINE), path, "time unit").group(1)
    if unit != "1ns":
        raise MeasureError(f"{path}: the time unit is {unit}, not 1ns")

    slacks = {}
    for found in matching(SLACK_LINE):
        side, value = found.groups()
        if side in slacks:
            raise MeasureError(f"{path}: 'worst slack {side}' appears twice")
        slacks[side] = finite_number(value, f"{path}: worst slack {side}")
    for side in ("max", "min"):
        if side not in slacks:
            raise MeasureError(f"{path}: no 'worst slack {side}' line")
    return CornerSlack(corner=corner, setup_ns=slacks["max"], hold_ns=slacks["min"])


def read_metrics(path, keys):
    text = read_text(path)
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(metrics, dict):
        raise MeasureError(f"{path}: the metrics are not a JSON object")
    values = {}
    for key in keys:
        if key not in metrics:
            raise MeasureError(f"{path}: no metric {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise MeasureError(f"{path}: metric {key} is {value!r}, not a number")
        values[key] = finite_number(value, f"{path}: metric {key}")
    return values


def route_violations(path):
    """The detailed router's violation count after its last iteration."""
    count = read_metrics(path, [ROUTE_KEY])[ROUTE_KEY]
    if count < 0 or count != int(count):
        raise MeasureError(f"{path}: {ROUTE_KEY} is {count}, not a count")
    return int(count)


# ---------------------------------------------------------------------
# Worst corner
# ---------------------------------------------------------------------

def worst_of_corners(slacks):
    """Least setup and least hold slack over the corners, the first one on a tie."""
    if not slacks:
        raise MeasureError("no corner report given")
    names = [slack.corner for slack in slacks]
    if len(set(names)) != len(names):
        raise MeasureError(f"a corner is given twice: {', '.join(names)}")
    setup = min(slacks, key=lambda slack: slack.setup_ns)
    hold = min(slacks, key=lambda slack: slack.hold_ns)
    return Worst(setup_ns=setup.setup_ns, setup_corner=setup.corner,
                 hold_ns=hold.hold_ns, hold_corner=hold.corner)


# ---------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------

def parser():
    top = argparse.ArgumentParser(prog="python -m dhavo.flowreport",
                                  description="Print worst slack over the slow and fast corners and "
                                              "the detailed router's violations.")
    for corner in CORNERS:
        top.add_argument(f"--{corner}", required=True, metavar="REPORT",
                         help=f"OpenSTA report of the {corner} corner")
    top.add_argument("--route-metrics", required=True, metavar="JSON", help="the detailed route step's metrics")
    top.add_argument("--flow-metrics", required=True, metavar="JSON", help="the final report step's metrics")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        slacks = [read_corner_report(getattr(args, corner), corner) for corner in CORNERS]
        worst = worst_of_corners(slacks)
        violations = route_violations(args.route_metrics)
        flow = read_metrics(args.flow_metrics, [FLOW_SETUP_KEY, FLOW_HOLD_KEY, DIE_KEY, CELLS_KEY])
    except MeasureError as error:
        print(f"error: flowreport: {error}", file=sys.stderr)
        return 1

    for slack in slacks:
        print(f"# {slack.corner}: setup {slack.setup_ns:.4f} ns, hold {slack.hold_ns:.4f} ns")
    setup_gap = (flow[FLOW_SETUP_KEY] - worst.setup_ns) * 1e3
    hold_gap = (flow[FLOW_HOLD_KEY] - worst.hold_ns) * 1e3
    print(f"# flow's own, both corners in one session: setup {flow[FLOW_SETUP_KEY]:.4f} ns "
          f"({setup_gap:+.1f} ps), hold {flow[FLOW_HOLD_KEY]:.4f} ns ({hold_gap:+.1f} ps)")
    print(f"# die {flow[DIE_KEY]:.0f} um2, {flow[CELLS_KEY]:.0f} standard cells besides fill")
    print(f"setup_slack_ns = {worst.setup_ns:.6g}")
    print(f"hold_slack_ns = {worst.hold_ns:.6g}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
