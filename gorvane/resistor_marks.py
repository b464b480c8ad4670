import sys
from pathlib import Path

import klayout.db as db

POLY = (5, 0)
POLY_RESISTOR = (128, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)
PSD = (14, 0)
GROW_UM = 0.18
# Magic writes rppd and rhigh without EXTBlock, and rhigh without nSD as well. Both are
# drawn over the resistor's poly, heads (5/0) and body (128/0), grown by 0.18 um, as in Magic's own output rules.
MARKS = {"rppd_": [EXTBLOCK], "rhigh_": [EXTBLOCK, NSD]}


def close_implant(layout, cell):
    """Fills any hole in a resistor's pSD. Magic writes the implant as a ring round the body
    when it writes a generated resistor into a second GDS file in one session."""
    index = layout.find_layer(*PSD)
    if index is None:
        return
    shapes = cell.shapes(index)
    hulls = [db.Polygon(list(polygon.each_point_hull())) for polygon in db.Region(shapes).merged().each()]
    shapes.clear()
    for hull in hulls:
        shapes.insert(hull)


def add_marks(path_in, path_out=None):
    """Marks every resistor cell of path_in, writes path_out (default: in place), returns the count."""
    path_in = Path(path_in)
    if not path_in.is_file():
        raise FileNotFoundError(path_in)
    layout = db.Layout()
    layout.read(str(path_in))
    layers_of_body = [layout.find_layer(*layer) for layer in (POLY, POLY_RESISTOR)]
    layers_of_body = [layer for layer in layers_of_body if layer is not None]
    grow = int(round(GROW_UM / layout.dbu))
    marked = 0
    for cell in layout.each_cell():
        layers = next((marks for prefix, marks in MARKS.items() if cell.name.startswith(prefix)), None)
        if layers is None:
            continue
        body = db.Region()
        for layer in layers_of_body:
            body += db.Region(cell.shapes(layer))
        if body.is_empty():
            raise ValueError(f"resistor cell {cell.name} has no poly")
        body = body.merged().sized(grow)
        for layer in layers:
            cell.shapes(layout.layer(*layer)).insert(body)
        close_implant(layout, cell)
        marked += 1
    layout.write(str(path_out or path_in))
    return marked


def main(argv):
    if len(argv) < 1:
        sys.exit("usage: resistor_marks GDS ...")
    for path in argv:
        if add_marks(path) == 0:
            sys.exit(f"{path}: no rppd or rhigh cell")


if __name__ == "__main__":
    main(sys.argv[1:])
