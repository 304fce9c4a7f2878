"""A PNG of a built layout, drawn with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = {"sky130": "sky130A/libs.tech/klayout/tech/sky130A.lyp"}


def picture(gds, png, kit="sky130", width=1200):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    properties = Path(os.environ.get("PDK_ROOT", "")) / LAYER_PROPERTIES[kit]
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = max(1, int(width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(str(png), width, height)
    return png


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: python3 -m slicetile.picture LAYOUT.gds OUT.png", file=sys.stderr)
        sys.exit(2)
    picture(sys.argv[1], sys.argv[2])
