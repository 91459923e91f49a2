# =====================================================================
# resmark.py             EXTBlock and nSD marks on poly resistors
# =====================================================================
#
# Magic writes rppd and rhigh without the EXTBlock mark that the kit's
# rules and extraction expect, and rhigh without nSD. The marks are
# added to every resistor subcell as the kit's own cells draw them:
# EXTBlock as wide as SalBlock and as long as the body with its heads,
# nSD on rhigh just inside it.

import sys

import klayout.db as db

SALBLOCK = (28, 0)
POLYRES  = (128, 0)
EXTBLOCK = (111, 0)
NSD      = (7, 0)

HEAD   = 0.61    # body end to the end of the implant, um
NSD_IN = 0.02    # nSD inside SalBlock across the body, um


def mark(path):
    layout = db.Layout()
    layout.read(path)
    um = round(1 / layout.dbu)
    sal = layout.layer(*SALBLOCK)
    body = layout.layer(*POLYRES)
    ext = layout.layer(*EXTBLOCK)
    nsd = layout.layer(*NSD)

    marked = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rppd", "rhigh"):
            continue
        bodies = list(db.Region(cell.shapes(body)).merged().each())
        blocks = list(db.Region(cell.shapes(sal)).merged().each())
        if len(bodies) != 1 or len(blocks) != 1 or not blocks[0].is_box():
            raise SystemExit(f"resmark: {cell.name} is not one straight resistor")
        b = bodies[0].bbox()
        s = blocks[0].bbox()
        head = round(HEAD * um)
        inner = round(NSD_IN * um)
        if b.height() >= b.width():
            box = db.Box(s.left, b.bottom - head, s.right, b.top + head)
            across = db.Box(box.left + inner, box.bottom, box.right - inner, box.top)
        else:
            box = db.Box(b.left - head, s.bottom, b.right + head, s.top)
            across = db.Box(box.left, box.bottom + inner, box.right, box.top - inner)
        cell.shapes(ext).insert(box)
        if kind == "rhigh":
            cell.shapes(nsd).insert(across)
        marked += 1

    layout.write(path)
    print(f"resmark: {marked} resistor cells marked in {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: resmark.py CELL.gds")
    mark(sys.argv[1])
