# GDS writing

from pathlib import Path

import klayout.db as db


def write_gds(cell, path):
    """Write the cell and its devices with no time stamps, so equal inputs give equal bytes."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.gds2_libname = cell.name
    options.write_context_info = False
    options.add_cell(cell.top.cell_index())
    partial = path.with_suffix(".gds.part")
    cell.layout.write(str(partial), options)
    partial.replace(path)
    return path
