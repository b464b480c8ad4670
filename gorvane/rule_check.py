"""Two layout rules of the kit's layout rules, measured as their text reads, on built GDS files.

    python3 -m gorvane.rule_check build/gds/CELL.gds ...      (the top cell is the file's name)

The kit's KLayout deck, which the sign-off runs, implements both rules more loosely than they
are written, and passed layouts that break them:
  LU.b (section 7.2): any portion of N+Activ in PWell lies at most 20 um from a pSD-PWell tie.
       The deck flags an N+Activ shape only where no part of it comes within 20 um of a tie.
  M1.e, Mn.e (sections 5.16 and 5.17): lines at least one of which is wider than 0.3 um
       (Metal1) or 0.39 um (Metal2 to Metal5), side by side over more than 1.0 um, are at least
       0.22 um (Metal1) or 0.24 um apart. The deck's check found no such pair.
Each finding prints as CELL:drc:CELL/RULE with its count and places in the cell's um; any
finding makes the exit status 1, and so does a file or cell that cannot be read.
"""
import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)
TIE_REACH_UM = 20.0
# layer, name, line width above which a line is wide, parallel run, space
WIDE_LINE_RULES = [
    ((8, 0), "M1.e", 0.30, 1.0, 0.22),
    ((10, 0), "M2.e", 0.39, 1.0, 0.24),
    ((30, 0), "M3.e", 0.39, 1.0, 0.24),
    ((50, 0), "M4.e", 0.39, 1.0, 0.24),
    ((67, 0), "M5.e", 0.39, 1.0, 0.24),
]
PLACES_SHOWN = 3


def disc(radius, sides=64):
    """Polygon inscribed in a circle: a tie's reach drawn with it never exceeds the radius."""
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                                round(radius * math.sin(2 * math.pi * k / sides))) for k in range(sides)])


class Cell:
    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise FileNotFoundError(path)
        self.name = path.stem
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.top = self.layout.cell(self.name)
        if self.top is None:
            raise ValueError(f"{path} has no cell {self.name}")

    def um(self, value):
        return round(value / self.layout.dbu)

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def place(self, box):
        centre = box.center()
        return f"({round(centre.x * self.layout.dbu, 3):g}, {round(centre.y * self.layout.dbu, 3):g})"


def tie_reach(cell):
    """LU.b: the parts of N+Activ in PWell farther than 20 um from every pSD-PWell tie."""
    activ = cell.region(ACTIV)
    p_plus = cell.region(PSD)
    pwell = db.Region(cell.top.bbox().enlarged(cell.um(50), cell.um(50)))
    pwell -= cell.region(NWELL) + cell.region(PWELL_BLOCK)
    ties = activ & p_plus & pwell
    n_plus = (activ - (p_plus + cell.region(NSD_BLOCK))) & pwell
    far = n_plus - ties.minkowski_sum(disc(cell.um(TIE_REACH_UM)))
    return [cell.place(polygon.bbox()) for polygon in far.each()]


def wide_line_space(cell, layer, width, run, space):
    """Mn.e: spaces under the limit over a run above the limit, one side on a wide part."""
    metal = cell.region(layer)
    half = cell.um(width / 2.0)
    wide_edges = metal.sized(-half).sized(half).edges()
    pairs = metal.space_check(cell.um(space), False, db.Metrics.Projection, None, cell.um(run) + 1, None)
    found = []
    for pair in pairs.each():
        on_wide = any(not (wide_edges & db.Edges([edge])).is_empty() for edge in (pair.first, pair.second))
        if on_wide:
            found.append(cell.place(pair.bbox()))
    return found


def check(path):
    """Findings of one GDS file as (key, places)."""
    cell = Cell(path)
    findings = [("LU.b", tie_reach(cell))]
    for layer, rule, width, run, space in WIDE_LINE_RULES:
        findings.append((rule, wide_line_space(cell, layer, width, run, space)))
    return [(f"{cell.name}:drc:{cell.name}/{rule}", places) for rule, places in findings if places]


def main(argv):
    if not argv:
        sys.exit("usage: python3 -m gorvane.rule_check GDS ...")
    failed = False
    for path in argv:
        for key, places in check(path):
            failed = True
            more = f" and {len(places) - PLACES_SHOWN} more" if len(places) > PLACES_SHOWN else ""
            print(f"{key}: {len(places)} at {', '.join(places[:PLACES_SHOWN])}{more}")
        print(f"{path}: LU.b, M1.e and Mn.e read")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main(sys.argv[1:])
