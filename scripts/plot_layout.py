#!/usr/bin/env python3
"""Draw a GDS as a small PNG with the kit's layer colours (KLayout's Python module)."""

import argparse
import os

import klayout.lay as lay

# layers worth seeing: a MIM array shows Activ, GatPoly, Metal1, Metal2,
# Metal5, MIM, TopMetal1 and TopMetal2; an OTA slice adds NWell, the tap
# implant, the rppd salicide block, Metal3 and Metal4 and leaves TopMetal2 out
LAYERS = {
    "array": {(1, 0), (5, 0), (8, 0), (10, 0), (67, 0), (36, 0), (126, 0), (134, 0)},
    "slice": {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0),
              (31, 0), (28, 0)},
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--layers", choices=sorted(LAYERS), default="array")
    parser.add_argument("--size", default="1000x760", help="WIDTHxHEIGHT in pixels")
    args = parser.parse_args()
    if not os.path.isfile(args.gds):
        raise SystemExit(f"no layout at {args.gds}")
    width, height = (int(value) for value in args.size.split("x"))

    view = lay.LayoutView()
    view.load_layout(args.gds, 0)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()

    shown = LAYERS[args.layers]
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        layers.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(args.png, width, height)
    print(f"wrote {args.png} ({os.path.getsize(args.png) // 1024} kB)")


if __name__ == "__main__":
    main()
