#!/usr/bin/env python3
"""Renders the built source array to doc/source_array.png with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "source_array.gds"
PNG = ROOT / "doc" / "source_array.png"
LAYERS = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# metal and device layers only; the implants and well markers hide the devices at this size
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (64, 5)}


def main():
    if not GDS.is_file():
        sys.exit(f"error: {GDS} is not built; run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(GDS))
    view.load_layer_props(str(LAYERS))
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(PNG), 1200, 420)
    print(f"wrote {PNG.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
