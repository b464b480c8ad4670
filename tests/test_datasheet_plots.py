import numpy as np
import pytest
from scipy.optimize import brentq

from gorvane import datasheet_plots
from gorvane.measure import MeasureError


def _knee_current(headroom):
    return 252.0 * (1 - np.exp(-headroom / 0.05)) * (1 + 0.005 * (headroom - 1.0))


# COMPLIANCE MARK
@pytest.mark.parametrize("order", [1, -1])
def test_compliance_point_of_an_exponential_knee(order):
    # the slope puts the knee where the current is 1% below its value at 1.0 V, not below its peak
    headroom = np.linspace(0, 1.6, 1601)[::order]
    knee, knee_current = datasheet_plots.compliance_point(headroom, _knee_current(headroom))
    target = 0.99 * _knee_current(1.0)
    assert knee == pytest.approx(brentq(lambda h: _knee_current(h) - target, 0.1, 0.5), abs=1e-4)
    assert knee_current == pytest.approx(target, rel=1e-6)


def test_flat_current_has_no_compliance_point():
    headroom = np.linspace(0.5, 1.6, 100)
    with pytest.raises(MeasureError):
        datasheet_plots.compliance_point(headroom, np.full_like(headroom, 252.0))


# CHANGE FROM 1.0 V
@pytest.mark.parametrize("order", [1, -1])
def test_deviation_of_a_sloped_current(order):
    headroom = np.linspace(0, 1.6, 161)[::order]
    current = 250.0 * (1 + 0.02 * (headroom - 1.0))
    change = datasheet_plots.deviation_pct(headroom, current)
    assert change[np.argmin(np.abs(headroom - 1.5))] == pytest.approx(1.0, rel=1e-9)
    assert change[np.argmin(np.abs(headroom - 0.5))] == pytest.approx(-1.0, rel=1e-9)


def test_sweep_short_of_one_volt_fails():
    headroom = np.linspace(0, 0.8, 81)
    with pytest.raises(MeasureError):
        datasheet_plots.deviation_pct(headroom, np.full_like(headroom, 252.0))


# MISSING RUNS
def test_missing_raw_file_fails_and_writes_nothing(tmp_path):
    png = tmp_path / "plot.png"
    assert datasheet_plots.main(["", "transfer", str(tmp_path / "none.raw"), str(png)]) == 1
    assert datasheet_plots.main(["", "headroom", str(png), f"tt={tmp_path / 'none.raw'}"]) == 1
    assert not png.exists()


def test_corner_without_a_file_is_refused(tmp_path):
    assert datasheet_plots.main(["", "headroom", str(tmp_path / "plot.png"), "tt"]) == 2
