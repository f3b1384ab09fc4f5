"""Generates doc/logic_layout.png, the routed logic from the flow's GDS, with KLayout (run by $PYTHON_EXE)."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/flow/results/sky130hd/krisetdac_logic/base/6_final.gds"
PICTURE = ROOT / "doc/logic_layout.png"
SIZE = 640

# metal and vias only, so that the routing reads at this size
SHOWN = {"li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5"}


def main():
    if not GDS.exists():
        sys.exit(f"error: {GDS} is missing, run make flow")
    view = lay.LayoutView()
    view.load_layout(str(GDS))
    view.load_layer_props(os.path.join(os.environ["FLOW_HOME"], "platforms/sky130hd/sky130hd.lyp"))
    for layer in view.each_layer():
        purpose = layer.name.split(" ")[0]
        layer.visible = purpose.split(".")[0] in SHOWN and purpose.endswith(".drawing")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(PICTURE), SIZE, SIZE)
    print(f"wrote {PICTURE} ({PICTURE.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
