"""Draws the routed loop logic from the flow's GDS with the kit's layer colours.

usage: $PYTHON_EXE doc/plot_layout.py build/flow doc/logic_layout.png
"""

import sys
from pathlib import Path

import klayout.lay as lay

GDS = "results/asap7/wootick_logic/base/6_final.gds"
PIXELS = 1000

# the routing layers only, lowest first, as the cells' own layers are finer than a pixel
METALS = [("M2", "20/0", 0x4a7bd0), ("M3", "30/0", 0x3aa55a), ("M4", "40/0", 0xd04a4a),
          ("M5", "50/0", 0xd0a020), ("M6", "60/0", 0x8a4ad0), ("M7", "70/0", 0x505050)]


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip())
    gds = Path(sys.argv[1]) / GDS
    if not gds.is_file():
        sys.exit(f"no routed layout at {gds}; run make flow")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.clear_layers()
    for name, source, colour in METALS:
        layer = lay.LayerPropertiesNode()
        layer.name = name
        layer.source = source
        layer.fill_color = colour
        layer.frame_color = colour
        layer.dither_pattern = 0
        view.insert_layer(view.end_layers(), layer)
    view.max_hier()
    view.zoom_fit()
    view.save_image(sys.argv[2], PIXELS, PIXELS)


if __name__ == "__main__":
    main()
