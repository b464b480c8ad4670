import numpy as np
import pytest

from benches.runs.variants import phases, slow_loss
from gorvane.measure import MeasureError

FALL = 66.5e-6


def _run(anodic_end, stop=280e-6, count=28001):
    """Cathodic 41.5 to 91.5 us, anodic from 101.5 us to anodic_end, vddl falling 1.08 V to 0 over 200 us."""
    time = np.linspace(0, stop, count)
    current = np.where((time >= 41.5e-6) & (time < 91.5e-6), -252e-6, 0.0)
    current = np.where((time >= 101.5e-6) & (time < anodic_end), 252e-6, current)
    logic = np.interp(time, [0, FALL, FALL + 200e-6, 1], [1.08, 1.08, 0, 0])
    return {"axis": time, "i(vload)": current, "v(vddl)": logic}


def test_phase_that_outlasts_its_width():
    """An anodic phase held 12.6 us too long ends at 114.1 us, with vddl at 1.08 x (1 - 47.6/200)."""
    figures = slow_loss(_run(164.1e-6))
    assert figures["longest_phase_us"] == pytest.approx([62.6], abs=0.02)
    assert figures["longest_over_programmed_us"] == pytest.approx([12.6], abs=0.02)
    assert figures["vddl_at_stop_v"] == pytest.approx([1.08 * (1 - (164.1e-6 - FALL) / 200e-6)], abs=2e-3)
    assert figures["phases"] == [2]
    # the rest of the cathodic phase and the whole anodic phase, from 1 mV into the fall (0.185 us)
    expected = (-252e-6 * (25e-6 - 0.185e-6) + 252e-6 * 62.6e-6) * 1e12
    assert figures["after_loss_pc"] == pytest.approx([expected], rel=2e-3)
    assert figures["net_charge_pc"] == pytest.approx([252e-6 * 12.6e-6 * 1e12], rel=2e-3)


def test_normal_phases_stop_where_the_sequencer_ends_them():
    figures = slow_loss(_run(151.5e-6))
    assert figures["longest_phase_us"] == pytest.approx([50.0], abs=0.02)
    assert figures["vddl_at_stop_v"] == pytest.approx([1.08 * (1 - 85e-6 / 200e-6)], abs=2e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_longest_phase_of_either_sign(sign):
    """A longer first phase of either sign is the one reported."""
    time = np.linspace(0, 100e-6, 10001)
    current = np.where((time >= 10e-6) & (time < 40e-6), sign * 100e-6, 0.0)
    current = np.where((time >= 50e-6) & (time < 70e-6), -sign * 100e-6, current)
    found = phases(time, current)
    assert [round((stop - start) * 1e6) for start, stop, _ in found] == [30, 20]
    assert [polarity for _, _, polarity in found] == [sign, -sign]


def test_current_still_flowing_at_the_end_fails():
    with pytest.raises(MeasureError):
        slow_loss(_run(1.0))


def test_logic_supply_that_never_falls_fails():
    traces = _run(151.5e-6)
    traces["v(vddl)"] = np.full_like(traces["axis"], 1.08)
    with pytest.raises(MeasureError):
        slow_loss(traces)


def test_missing_trace_fails():
    traces = _run(151.5e-6)
    del traces["i(vload)"]
    with pytest.raises(KeyError):
        slow_loss(traces)


@pytest.mark.parametrize("width, stop", [(10e-9, 151.5e-6), (200e-9, 170.2e-6)])
def test_edge_spike_is_not_conduction(width, stop):
    """A 10 ns spike at 170 us is a switch edge; 200 ns of current there is conduction."""
    traces = _run(151.5e-6)
    time = traces["axis"]
    traces["i(vload)"] = np.where((time >= 170e-6) & (time < 170e-6 + width), 11e-6, traces["i(vload)"])
    figures = slow_loss(traces)
    assert figures["stop_after_fall_us"] == pytest.approx([(stop - FALL - 0.185e-6) * 1e6], abs=0.02)
