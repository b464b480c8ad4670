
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
def step_raw(tmp_path_factory, ngspice_case):
    return ngspice_case("rc_step.sp", tmp_path_factory.mktemp("raw")) / "rc_step.raw"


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


# PULSE PHASES
def _controls(time, gap_edge_offset, gap=3e-6):
    """bot_w over the cathodic wake and phase, bot_r over the anodic ones, then shorting.

    The cathodic phase runs 10 to 55 us; with a gap under the wake, bot_r rises as bot_w falls.
    """
    def control(rise, fall):
        return np.interp(time, [0, rise, rise + 5e-9, fall, fall + 5e-9, 1], [0, 0, 1.2, 1.2, 0, 0])

    anodic_wake = 55e-6 + gap_edge_offset + (gap - 3e-6)
    return control(5e-6, 55e-6), control(anodic_wake, 108e-6), control(109e-6, 200e-6)


def _biphasic(time, polarity, gap=3e-6):
    current = np.zeros_like(time)
    current[(time >= 10e-6) & (time < 55e-6)] = -polarity * 252e-6
    current[(time >= 58e-6 + gap - 3e-6) & (time < 108e-6)] = polarity * 250e-6
    return current


@pytest.mark.parametrize("offset", [0.0, -3e-9, 3e-9])
def test_coinciding_control_edges_keep_both_phases(offset):
    from gorvane.post import pulse_figures

    time = np.linspace(0, 130e-6, 13001)
    figures = pulse_figures(time, _biphasic(time, 1), *_controls(time, offset))
    assert figures["cathodic_charge_nc"] == pytest.approx([-252e-6 * 45e-6 * 1e9], rel=1e-3)
    assert figures["anodic_charge_nc"] == pytest.approx([250e-6 * (108e-6 - 58e-6) * 1e9], rel=1e-3)
    assert figures["residual_signed_pct"][0] == pytest.approx(100 * (12.5 - 11.34) / 12.6, rel=2e-3)


def test_coinciding_edges_with_reversed_polarity_flip_the_charges():
    from gorvane.post import pulse_figures

    time = np.linspace(0, 130e-6, 13001)
    forward = pulse_figures(time, _biphasic(time, 1), *_controls(time, 0.0))
    reverse = pulse_figures(time, _biphasic(time, -1), *_controls(time, 0.0))
    assert reverse["cathodic_charge_nc"][0] == pytest.approx(-forward["cathodic_charge_nc"][0], rel=1e-9)
    assert reverse["residual_signed_pct"][0] == pytest.approx(-forward["residual_signed_pct"][0], rel=1e-9)


def test_separate_edges_of_a_longer_gap():
    from gorvane.post import phase_edges

    time = np.linspace(0, 130e-6, 13001)
    found = phase_edges(time, *_controls(time, 0.0, gap=5e-6))
    assert found == pytest.approx([5e-6, 55e-6, 57e-6, 108e-6, 109e-6], abs=1e-8)


def test_anodic_wake_before_the_cathodic_end_fails():
    from gorvane.post import pulse_figures

    time = np.linspace(0, 130e-6, 13001)
    with pytest.raises(MeasureError):
        pulse_figures(time, _biphasic(time, 1), *_controls(time, -1e-6))


# RECORDED RUNS
def _logic_loss(time, fall):
    return np.interp(time, [0, fall, fall + 1e-6, 1], [1.08, 1.08, 0, 0])


def test_load_charge_after_the_logic_supply_falls():
    from benches.runs.variants import vddl_loss

    time = np.linspace(0, 130e-6, 13001)
    current = np.where((time >= 40.5e-6) & (time < 65.805e-6), -252e-6, 0.0)
    figures = vddl_loss({"axis": time, "i(vload)": current, "v(vddl)": _logic_loss(time, 65.5e-6)})
    # the fall is taken from 1% below vddl, 10 ns into the ramp
    assert figures["after_loss_pc"] == pytest.approx([-252e-6 * 0.295e-6 * 1e12], rel=2e-3)
    assert figures["after_loss_pct"] == pytest.approx([100 * 252e-6 * 0.295e-6 / 12.6e-9], rel=2e-3)
    assert figures["stop_after_fall_us"] == pytest.approx([0.29], abs=0.011)


def test_logic_supply_that_never_falls_fails():
    from benches.runs.variants import vddl_loss

    time = np.linspace(0, 130e-6, 13001)
    with pytest.raises(MeasureError):
        vddl_loss({"axis": time, "i(vload)": np.zeros_like(time), "v(vddl)": np.full_like(time, 1.08)})


def test_residual_as_a_share_of_a_longer_phase():
    from benches.runs.variants import pulse_run

    time = np.linspace(0, 130e-6, 13001)
    bot_w, bot_r, short_w = _controls(time, 0.0)
    electrode = np.where(time < 60e-6, 1.4, 3.45)
    traces = {"axis": time, "i(vload)": _biphasic(time, 1), "v(bot_w)": bot_w, "v(bot_r)": bot_r,
              "v(short_w)": short_w, "v(elec_w)": electrode, "v(elec_r)": np.zeros_like(time),
              "v(vdda)": np.full_like(time, 3.3)}
    figures = pulse_run(traces)
    assert figures["residual_of_phase_pct"] == pytest.approx([100 * (12.5 - 11.34) / 11.34], rel=2e-3)
    assert figures["electrode_over_vdda_v"] == pytest.approx([0.15], abs=1e-9)


# TRANSFER STAIRCASE
def test_gray_count_visits_every_code_once_one_bit_at_a_time():
    codes = [measure.gray(index) for index in range(64)]
    assert sorted(codes) == list(range(64))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(codes, codes[1:]))


def _staircase(stuck=None, slots=None):
    """A Gray-order staircase with 1 us slots, or the given slot lengths, as the transfer bench runs it."""
    from gorvane.post import code_currents

    slots = np.full(64, 1e-6) if slots is None else np.asarray(slots)
    bounds = np.concatenate(([0.0], np.cumsum(slots)))
    time = np.arange(0, bounds[-1] + 1e-9, 2e-9)
    index = np.minimum(np.searchsorted(bounds, time, side="right") - 1, 63)
    code = np.array([measure.gray(i) for i in range(64)])[index]
    target = 4e-6 * code + 1e-6 + 0.3e-6 * np.sin(np.pi * code / 63)
    # each step settles with a 20 ns time constant from the previous slot's value
    since = time - bounds[index]
    start = np.where(index > 0, np.interp(bounds[index] - 1e-9, time, target), target)
    current = target + (start - target) * np.exp(-since / 20e-9)
    shifters = [3.3 * ((code >> bit) & 1) for bit in range(6)]
    if stuck is not None:
        shifters[stuck] = np.zeros_like(time)
    return code_currents, time, current, shifters


def _expected():
    codes = np.arange(64)
    return 4e-6 * codes + 1e-6 + 0.3e-6 * np.sin(np.pi * codes / 63)


def test_staircase_gives_each_code_its_current():
    code_currents, time, current, shifters = _staircase()
    assert code_currents(time, current, shifters) == pytest.approx(_expected(), rel=1e-6)


def test_slots_follow_the_edges_of_the_run():
    """Slots of 2 and 3 us after the larger steps; a fixed 1 us grid would read the wrong codes."""
    from gorvane.post import code_slots

    steps = np.array([(index & -index).bit_length() - 1 for index in range(1, 64)])
    slots = np.concatenate(([1e-6], np.where(steps >= 4, 3e-6, np.where(steps == 3, 2e-6, 1e-6))))
    code_currents, time, current, shifters = _staircase(slots=slots)
    assert code_currents(time, current, shifters) == pytest.approx(_expected(), rel=1e-6)
    bounds, codes = code_slots(time, shifters)
    assert np.diff(bounds) == pytest.approx(slots, abs=4e-9)
    assert list(codes[:4]) == [0, 1, 3, 2]


def test_overshoot_on_the_edges_is_not_the_rail():
    """Shifters that ring 12% above their rail for 30 ns after each edge, as the extracted channel does at slow_cold."""
    code_currents, time, current, shifters = _staircase()
    ringing = []
    for level in shifters:
        rising = np.flatnonzero(np.diff(level) > 0) + 1
        spikes = np.zeros_like(time, dtype=bool)
        for start in rising:
            spikes[start:start + 15] = True
        ringing.append(np.where(spikes, 1.12 * 3.3, level))
    assert code_currents(time, current, ringing) == pytest.approx(_expected(), rel=1e-6)


def test_stuck_bit_shifter_fails():
    code_currents, time, current, shifters = _staircase(stuck=3)
    with pytest.raises(MeasureError, match="bit edges"):
        code_currents(time, current, shifters)


def test_glitch_on_a_bit_shifter_fails():
    code_currents, time, current, shifters = _staircase()
    glitch = (time > 10.5e-6) & (time < 10.52e-6)
    shifters[5] = np.where(glitch, 3.3, shifters[5])
    with pytest.raises(MeasureError):
        code_currents(time, current, shifters)


def test_staircase_cut_short_fails():
    code_currents, time, current, shifters = _staircase()
    keep = time < 0.9 * time[-1]
    with pytest.raises(MeasureError):
        code_currents(time[keep], current[keep], [level[keep] for level in shifters])


def test_dead_sink_gives_its_phase_charges_and_no_residual():
    from gorvane.post import pulse_figures

    time = np.linspace(0, 130e-6, 13001)
    leak = np.where((time >= 10e-6) & (time < 108e-6), 1e-9, 0.0)
    figures = pulse_figures(time, leak, *_controls(time, 0.0))
    assert figures["phase_charge_nc"] == pytest.approx([1e-9 * 45e-6 * 1e9, 1e-9 * 53e-6 * 1e9], rel=1e-2)
    assert "residual_charge_pct" not in figures


# TRACE NAMES OF AN EXTRACTED CELL
def test_trace_found_under_its_flat_name():
    available = {name: name.upper() for name in ["time", "i(vload)", "v(xchannel.xdac_on0)", "v(xdac.gate)"]}
    assert raw.resolve("v(xchannel.xdac.on0)", available) == "V(XCHANNEL.XDAC_ON0)"
    assert raw.resolve("v(xdac.gate)", available) == "V(XDAC.GATE)"
    assert raw.resolve("I(vload)", available) == "I(VLOAD)"


def test_trace_of_another_net_is_not_taken():
    available = {name: name for name in ["v(xchannel.xdac_on1)", "v(xchannel_xdac_on0x)"]}
    assert raw.resolve("v(xchannel.xdac.on0)", available) is None
    assert raw.resolve("v(xchannel.xdac.gate)", {}) is None


def test_stretches_find_runs_at_both_ends_and_inside():
    starts, stops = measure.stretches(np.array([True, True, False, False, True, False, True, True, True]))
    assert list(starts) == [0, 4, 6] and list(stops) == [1, 4, 8]
    starts, stops = measure.stretches(np.zeros(4, dtype=bool))
    assert len(starts) == 0 and len(stops) == 0
