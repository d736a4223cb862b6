#!/usr/bin/env python3
"""Renders a GDS to a PNG with the kit's KLayout layer colours."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

# diffusion, poly, metals and the wells; contacts and implants only clutter a picture this small
SHOWN = {"64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "125/44"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--width", type=int, default=700)
    parser.add_argument("--height", type=int, default=620)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.exists():
        view.load_layer_props(str(properties))
    for layer in view.each_layer():
        source = layer.source.split("@")[0]
        layer.visible = source in SHOWN
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.output, args.width, args.height)


if __name__ == "__main__":
    main()
