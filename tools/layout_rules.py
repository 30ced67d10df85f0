import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# LAYERS
# GDS numbers from the layer table of the SG13G2 Open Source Layout Rules, chapter 2
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD:block": (7, 21),
    "pSD": (14, 0),
    "IND": (27, 0),
    "NWell": (31, 0),
    "PWell:block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
CHECKED = ["Activ", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]

# RULES
# SG13G2 Open Source Layout Rules, section 7.2.2 (LU.b)
TIE_REACH = 20.0

# SG13G2 Open Source Layout Rules, sections 5.16 (M1.e, M1.f), 5.17 (Mn.e, Mn.f)
# and 5.25 (TM2.bR): name, layer, wider than, parallel run above, space, all in um
WIDE_SPACE = [
    ("m1_wide_space", "Metal1", 0.3, 1.0, 0.22),
    ("m1_very_wide_space", "Metal1", 10.0, 10.0, 0.6),
] + [
    (f"m{n}_{kind}_space", f"Metal{n}", width, run, space)
    for n in range(2, 6)
    for kind, width, run, space in [("wide", 0.39, 1.0, 0.24), ("very_wide", 10.0, 10.0, 0.6)]
] + [
    ("tm2_wide_space", "TopMetal2", 5.0, 50.0, 5.0),
]

SHOWN = 5
CIRCLE_POINTS = 64


class RuleError(Exception):
    pass


def load(path, cell_name):
    if not path.is_file():
        raise RuleError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"no cell {cell_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells; name one with --cell")
        cell = tops[0]

    # A region read through a shape iterator refers back to its layout, so the layout is
    # returned with the regions to keep it alive.
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        regions[name] = db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()
    return layout, regions


def nplus_beyond_ties(layers, dbu):
    # Derivations as in the kit's KLayout deck: PWell is wherever neither NWell nor PWell:block is,
    # N+ is Activ outside pSD and nSD:block, and a tie is P+ Activ in PWell holding a contact.
    outside_pwell = layers["NWell"] + layers["PWell:block"]
    nplus = layers["Activ"] - layers["pSD"] - layers["nSD:block"] - outside_pwell
    ties = (layers["Activ"] & layers["pSD"]) - outside_pwell
    ties = ties.covering(layers["Cont"])

    # The tie grows by a 64-gon inscribed in a 20 um circle, so it never reaches further than
    # 20 um. The kit's deck grows it in octagonal steps and flags only N+ areas that miss the
    # grown tie entirely; here any part of an N+ area left outside it is a violation.
    radius = TIE_REACH / dbu
    circle = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ])
    reach = ties.minkowski_sum(circle) if not ties.is_empty() else db.Region()
    return (nplus - reach).merged()


def wide_space(metal, wide_source, width, run, space, dbu):
    # As the kit's deck measures it, a line is wide where an opening by half the width leaves
    # metal, and the run is the projection of one facing edge on the other.
    half = round(width / 2 / dbu)
    wide = wide_source.sized(-half).sized(half)

    # Shielding is off. With it on, as in the kit's deck, two wide lines facing each other are
    # never measured, because each wide edge lies on a metal edge that shields it.
    pairs = metal.separation_check(
        wide, round(space / dbu), shielded=False, min_projection=round(run / dbu) + 1
    )

    # two wide lines give a pair each way, which merge into one marker
    return pairs.polygons().merged()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell")
    args = parser.parse_args()

    try:
        layout, layers = load(args.gds, args.cell)
    except RuleError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2

    empty = [name for name in CHECKED if layers[name].is_empty()]
    if len(empty) == len(CHECKED):
        print(f"layout_rules: no shapes on any checked layer in {args.gds}", file=sys.stderr)
        return 2

    # CHECKS
    dbu = layout.dbu
    results = [("lu_b", nplus_beyond_ties(layers, dbu))]
    for name, layer, width, run, space in WIDE_SPACE:
        source = layers[layer]
        if layer == "TopMetal2":
            source = source - layers["IND"]  # TM2.bR is not checked within IND regions
        results.append((name, wide_space(layers[layer], source, width, run, space, dbu)))

    # REPORT
    failed = []
    for name, found in results:
        print(f"{name} = {found.count()}")
        for k, item in enumerate(found.each()):
            if k == SHOWN:
                break
            box = item.bbox().to_dtype(dbu)
            print(f"  at ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um")
        if found.count() > 0:
            failed.append(name)
    if empty:
        print("layers without shapes: " + " ".join(empty))
    if failed:
        print("failed: " + " ".join(failed))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
