from pathlib import Path

import numpy as np
import pytest

from gorvane import post, raw
from gorvane.measure import MeasureError

CASES = Path(__file__).parent / "cases"


# FLAG HEADROOM
@pytest.mark.parametrize("order", [1, -1])
def test_flag_crossing_of_a_known_step(order):
    headroom = np.linspace(0, 1.6, 321)[::order]
    flag = 1.2 / (1 + np.exp((headroom - 0.3) / 0.004))
    assert post.flag_headroom(headroom, flag, 0.6) == pytest.approx(0.3, abs=1e-3)


def test_flag_up_at_high_headroom_fails():
    headroom = np.linspace(0, 1.6, 321)
    flag = 1.2 / (1 + np.exp(-(headroom - 0.3) / 0.004))
    with pytest.raises(MeasureError):
        post.flag_headroom(headroom, flag, 0.6)


def test_flag_that_drops_out_near_zero_fails():
    headroom = np.linspace(0, 1.6, 321)
    flag = np.where((headroom < 0.3) & (headroom > 0.1), 1.2, 0.0)
    with pytest.raises(MeasureError):
        post.flag_headroom(headroom, flag, 0.6)


def test_flag_that_never_rises_fails():
    headroom = np.linspace(0, 1.6, 321)
    with pytest.raises(MeasureError):
        post.flag_headroom(headroom, np.zeros_like(headroom), 0.6)


# CORE POST
@pytest.fixture
def core_run(ngspice_case):
    """The core post's inputs from a deck: its raw file, and a flat small-signal admittance."""
    def run(folder, deck):
        ngspice_case("core_flag.sp", folder, deck)
        points = np.arange(0.6, 1.55, 0.1)
        np.savetxt(folder / "core_ac.txt", np.column_stack([points, np.full_like(points, 1e-8)]))
        return folder
    return run


def test_core_post_gives_flag_beside_compliance(tmp_path, core_run):
    figures = post.core(core_run(tmp_path, (CASES / "core_flag.sp").read_text()))
    assert figures["compliance_v"][0] == pytest.approx(0.05 * np.log(100), abs=2e-3)
    assert figures["flag_headroom_v"][0] == pytest.approx(0.3, abs=2e-3)
    assert figures["flag_above_compliance_v"][0] == pytest.approx(0.3 - 0.05 * np.log(100), abs=3e-3)


def test_core_post_without_comp_hit_fails(tmp_path, core_run):
    deck = (CASES / "core_flag.sp").read_text().replace(" v(comp_hit) v(vddl)", " v(vddl)")
    with pytest.raises(raw.RawError, match="comp_hit"):
        post.core(core_run(tmp_path, deck))
