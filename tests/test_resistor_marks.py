import klayout.db as db
import pytest

from gorvane.resistor_marks import add_marks


def write_cells(path, names):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    poly = layout.layer(5, 0)
    body = layout.layer(128, 0)
    for index, name in enumerate(names):
        cell = layout.create_cell(name)
        cell.shapes(poly).insert(db.Box(0, 0, 500, 400))
        cell.shapes(body).insert(db.Box(0, 400, 500, 19600))
        cell.shapes(poly).insert(db.Box(0, 19600, 500, 20000))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(index * 10000, 0)))
    layout.write(str(path))


def boxes(path, name, layer):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return [str(shape.bbox()) for shape in layout.cell(name).shapes(index).each()]


def test_rhigh_gets_both_marks_and_rppd_one(tmp_path):
    path = tmp_path / "cells.gds"
    write_cells(path, ["rppd_A", "rhigh_B", "other"])
    assert add_marks(path) == 2
    grown = "(-180,-180;680,20180)"
    assert boxes(path, "rhigh_B", (111, 0)) == [grown]
    assert boxes(path, "rhigh_B", (7, 0)) == [grown]
    assert boxes(path, "rppd_A", (111, 0)) == [grown]
    assert boxes(path, "rppd_A", (7, 0)) == []
    assert boxes(path, "other", (111, 0)) == []


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        add_marks(tmp_path / "absent.gds")


def test_resistor_without_poly_fails(tmp_path):
    path = tmp_path / "empty.gds"
    layout = db.Layout()
    layout.create_cell("rhigh_C").shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 100, 100))
    layout.write(str(path))
    with pytest.raises(ValueError):
        add_marks(path)


def test_ring_of_implant_is_closed(tmp_path):
    path = tmp_path / "ring.gds"
    write_cells(path, ["rppd_D"])
    layout = db.Layout()
    layout.read(str(path))
    implant = layout.cell("rppd_D").shapes(layout.layer(14, 0))
    for box in (db.Box(-300, -300, 800, 0), db.Box(-300, 20000, 800, 20300),
                db.Box(-300, 0, 0, 20000), db.Box(500, 0, 800, 20000)):
        implant.insert(box)
    layout.write(str(path))
    add_marks(path)
    assert boxes(path, "rppd_D", (14, 0)) == ["(-300,-300;800,20300)"]
