"""Shared writer of trial cells: their views and a scratch sign-off configuration."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from slicetile.gds import write_gds  # noqa: E402
from slicetile.lef import write_lef  # noqa: E402
from slicetile.spice import write_spice  # noqa: E402

CONFIG = """include = "signoff/cyclic_adc_sky130.limits.toml"
[library]
cells = [{cells}]
layout = "build/{folder}/{{cell}}.gds"
schematic = "build/{folder}/{{cell}}.spice"
lef = "build/{folder}/{{cell}}.lef"
"""


def write_trial(cells, folder):
    """Write each cell's GDS, SPICE and LEF into build/<folder>/, and build/<folder>/<folder>.toml for signoff."""
    out = ROOT / "build" / folder
    out.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        write_gds(cell, out / f"{cell.name}.gds")
        write_spice(cell, out / f"{cell.name}.spice")
        write_lef(cell, out / f"{cell.name}.lef")
    names = ", ".join(f'"{cell.name}"' for cell in cells)
    (out / f"{folder}.toml").write_text(CONFIG.format(cells=names, folder=folder))
    return out
