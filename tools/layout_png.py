#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# layout_png.py: PNG pictures of the drawn cells and the routed logic
# ---------------------------------------------------------------------------------------------
"""Render each drawn cell's GDS (build/layout) to doc/layout_<cell>.png with KLayout, and the
routed logic's GDS from the flow bench (--gds, --png) to doc/flow_routed.png."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


# met1 to met5 and the vias between them (drawing 20, cut 44)
ROUTING = {(layer, datatype) for layer in range(68, 73) for datatype in (20, 44)}


def render(gds, png, width, height, routing=False):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if LYP.is_file():
        view.load_layer_props(str(LYP))
    view.max_hier()

    # Routing only: the standard cells' own layers would bury the wires
    if routing:
        layout = view.cellview(0).layout()
        node = view.begin_layers()
        while not node.at_end():
            index = node.current().layer_index()
            info = layout.get_info(index) if index >= 0 else None
            node.current().visible = info is not None and (info.layer, info.datatype) in ROUTING
            node.next()

    view.zoom_fit()
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cell names, e.g. ota cdu caps")
    parser.add_argument("--gds", type=Path, help="another GDS to render, such as the flow's 6_final.gds")
    parser.add_argument("--png", type=Path, help="the picture of --gds")
    parser.add_argument("--routing", action="store_true", help="show only the metal and via layers of --gds")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=700)
    args = parser.parse_args()

    pictures = [(ROOT / "build" / "layout" / f"{cell}.gds", ROOT / "doc" / f"layout_{cell}.png", False)
                for cell in args.cells]
    if (args.gds is None) != (args.png is None):
        parser.error("--gds and --png go together")
    if args.gds is not None:
        pictures.append((args.gds.resolve(), args.png.resolve(), args.routing))
    if not pictures:
        parser.error("no cell and no --gds")

    for gds, png, routing in pictures:
        if not gds.is_file():
            sys.exit(f"layout_png.py: {gds} is missing (make layout, or make flow for the logic)")
        render(gds, png, args.width, args.height, routing)
        print(f"wrote {png}")


if __name__ == "__main__":
    main()
