# =====================================================================
# pins.py                Port names of the macro's views
# =====================================================================

import re
import struct
import sys
from pathlib import Path

from dhavo import MeasureError
from dhavo.fingers import logical_lines

# GDSII record types
BGNSTR, STRNAME, ENDSTR, TEXT, STRING, ENDEL, ENDLIB = 0x05, 0x06, 0x07, 0x0C, 0x19, 0x11, 0x04


def gds_records(data):
    offset = 0
    while offset < len(data):
        if offset + 4 > len(data):
            raise MeasureError("GDS ends inside a record header")
        size, kind = struct.unpack(">HB", data[offset:offset + 3])
        if size < 4 or offset + size > len(data):
            raise MeasureError(f"GDS record of {size} bytes at {offset} is broken")
        yield kind, data[offset + 4:offset + size]
        offset += size
        if kind == ENDLIB:
            return
    raise MeasureError("GDS has no end of library")


def gds_labels(data, cell):
    """Text strings placed in one structure of a GDSII stream."""
    labels = set()
    current = None
    in_text = False
    found = False
    for kind, body in gds_records(data):
        if kind == STRNAME:
            current = body.rstrip(b"\0").decode("ascii")
            found = found or current == cell
        elif kind == ENDSTR:
            current = None
        elif kind == TEXT:
            in_text = True
        elif kind == ENDEL:
            in_text = False
        elif kind == STRING and in_text and current == cell:
            labels.add(body.rstrip(b"\0").decode("ascii"))
    if not found:
        raise MeasureError(f"GDS has no cell {cell}")
    return labels


def lef_pins(text, macro):
    block = re.search(rf"^\s*MACRO\s+{re.escape(macro)}\s*$(.*?)^\s*END\s+{re.escape(macro)}\s*$", text, re.M | re.S)
    if block is None:
        raise MeasureError(f"LEF has no macro {macro}")
    pins = re.findall(r"^\s*PIN\s+(\S+)\s*$", block.group(1), re.M)
    if not pins:
        raise MeasureError(f"LEF macro {macro} has no pins")
    return set(pins)


def spice_ports(text, cell):
    for line in logical_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return {word for word in words[2:] if "=" not in word}
    raise MeasureError(f"SPICE has no subcircuit {cell}")


def verilog_ports(text, module):
    match = re.search(rf"\bmodule\s+{re.escape(module)}\s*\((.*?)\)\s*;", text, re.S)
    if match is None:
        raise MeasureError(f"Verilog has no module {module}")
    body = re.sub(r"//[^\n]*", "", match.group(1))
    ports = set()
    for item in body.split(","):
        words = item.split()
        if not words:
            raise MeasureError(f"Verilog module {module} has an empty port")
        ports.add(words[-1])
    return ports


def views(root, cell):
    root = Path(root)
    return {
        "LEF": lef_pins((root / f"build/layout/{cell}.lef").read_text(), cell),
        "GDS": gds_labels((root / f"build/layout/{cell}.gds").read_bytes(), cell),
        "SPICE": spice_ports((root / f"spice/{cell}.spice").read_text(), cell),
        "Verilog": verilog_ports((root / f"rtl/{cell}.v").read_text(), cell),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    cell = argv[0] if argv else "dhavo_rx"
    try:
        sets = views(".", cell)
    except (OSError, MeasureError) as error:
        print(f"pins: {error}", file=sys.stderr)
        return 1
    for name, pins in sets.items():
        print(f"{name:8s} {' '.join(sorted(pins))}")
    return 0 if len({frozenset(pins) for pins in sets.values()}) == 1 else 1


if __name__ == "__main__":
    sys.exit(main())
