#!/usr/bin/env python3
"""Draw a GDS as a small PNG with the kit's layer colours (KLayout's Python module)."""

import os
import sys

import klayout.lay as lay

# layers worth seeing in a MIM array: Activ, GatPoly, Metal1, Metal2, Metal5,
# MIM, TopMetal1, TopMetal2
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (67, 0), (36, 0), (126, 0), (134, 0)}
WIDTH, HEIGHT = 1000, 760


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_layout.py LAYOUT.gds PICTURE.png")
    gds, png = sys.argv[1:]
    if not os.path.isfile(gds):
        raise SystemExit(f"no layout at {gds}")

    view = lay.LayoutView()
    view.load_layout(gds, 0)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()

    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    print(f"wrote {png} ({os.path.getsize(png) // 1024} kB)")


if __name__ == "__main__":
    main()
