#!/usr/bin/env python3
"""Draws a GDS file as a PNG with KLayout's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--layers", type=Path, help="KLayout .lyp file; default: the PDK's own")
    parser.add_argument("--window", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"),
                        help="area to draw in um; default: the whole top cell")
    arguments = parser.parse_args()

    if not arguments.gds.is_file():
        sys.exit(f"layout_png: no such file {arguments.gds}")
    layers = arguments.layers
    if layers is None:
        layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not layers.is_file():
        sys.exit(f"layout_png: no layer properties {layers}")

    view = lay.LayoutView()
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    if arguments.window:
        box = db.DBox(*arguments.window)
    else:
        box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    height = max(100, round(arguments.width * box.height() / box.width()))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(str(arguments.png), arguments.width, height)


if __name__ == "__main__":
    main()
