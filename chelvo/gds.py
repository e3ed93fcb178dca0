# ======================================================================
# gds.py   Cells read from GDS: outline and placements
# ======================================================================

import collections
import pathlib

import klayout.db as db

OUTLINE = "prboundary"


class GdsError(Exception):
    """A cell's GDS cannot be read, or the cell lacks its outline."""


def read_layout(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise GdsError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unreadable"
        raise GdsError(f"{path}: cannot read GDS ({reason})") from None
    return layout


def read_cell(path, name, rules):
    """The layout and cell of name in the GDS at path, in the rule table's database unit."""
    layout = read_layout(path)
    if abs(layout.dbu - rules.dbu) > 1e-9:
        raise GdsError(f"{path}: database unit is {layout.dbu} um, expected {rules.dbu} um")
    cell = layout.cell(name)
    if cell is None:
        raise GdsError(f"{path}: no cell {name} in the GDS")
    return layout, cell


def outline(layout, cell, rules, path=""):
    """The one rectangle of the cell on prboundary."""
    index = layout.find_layer(*rules.layer(OUTLINE))
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
    if region.count() != 1 or not region.is_box():
        raise GdsError(f"{path}: {cell.name} has no single rectangular outline on {OUTLINE}")
    return region.bbox()


def placements(path, top):
    """How often each cell is placed under top, counted through the hierarchy
    and through arrays."""
    layout = read_layout(path)
    if layout.cell(top) is None:
        raise GdsError(f"{path}: no top cell {top} in the GDS")

    times = {layout.cell(top).cell_index(): 1}
    for index in layout.each_cell_top_down():
        if index not in times:
            continue
        for instance in layout.cell(index).each_inst():
            child = instance.cell_index
            times[child] = times.get(child, 0) + times[index] * instance.size()
    del times[layout.cell(top).cell_index()]
    return collections.Counter({layout.cell(index).name: count for index, count in times.items()})
