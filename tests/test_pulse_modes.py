import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gorvane import post, raw
from gorvane.measure import MeasureError

CASES = Path(__file__).parent / "cases"
TIME = np.linspace(0, 240e-6, 24001)


# ASYMMETRIC PULSE
def _control(rise, fall):
    return np.interp(TIME, [0, rise, rise + 10e-9, fall, fall + 10e-9, 1], [0, 0, 1.2, 1.2, 0, 0])


def _asymmetric(polarity):
    """Anodic first for polarity 1: 253 uA for 50 us, then 101 uA for 126 us the other way.

    bot_r holds the anodic wake and phase and bot_w the cathodic ones, so a reversed pulse swaps them.
    """
    first, second = _control(36.5e-6, 91.5e-6), _control(96.5e-6, 227.5e-6)
    bot_w, bot_r = (second, first) if polarity > 0 else (first, second)
    current = np.zeros_like(TIME)
    current[(TIME >= 41.5e-6) & (TIME < 91.5e-6)] = polarity * 253e-6
    current[(TIME >= 101.5e-6) & (TIME < 227.5e-6)] = -polarity * 101e-6
    short_w = np.where((TIME < 4.5e-6) | (TIME > 228.5e-6), 1.2, 0.0)
    return current, bot_w, bot_r, short_w


NET = 253e-6 * 50e-6 - 101e-6 * 126e-6  # -76 pC


def test_anodic_first_gives_each_phase_and_the_residual():
    figures = post.pulse_figures(TIME, *_asymmetric(1))
    assert figures["anodic_charge_nc"] == pytest.approx([12.65], rel=1e-3)
    assert figures["cathodic_charge_nc"] == pytest.approx([-12.726], rel=1e-3)
    assert figures["phase_charge_nc"] == pytest.approx([12.65, 12.726], rel=1e-3)
    assert figures["residual_signed_pct"] == pytest.approx([100 * NET / 12.6e-9], rel=1e-2)
    assert figures["residual_charge_pct"] == pytest.approx([100 * -NET / 12.6e-9], rel=1e-2)


def test_reversed_polarity_flips_the_residual():
    forward = post.pulse_figures(TIME, *_asymmetric(1))
    reverse = post.pulse_figures(TIME, *_asymmetric(-1))
    assert reverse["residual_signed_pct"][0] == pytest.approx(-forward["residual_signed_pct"][0], rel=1e-6)
    assert reverse["residual_charge_pct"] == pytest.approx(forward["residual_charge_pct"], rel=1e-6)
    assert reverse["cathodic_charge_nc"] == pytest.approx([-12.65], rel=1e-3)
    assert reverse["phase_charge_nc"] == pytest.approx([12.65, 12.726], rel=1e-3)


def test_anodic_first_order_is_read_from_the_controls():
    current, bot_w, bot_r, _ = _asymmetric(1)
    assert post.phase_order(TIME, bot_w, bot_r)
    assert not post.phase_order(TIME, bot_r, bot_w)


def test_pulse_that_never_shorts_fails():
    current, bot_w, bot_r, _ = _asymmetric(1)
    with pytest.raises(MeasureError):
        post.pulse_figures(TIME, current, bot_w, bot_r, np.where(TIME < 4.5e-6, 1.2, 0.0))


@pytest.mark.parametrize("level, expected", [(0.0, 0), (0.02, 0), (1.2, 1), (1.19, 1)])
def test_flag_read_against_half_of_vddl(level, expected):
    flag = np.full_like(TIME, level)
    assert post.flag_at_end(flag, np.full_like(TIME, 1.2)) == expected


@pytest.mark.parametrize("level, supply", [(0.6, 0.0), (2.0, 1.2), (-0.5, 1.2)])
def test_flag_without_a_logic_level_fails(level, supply):
    with pytest.raises(MeasureError):
        post.flag_at_end(np.full_like(TIME, level), np.full_like(TIME, supply))


@pytest.fixture(scope="module")
def asym_folder(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("asym")
    shutil.copy(CASES / "asym_pulse.sp", folder)
    subprocess.run(["ngspice", "-b", "asym_pulse.sp"], cwd=folder, check=True, capture_output=True)
    return folder


def test_asymmetric_raw_file_gives_its_figures(asym_folder):
    figures = post.pulse_asym(asym_folder)
    assert figures["anodic_charge_nc"] == pytest.approx([12.65], rel=1e-4)
    assert figures["cathodic_charge_nc"] == pytest.approx([-12.726], rel=1e-4)
    assert figures["residual_charge_pct"] == pytest.approx([-100 * NET / 12.6e-9], rel=2e-3)
    assert figures["compliance_flag"] == [0]


def test_truncated_asymmetric_raw_file_fails(asym_folder, tmp_path):
    data = (asym_folder / "pulse_asym.raw").read_bytes()
    (tmp_path / "pulse_asym.raw").write_bytes(data[: len(data) * 2 // 3])
    with pytest.raises((raw.RawError, MeasureError)):
        post.pulse_asym(tmp_path)


# CODE STEP ON THE BYPASS
def _steps(down_tau, up_tau):
    """252 uA, then 100 uA from 60 us and 252 uA again from 80 us, each step settling exponentially."""
    time = np.linspace(40e-6, 100e-6, 60001)
    current = np.full_like(time, 252e-6)
    after = (time >= 60e-6) & (time < 80e-6)
    current[after] = 100e-6 + 152e-6 * np.exp(-(time[after] - 60e-6) / down_tau)
    later = time >= 80e-6
    current[later] = 252e-6 - 152e-6 * np.exp(-(time[later] - 80e-6) / up_tau)
    return time, current


@pytest.mark.parametrize("down_tau, up_tau", [(0.6e-6, 0.3e-6), (0.3e-6, 0.6e-6)])
def test_code_step_takes_the_slower_step(down_tau, up_tau):
    time, current = _steps(down_tau, up_tau)
    figures = post.code_steps(time, current, 60e-6, 80e-6)
    down = down_tau * np.log(152 / 1.0)  # to 1% of 100 uA
    up = up_tau * np.log(152 / 2.52)  # to 1% of 252 uA
    assert figures["step_down_settle_us"] == pytest.approx([down * 1e6], abs=2e-3)
    assert figures["step_up_settle_us"] == pytest.approx([up * 1e6], abs=2e-3)
    assert figures["code_step_settle_us"] == pytest.approx([max(down, up) * 1e6], abs=2e-3)
    assert figures["code25_ua"] == pytest.approx([100.0], rel=1e-6)


def test_code_step_unsettled_at_the_next_step_fails():
    time, current = _steps(10e-6, 0.3e-6)
    with pytest.raises(MeasureError):
        post.code_steps(time, current, 60e-6, 80e-6)
