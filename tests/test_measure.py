import shutil
import subprocess

import numpy as np
import pytest

from gorvane import measure, raw
from gorvane.measure import MeasureError

CASES = __import__("pathlib").Path(__file__).parent / "cases"


# LINEARITY
def test_bowed_ramp_gives_its_inl():
    codes = np.arange(64)
    bow = 0.4 * codes * (63 - codes) / (31.5**2)
    currents = 4.0 * (codes + bow) + 2.0
    expected = 0.4 * 31 * 32 / 31.5**2
    assert measure.inl_lsb(currents) == pytest.approx(expected, rel=1e-9)


def test_straight_ramp_has_no_inl_or_dnl():
    currents = 2.0 + 4.0 * np.arange(64)
    assert measure.inl_lsb(currents) == pytest.approx(0.0, abs=1e-12)
    assert measure.dnl_lsb(currents) == pytest.approx(0.0, abs=1e-12)


def test_missing_code_shows_in_dnl():
    currents = 4.0 * np.arange(64)
    currents[32:] += 4.0
    assert measure.dnl_lsb(currents) > 0.9


def test_falling_curve_fails():
    with pytest.raises(MeasureError):
        measure.inl_lsb(np.linspace(10, 0, 64))


@pytest.mark.parametrize("runs", [[0.21, -0.47], [-0.47, 0.21]])
def test_worst_of_two_runs_in_either_order(runs):
    assert measure.worst(runs) == -0.47


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.worst([])


# CHARGE
def _pulse(polarity):
    time = np.linspace(0, 120e-6, 12001)
    current = np.zeros_like(time)
    current[(time >= 0) & (time < 50e-6)] = -polarity * 252e-6
    current[(time >= 60e-6) & (time < 110e-6)] = polarity * 251e-6
    return time, current


def test_phase_charge_and_reversed_polarity():
    time, current = _pulse(1)
    cathodic = measure.charge(time, current, 0, 55e-6)
    assert cathodic == pytest.approx(-12.6e-9, rel=2e-3)
    time, current = _pulse(-1)
    assert measure.charge(time, current, 0, 55e-6) == pytest.approx(-cathodic, rel=1e-9)


def test_residual_with_larger_anodic_phase_is_positive():
    assert measure.residual_pct(-12.6e-9, 12.7e-9) == pytest.approx(100 * 0.1 / 12.6)
    assert measure.residual_pct(-12.7e-9, 12.6e-9) < 0


def test_window_outside_run_fails():
    time, current = _pulse(1)
    with pytest.raises(MeasureError):
        measure.charge(time, current, 100e-6, 200e-6)


# OUTPUT CHARACTERISTIC
def test_compliance_of_an_exponential_knee():
    headroom = np.linspace(0, 1.6, 1601)
    current = 252e-6 * (1 - np.exp(-headroom / 0.05))
    assert measure.compliance(headroom, current) == pytest.approx(0.05 * np.log(100), abs=2e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_rout_takes_the_largest_admittance_in_the_window(order):
    headroom = np.linspace(0.6, 1.5, 10)[::order]
    admittance = np.full(10, 1 / 40e6)
    admittance[headroom == headroom.max()] = 1 / 12e6
    assert measure.rout(headroom, admittance) == pytest.approx(12e6)
    assert measure.rout(headroom, admittance, high=1.4) == pytest.approx(40e6)


def test_flat_current_never_reaches_compliance():
    headroom = np.linspace(0.5, 1.6, 100)
    with pytest.raises(MeasureError):
        measure.compliance(headroom, np.full_like(headroom, 252e-6))


# SETTLING
def test_settle_time_of_a_known_exponential():
    time = np.linspace(0, 20e-6, 20001)
    current = np.where(time < 5e-6, 0.0, 252e-6 * (1 - np.exp(-(time - 5e-6) / 1e-6)))
    assert measure.settle_time(time, current, 5e-6) == pytest.approx(np.log(100) * 1e-6, rel=1e-2)


def test_overshoot_counts_until_it_returns():
    time = np.linspace(0, 20e-6, 20001)
    current = np.full_like(time, 252e-6)
    current[(time > 1e-6) & (time < 3e-6)] = 262e-6
    assert measure.settle_time(time, current, 0) == pytest.approx(3e-6, abs=2e-9)


def test_unsettled_signal_fails():
    time = np.linspace(0, 20e-6, 2001)
    with pytest.raises(MeasureError):
        measure.settle_time(time, 252e-6 * (1 + np.sin(time * 1e6)), 0)


# RAW FILES
@pytest.fixture(scope="module")
def step_raw(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("raw")
    shutil.copy(CASES / "rc_step.sp", folder)
    subprocess.run(["ngspice", "-b", "rc_step.sp"], cwd=folder, check=True, capture_output=True)
    return folder / "rc_step.raw"


def test_raw_file_reads(step_raw):
    traces = raw.load(step_raw, ["v(out)", "i(v1)"])
    settled = np.interp(5.9e-6, traces["axis"], traces["v(out)"])
    assert settled == pytest.approx(1 - np.exp(-4.8), abs=0.01)


def test_truncated_raw_file_fails(step_raw, tmp_path):
    data = step_raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) * 2 // 3])
    with pytest.raises(raw.RawError):
        raw.load(cut, ["v(out)"])


def test_missing_trace_fails(step_raw):
    with pytest.raises(raw.RawError):
        raw.load(step_raw, ["v(nowhere)"])


# CONTROL EDGES
def test_edges_of_a_square_wave():
    from gorvane.post import edges

    time = np.linspace(0, 10e-6, 10001)
    control = np.where((time > 2e-6) & (time < 5e-6), 1.2, 0.0)
    assert edges(time, control) == pytest.approx([2e-6], abs=2e-9)
    assert edges(time, control, rising=False) == pytest.approx([5e-6], abs=2e-9)
