#!/usr/bin/env python3
# ============================================================================
# layout_png.py    PNG pictures of the drawn cells
# ============================================================================
"""Render each drawn cell's GDS to a small PNG with the kit's layer colours.

This script generated the layout pictures in doc/images/. Run it through
``make pictures`` after ``make layout``.
"""

import argparse
import os
import sys

import klayout.lay as lay


def render(gds, png, lyp, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    if lyp:
        view.load_layer_props(lyp)
    view.max_hier()

    box = view.cellview(0).layout().top_cell().dbbox()
    box = box.enlarged(0.03 * box.width(), 0.03 * box.height())
    height = max(1, int(round(width * box.height() / box.width())))
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+", help="GDS files, one cell each")
    parser.add_argument("--out", default="doc/images", help="folder for the PNGs")
    parser.add_argument("--width", type=int, default=800, help="picture width in pixels")
    args = parser.parse_args()

    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(lyp):
        print(f"layout_png: no layer properties at {lyp}", file=sys.stderr)
        return 1

    os.makedirs(args.out, exist_ok=True)
    for gds in args.gds:
        if not os.path.isfile(gds):
            print(f"layout_png: {gds} is missing; run make layout", file=sys.stderr)
            return 1
        cell = os.path.splitext(os.path.basename(gds))[0]
        png = os.path.join(args.out, f"{cell}_layout.png")
        render(gds, png, lyp, args.width)
        print(f"layout_png: wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
