import argparse
import sys
from pathlib import Path

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)
PSD = (14, 0)
RES = (24, 0)  # rsil's marker: an rsil keeps the layers Magic writes

GROW = 0.18    # each added layer over the resistor's poly
CLOSE = 0.16   # gap between the added pSD and the tie ring's pSD that is filled
NEAR = 2.0     # reach of that fill around a body


def add_rhigh_layers(layout, top):
    """Draw EXTBlock, nSD and pSD over every rhigh, which Magic's GDS leaves out.

    The body is on PolyRes and its contact heads on GatPoly, as in the kit's own cell, and the
    three layers must enclose both by 0.18 um (Rhi.c, Rhi.e).
    """
    dbu = layout.dbu

    def region(pair):
        return db.Region(top.begin_shapes_rec(layout.layer(*pair))).merged()

    bodies = region(POLYRES).not_interacting(region(RES))
    if bodies.is_empty():
        return 0
    poly = (region(GATPOLY) + bodies).merged().interacting(bodies)
    grown = poly.sized(round(GROW / dbu))

    # The copies that one PCell stacks (m above 1) stand 0.16 um apart once grown, closer than
    # EXTB.b allows, so such gaps are filled.
    grown = grown.sized(round(CLOSE / dbu)).sized(-round(CLOSE / dbu))
    for pair in (EXTBLOCK, NSD):
        top.shapes(layout.layer(*pair)).insert(grown)

    # The new pSD and the ring's pSD must merge, or pSD.b finds the gap between them.
    implant = region(PSD) + grown
    closed = implant.sized(round(CLOSE / dbu)).sized(-round(CLOSE / dbu))
    near = bodies.sized(round(NEAR / dbu))
    top.shapes(layout.layer(*PSD)).insert((closed & near) + grown)
    return bodies.count()


def main():
    parser = argparse.ArgumentParser(description="Add the rhigh implant and extraction layers to Magic's GDS.")
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    parser.add_argument("--cell", default="lna_core")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(str(args.source))
    top = layout.cell(args.cell)
    if top is None:
        sys.exit(f"{args.source} has no cell {args.cell}")
    count = add_rhigh_layers(layout, top)
    args.target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(args.target))
    print(f"{args.target}: {count} rhigh bodies")


if __name__ == "__main__":
    main()
