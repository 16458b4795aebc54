"""Add EXTBlock and pSD over every rppd body of a GDS that Magic wrote."""

import sys

import klayout.db as db

POLYRES = (128, 0)
GATPOLY = (5, 0)
EXTBLOCK = (111, 0)
PSD = (14, 0)
GROW_UM = 0.18


def mark(layout):
    polyres = layout.layer(*POLYRES)
    poly = layout.layer(*GATPOLY)
    targets = [layout.layer(*EXTBLOCK), layout.layer(*PSD)]
    grow = int(round(GROW_UM / layout.dbu))
    marked = 0
    for cell in layout.each_cell():
        body = db.Region(cell.shapes(polyres))
        if body.is_empty():
            continue
        heads = db.Region(cell.shapes(poly)).interacting(body)
        cover = (body + heads).merged().sized(grow)
        for layer in targets:
            cell.shapes(layer).insert(cover)
        marked += body.count()
    return marked


def main(argv):
    if len(argv) != 3:
        print("usage: mark_rppd.py IN.gds OUT.gds", file=sys.stderr)
        return 2
    layout = db.Layout()
    layout.read(argv[1])
    if mark(layout) == 0:
        print(f"mark_rppd: no rppd body in {argv[1]}", file=sys.stderr)
        return 1
    layout.write(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
