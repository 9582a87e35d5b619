"""Picture of the routed logic from the flow's final GDS, drawn with KLayout's own renderer.

Run with the Python that carries the klayout module ($PYTHON_EXE):
    $PYTHON_EXE scripts/routed_png.py GDS PNG
"""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LAYER_PROPERTIES = FLOW_HOME / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
WIDTH = 600
# Routing metals above the cells, each in a colour of its own; M1 and M2 are mostly the
# cells' own wiring and would hide the routes.
COLOURS = {"M3 drawing": 0xe04040, "M4 drawing": 0x40c040, "M5 drawing": 0x4080ff,
           "M6 drawing": 0xe0c020, "M7 drawing": 0xd040d0}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args()
    if not Path(args.gds).exists():
        sys.exit(f"{args.gds}: missing")

    view = lay.LayoutView()
    view.load_layout(args.gds, 0)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#000000")
    for layer in view.each_layer():
        colour = COLOURS.get(" ".join(layer.name.split()[3:]))
        layer.visible = colour is not None
        if colour is not None:
            layer.fill_color = layer.frame_color = colour
            layer.dither_pattern = 0
            layer.transparent = True
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.save_image(args.png, WIDTH, height)
    print(f"{args.png}: {WIDTH} x {height} pixels, die {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
