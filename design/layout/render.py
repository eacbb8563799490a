#!/usr/bin/env python3
"""Renders a GDS to a PNG with KLayout and the kit's layer colours.

Usage: python3 design/layout/render.py IN.gds OUT.png
"""

import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                      "sg13g2.lyp")
WIDTH = 1600


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    if not os.path.exists(argv[1]):
        raise SystemExit(f"no layout at {argv[1]}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(argv[1], True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.save_image_with_options(argv[2], WIDTH, height, 0, 1, 0, box, False)


if __name__ == "__main__":
    main(sys.argv)
