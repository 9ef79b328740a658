#!/usr/bin/env python3
"""Render a GDS top cell to PNG with KLayout (run with $PYTHON_EXE) and print its box in um."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("layers", type=Path, help="KLayout layer properties (.lyp)")
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1100, help="image width in pixels")
    args = parser.parse_args(argv)

    for path in (args.gds, args.layers):
        if not path.is_file():
            print(f"layout_png.py: error: {path}: file not found", file=sys.stderr)
            return 1

    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(args.layers))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.active_cellview().cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        print(f"layout_png.py: error: {args.gds}: top cell is empty", file=sys.stderr)
        return 1

    # The image spans exactly the cell's box, so the caller can put um axes on it.
    height = round(args.width * box.height() / box.width())
    view.save_image_with_options(str(args.png), args.width, height, 0, 0, 0, box, False)
    print(f"{box.left} {box.bottom} {box.right} {box.top}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
