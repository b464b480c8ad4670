import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from gorvane.rule_check import check

ACTIV, PSD, NWELL, METAL1, METAL3 = (1, 0), (14, 0), (31, 0), (8, 0), (30, 0)


def write(tmp_path, name, shapes):
    """One cell called name, with boxes in um as (layer, x0, y0, x1, y1)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, *box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def keys(path):
    return {key: len(places) for key, places in check(path)}


def two_lines(layer, width_a, width_b, space, run):
    return [(layer, 0, 0, run, width_a), (layer, 0, width_a + space, run, width_a + space + width_b)]


@pytest.mark.parametrize("width_b, space, run, found", [
    (0.40, 0.21, 4.0, 1),   # a wide bus and a wide line too close
    (0.30, 0.23, 4.0, 1),   # a narrow line beside the wide bus
    (0.40, 0.24, 4.0, 0),   # at the limit
    (0.40, 0.21, 0.9, 0),   # side by side over less than 1 um
])
def test_metal3_wide_line_space(tmp_path, width_b, space, run, found):
    path = write(tmp_path, "lines", two_lines(METAL3, 0.76, width_b, space, run))
    assert keys(path).get("lines:drc:lines/M3.e", 0) == found


def test_two_narrow_lines_are_left_to_the_plain_space_rule(tmp_path):
    path = write(tmp_path, "narrow", two_lines(METAL3, 0.38, 0.38, 0.22, 4.0))
    assert keys(path) == {}


def test_metal1_has_its_own_width_and_space(tmp_path):
    close = write(tmp_path, "close", two_lines(METAL1, 0.32, 0.2, 0.21, 2.0))
    apart = write(tmp_path, "apart", two_lines(METAL1, 0.32, 0.2, 0.22, 2.0))
    assert keys(close) == {"close:drc:close/M1.e": 1}
    assert keys(apart) == {}


def n_device(x0, x1):
    return (ACTIV, x0, 0, x1, 2)


def tie(x):
    return [(ACTIV, x, 3, x + 0.34, 4), (PSD, x - 0.03, 2.97, x + 0.37, 4.03)]


def test_far_end_of_a_long_device_is_found(tmp_path):
    path = write(tmp_path, "long", [n_device(0, 50)] + tie(0))
    assert keys(path) == {"long:drc:long/LU.b": 1}


def test_ties_at_both_ends_reach_a_long_device(tmp_path):
    path = write(tmp_path, "tied", [n_device(0, 38)] + tie(0) + tie(37.66))
    assert keys(path) == {}


def test_n_plus_in_nwell_is_no_concern_of_the_rule(tmp_path):
    path = write(tmp_path, "well", [n_device(0, 50), (NWELL, -1, -1, 51, 3)] + tie(-3))
    assert keys(path) == {}


def test_missing_file_is_an_error(tmp_path):
    with pytest.raises(FileNotFoundError):
        check(tmp_path / "nothing.gds")


ROOT = Path(__file__).parent.parent


def test_planted_tie_fault_is_found_and_the_drawn_mirror_is_clean(tmp_path):
    """Builds the layout twice in copies, as drawn and with tests/faults/mirror_ties_left_out.patch."""
    for tool in ("magic", "patch", "make"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    found = {}
    for name, patch in (("drawn", None), ("planted", ROOT / "tests/faults/mirror_ties_left_out.patch")):
        copy = tmp_path / name
        copy.mkdir()
        shutil.copy(ROOT / "Makefile", copy)
        for folder in ("layout", "gorvane"):
            shutil.copytree(ROOT / folder, copy / folder)
        if patch is not None:
            subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
        # the copy's make takes no flags from a make that runs the tests
        quiet = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS")}
        subprocess.run(["make", "--no-print-directory", "layout"], cwd=copy, env=quiet, check=True,
                       capture_output=True)
        found[name] = keys(copy / "build/gds/output_mirror.gds")
    assert found["drawn"] == {}
    assert found["planted"] == {"output_mirror:drc:output_mirror/LU.b": 3}
