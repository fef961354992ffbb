#!/usr/bin/env python3
"""Writes doc/ldo_layout.png, the README's picture of the drawn macro, from build/layout/ldo.gds."""

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main():
    gds = os.path.join(ROOT, "build/layout/ldo.gds")
    out = os.path.join(ROOT, "doc/ldo_layout.png")
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: {gds} is missing; run make layout first")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.isfile(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, 1100, 600)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
