# =====================================================================
# fingers.py             Parallel fingers of an extraction merged
# =====================================================================
#
# Magic extracts every finger of a drawn MOS as a device of its own, so
# an extracted block holds several times the devices of its schematic
# and a whole-receiver transient spends most of its time evaluating
# them. MOS devices with the same model, length, gate, bulk and pair of
# source and drain nets are written as one device whose width, areas
# and perimeters are the sums and whose ng is the finger count. Every
# other line is kept as it is, except that with a threshold each
# coupling capacitor smaller than it is moved to ground at both of its
# nets, which keeps every net's total and drops most off-diagonal terms.

import argparse
import sys

from dhavo import MeasureError
from dhavo.netcap import farads as number

SUMMED = ("w", "as", "ad", "ps", "pd")


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise MeasureError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def is_mos(words):
    return len(words) >= 6 and words[0][0] in "xXmM" and words[5].startswith("sg13_") and words[5].endswith("mos")


def lump(lines, threshold, ground):
    """Lines with couplings under threshold moved to ground."""
    out = []
    extra = {}
    for line in lines:
        words = line.split()
        if words and words[0][0] in "cC" and len(words) >= 4:
            first, second = words[1], words[2]
            value = number(words[3])
            if value < threshold and ground not in (first, second):
                if first != second:
                    extra[first] = extra.get(first, 0.0) + value
                    extra[second] = extra.get(second, 0.0) + value
                continue
        if words and words[0].lower() == ".ends":
            out += [f"Clump{k} {net} {ground} {value:.6g}" for k, (net, value) in enumerate(sorted(extra.items()))]
            extra = {}
        out.append(line)
    if extra:
        raise MeasureError("couplings to lump lie outside a subcircuit")
    return out


def merge(text, threshold=0.0, ground="vss"):
    """The netlist with parallel MOS fingers merged, and the device counts before and after."""
    out = []
    groups = {}
    before = 0
    lines = logical_lines(text)
    if threshold > 0:
        lines = lump(lines, threshold, ground)
    for line in lines:
        words = line.split()
        if not is_mos(words):
            out.append(line)
            continue
        before += 1
        name, drain, gate, source, bulk, model = words[:6]
        params = {}
        for word in words[6:]:
            if "=" not in word:
                raise MeasureError(f"device {name}: parameter {word!r} has no value")
            key, value = word.split("=", 1)
            params[key.lower()] = value
        if "w" not in params or "l" not in params:
            raise MeasureError(f"device {name} has no w or l")
        key = (model, number(params["l"]), gate, bulk, frozenset((drain, source)), params.get("m", "1"))
        if key in groups:
            kept = groups[key]
            for field in SUMMED:
                if (field in params) != (field in kept["params"]):
                    raise MeasureError(f"device {name} and {kept['name']} differ in {field}")
                if field in params:
                    kept["params"][field] = f"{number(kept['params'][field]) + number(params[field]):.6g}"
            kept["fingers"] += int(params.get("ng", "1"))
        else:
            groups[key] = {"name": name, "nodes": [drain, gate, source, bulk], "model": model,
                           "params": params, "fingers": int(params.get("ng", "1"))}
            out.append(key)
    text_out = []
    for item in out:
        if isinstance(item, str):
            text_out.append(item)
            continue
        device = groups[item]
        params = dict(device["params"], ng=str(device["fingers"]))
        fields = [device["name"], *device["nodes"], device["model"]] + [f"{k}={v}" for k, v in params.items()]
        text_out.append(" ".join(fields))
    if before == 0:
        raise MeasureError("the netlist holds no MOS device")
    return "\n".join(text_out) + "\n", before, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dhavo.fingers")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--lump", default="0", help="move couplings under this value to ground")
    parser.add_argument("--ground", default="vss")
    args = parser.parse_args(argv)
    try:
        threshold = number(args.lump)
        with open(args.source) as handle:
            text, before, after = merge(handle.read(), threshold, args.ground)
    except (OSError, MeasureError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    with open(args.target, "w") as handle:
        handle.write(f"* Written by python -m dhavo.fingers from {args.source}\n")
        handle.write(text)
    print(f"fingers: {args.source}: {before} MOS devices, {after} after merging")
    return 0


if __name__ == "__main__":
    sys.exit(main())
