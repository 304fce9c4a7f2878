"""GDS writer (klayout.db)."""

from pathlib import Path

import klayout.db as db


def write_gds(cell, path):
    """Write cell and everything below it. No time stamps, so a rebuild is byte-identical."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.gds2_libname = "slicetile"
    options.select_all_layers()
    options.clear_cells()
    options.add_cell(cell.cell.cell_index())
    cell.layout.write(str(path), options)
    return path
