import numpy as np
import pytest

from gorvane import post, raw
from gorvane.measure import MeasureError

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
def asym_folder(tmp_path_factory, ngspice_case):
    return ngspice_case("asym_pulse.sp", tmp_path_factory.mktemp("asym"))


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


# REVERSE CURRENT OF THE OFF TOP SWITCH
def _exponential_sweep(scale=0.03, start=1e-9):
    excess = np.linspace(0.0, 0.6, 601)
    return excess, start * np.exp(excess / scale)


@pytest.mark.parametrize("current", [32e-6, 252e-6])
def test_reverse_limit_of_an_exponential_clamp(current):
    from benches.runs.variants import excess_at

    excess, reverse = _exponential_sweep()
    expected = 0.03 * np.log(0.01 * current / 1e-9)
    assert excess_at(excess, reverse, current) == pytest.approx(expected, abs=2e-4)


@pytest.mark.parametrize("sweep", [
    (np.linspace(0, 0.6, 601), np.full(601, 1e-9)),
    (np.linspace(0, 0.6, 601), np.full(601, 1e-3)),
    (np.linspace(0, 0.6, 601), np.where(np.arange(601) == 300, np.nan, 1e-9)),
    (np.linspace(0.6, 0, 601), np.linspace(0, 1e-5, 601)),
    (np.array([0.1]), np.array([1e-6])),
])
def test_reverse_limit_without_a_crossing_fails(sweep):
    from benches.runs.variants import excess_at

    with pytest.raises(MeasureError):
        excess_at(*sweep, 128e-6)


@pytest.mark.parametrize("leaky", ["w", "r"])
def test_reverse_limit_takes_the_leakier_electrode(leaky):
    from benches.runs.variants import reverse_figures

    sweeps = {side: _exponential_sweep(start=1e-8 if side == leaky else 1e-9) for side in ("w", "r")}
    figures = reverse_figures(sweeps)
    leakier = 0.03 * np.log(0.01 * 128e-6 / 1e-8)
    assert figures["reverse_limit_code32_v"] == pytest.approx([leakier], abs=2e-4)
    assert figures[f"reverse_limit_{leaky}_code32_v"] == pytest.approx([leakier], abs=2e-4)
    other = "r" if leaky == "w" else "w"
    assert figures[f"reverse_limit_{other}_code32_v"][0] > leakier + 0.06


# ASYMMETRIC RUN AT THE LIMIT
@pytest.mark.parametrize("limit", [0.2, 0.256, 0.35])
def test_asymmetric_run_is_balanced_and_at_the_limit(limit):
    from benches.runs.variants import long_phase_asym_run

    run = long_phase_asym_run(limit)
    first, gap, second, _ = run["widths"]
    assert 63 * first == 56 * second
    assert second - first <= 84
    # one width step of 8 cycles moves the excess by 20 mV
    assert limit <= run["excess"] < limit + 0.0202
    assert run["excess"] == pytest.approx(252e-6 * first * 1e-6 / 100e-9 - 224e-6 * 5e3, rel=1e-9)


def test_asymmetric_deck_carries_the_codes_and_widths():
    import re

    from benches.runs.variants import ASYM_BENCH, asym_deck, long_phase_asym_run

    run = long_phase_asym_run(0.256)
    deck = asym_deck("long_phase_asym", run, ASYM_BENCH.read_text())
    block = re.search(r"Aseq \[dclk drst dchan dtrig\n(.*?)\]\n", deck, re.S)[1]
    words = block.replace("+", " ").split()
    values = [1 if word == "one" else 0 for word in words]
    assert len(values) == 6 + 4 * 10 + 1 + 6 + 2 + 8 + 16 + 1

    def number(start, width):
        return int("".join(map(str, values[start:start + width])), 2)

    first, gap, second, shorting = run["widths"]
    assert number(0, 6) == 63
    assert [number(6 + 10 * k, 10) for k in range(4)] == [first, gap, second, shorting]
    assert values[46] == 1
    assert number(47, 6) == 56
    assert number(55, 8) == 1
    assert number(63, 16) > 32 + 5 + first + gap + second + 1 + shorting
    assert values[79] == 0
    assert "write pulse.raw" in deck and "v(elec_w)" in deck


def test_limit_out_of_reach_of_balanced_widths_fails():
    from benches.runs.variants import long_phase_asym_run

    with pytest.raises(SystemExit):
        long_phase_asym_run(0.3, second_code=25)
