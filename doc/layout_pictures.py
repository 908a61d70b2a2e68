"""Writes doc/layout_CELL.png, a picture of each drawn block, from build/layout/CELL.gds.

Run with the KLayout Python: make pictures."""

import os
import sys

import pya

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def picture(gds, png):
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1200, 700)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit("usage: layout_pictures.py CELL ...")
    for cell in sys.argv[1:]:
        gds = f"build/layout/{cell}.gds"
        if not os.path.exists(gds):
            raise SystemExit(f"layout_pictures: error: {gds} is missing (run make layout)")
        picture(gds, f"doc/layout_{cell}.png")
