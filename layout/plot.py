import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Write a PNG view of a GDS cell with the kit's layer colours.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=900, help="pixels")
    parser.add_argument("--window", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"),
                        help="region in um, default the whole cell")
    args = parser.parse_args()

    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not args.gds.is_file():
        sys.exit(f"no layout at {args.gds}")
    if not properties.is_file():
        sys.exit(f"no layer properties at {properties}")

    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    cell = view.active_cellview().cell
    box = cell.dbbox() if args.window is None else db.DBox(*args.window)
    box = box.enlarged(box.width() * 0.02, box.height() * 0.02)
    view.zoom_box(box)
    height = max(1, round(args.width * box.height() / box.width()))

    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(args.png), args.width, height, 0, 0, 0, box, False)
    print(f"{args.png}: {cell.name}, {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")


if __name__ == "__main__":
    main()
