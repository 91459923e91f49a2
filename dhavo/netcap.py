# =====================================================================
# netcap.py              Wiring capacitance of nets in an extraction
# =====================================================================

import argparse
import re
import sys
from collections import Counter

from dhavo import MeasureError

SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)$")


def farads(text):
    match = VALUE.match(text.lower())
    if match is None:
        raise MeasureError(f"capacitor value {text!r} is not a number")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def net_capacitance(lines):
    """Capacitance in farads from each net to every other net, from C lines of one netlist.

    A capacitor with both ends on one net adds nothing.
    """
    total = Counter()
    nets = set()
    seen = False
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "xXmM":
            # terminals run up to the model name, which precedes the parameters
            nets.update([word for word in words[1:] if "=" not in word][:-1])
        if words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise MeasureError(f"line {number}: a capacitor needs two nets and a value")
        first, second, value = words[1], words[2], farads(words[3])
        seen = True
        nets.update((first, second))
        if first != second:
            total[first] += value
            total[second] += value
    if not seen:
        raise MeasureError("the netlist holds no capacitor")
    return total, nets


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dhavo.netcap")
    parser.add_argument("--file", required=True)
    parser.add_argument("--net", action="append", required=True)
    args = parser.parse_args(argv)
    try:
        try:
            with open(args.file) as handle:
                lines = handle.readlines()
        except OSError as error:
            raise MeasureError(f"cannot read {args.file}: {error.strerror or error}") from None
        total, nets = net_capacitance(lines)
        for net in args.net:
            if net not in nets:
                raise MeasureError(f"{args.file}: no net '{net}'")
        for net in args.net:
            print(f"wiring_{net}_ff = {total[net] * 1e15:.2f}")
    except MeasureError as error:
        print(f"netcap: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
