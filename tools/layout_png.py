#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# layout_png.py: PNG pictures of the drawn cells
# ---------------------------------------------------------------------------------------------
"""Render each drawn cell's GDS (build/layout) to doc/layout_<cell>.png with KLayout."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def render(gds, png, width, height):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if LYP.is_file():
        view.load_layer_props(str(LYP))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+", help="cell names, e.g. ota cdu caps")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=700)
    args = parser.parse_args()

    for cell in args.cells:
        gds = ROOT / "build" / "layout" / f"{cell}.gds"
        if not gds.is_file():
            sys.exit(f"layout_png.py: {gds} is missing (make layout)")
        png = ROOT / "doc" / f"layout_{cell}.png"
        render(gds, png, args.width, args.height)
        print(f"wrote {png.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
