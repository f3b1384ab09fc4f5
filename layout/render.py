#!/usr/bin/env python3
"""Renders each built layout to doc/<block>.png with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
# picture size in pixels, to suit each block's aspect
BLOCKS = {"source_array": (1200, 420), "buffer_amp": (300, 900)}
LAYERS = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# metal and device layers only; the implants and well markers hide the devices at this size
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (64, 5)}


def render(block, size):
    gds = ROOT / "build" / "layout" / f"{block}.gds"
    png = ROOT / "doc" / f"{block}.png"
    if not gds.is_file():
        sys.exit(f"error: {gds} is not built; run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(LAYERS))
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), *size)
    print(f"wrote {png.relative_to(ROOT)}")


def main():
    for block in sys.argv[1:] or BLOCKS:
        if block not in BLOCKS:
            sys.exit(f"error: no drawn block {block}; known: {', '.join(BLOCKS)}")
        render(block, BLOCKS[block])


if __name__ == "__main__":
    main()
