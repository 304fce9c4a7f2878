"""Views and command line shared by the trial-cell scripts."""

import argparse

from slicetile.gds import write_gds
from slicetile.lef import write_lef
from slicetile.spice import write_spice

KITS = ["sky130", "ihp-sg13g2"]


def write_views(cells, out):
    """GDS, SPICE and LEF of each cell into the folder out."""
    out.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        write_gds(cell, out / f"{cell.name}.gds")
        write_spice(cell, out / f"{cell.name}.spice")
        write_lef(cell, out / f"{cell.name}.lef")
    return out


def chosen_kits(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--kit", choices=KITS, action="append", help="kit to build (default: both)")
    return parser.parse_args().kit or KITS
