"""A PNG of a built layout, drawn with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = {
    "sky130": "sky130A/libs.tech/klayout/tech/sky130A.lyp",
    "ihp-sg13g2": "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp",
}


def picture(gds, png, kit="sky130", width=1200):
    if kit not in LAYER_PROPERTIES:
        raise ValueError(f"no layer colours for kit '{kit}'; known: {', '.join(LAYER_PROPERTIES)}")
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
    if len(sys.argv) not in (3, 4):
        print("usage: python3 -m slicetile.picture LAYOUT.gds OUT.png [KIT]", file=sys.stderr)
        sys.exit(2)
    picture(*sys.argv[1:])
