import json
import math

import numpy as np
import pytest

from gorvane import model, model_bench
from gorvane.model import ParameterError

UNIT = 0.5e-6
R = model.LOAD_RESISTANCE
C = model.DOUBLE_LAYER


def parameters(**changes):
    """Ideal channel: binary groups of 0.5 uA, gain 8 and no offset, so code 63 sinks 252 uA."""
    values = dict(
        corner="test", vdda=3.3, dac_groups=tuple(UNIT * 2**bit for bit in range(6)), dac_zero=0.0,
        mirror_gain=8.0, mirror_offset=0.0, headroom=np.array([0.0, 3.6]), shape=np.array([1.0, 1.0]),
        shorting_resistance=200.0, noise_frequency=np.array([1.0, 1e6]), noise_density=np.array([1e-12, 1e-12]))
    values.update(changes)
    return model.Parameters(**values)


# RC LOAD
def test_phase_into_the_load_has_its_closed_form():
    channel = model.Channel(parameters())
    phase = channel.phase(63, 50e-6, model.CATHODIC, 0.0)
    assert phase.charge == pytest.approx(-252e-6 * 50e-6, rel=1e-12)
    assert phase.voltage == pytest.approx(-252e-6 * 50e-6 / C, rel=1e-12)
    assert phase.excess == pytest.approx(-252e-6 * R, rel=1e-12)
    assert not phase.compliance_limited and not phase.beyond_long_phase_limit

    anodic = channel.phase(63, 50e-6, model.ANODIC, phase.voltage)
    assert anodic.charge == pytest.approx(252e-6 * 50e-6, rel=1e-12)
    assert anodic.voltage == pytest.approx(0.0, abs=1e-15)


def test_shorting_decays_through_both_resistances():
    channel = model.Channel(parameters())
    assert channel.shorted(0.1, 500e-6) == pytest.approx(0.1 * math.exp(-500e-6 / ((R + 200.0) * C)), rel=1e-12)


def test_unbalanced_train_drifts_to_its_steady_state():
    """50 us cathodic and 40 us anodic leave 2.52 nC a pulse, which the shorting only partly clears."""
    channel = model.Channel(parameters())
    pulse = model.Pulse(63, cathodic=50, gap=10, anodic=40, period=1000)
    train = model.run_train(channel, pulse, 200, noise_seed=None)

    net = 252e-6 * (40e-6 - 50e-6)
    shorting = (1000 - (32 + 5 + 50 + 5 + 5 + 40 + 1)) * 1e-6
    decay = math.exp(-shorting / ((R + 200.0) * C))
    expected = [0.0]
    for _ in range(199):
        expected.append(decay * (expected[-1] + net / C))
    assert train.start_voltage == pytest.approx(np.array(expected), rel=1e-9, abs=1e-15)
    assert train.start_voltage[-1] == pytest.approx(decay * net / (C * (1 - decay)), rel=1e-9)
    assert train.residual_voltage[-1] == pytest.approx(train.start_voltage[-1] + net / C, rel=1e-9)
    assert np.all(train.cathodic == pytest.approx(-252e-6 * 50e-6, rel=1e-12))
    assert np.all(train.anodic == pytest.approx(252e-6 * 40e-6, rel=1e-12))


def test_sequencer_states_fill_the_period():
    states = model.Pulse(63, 50, 10, 50, 1000).states()
    names = [name for name, _, _ in states]
    assert names == ["BIAS", "WAKE_C", "CATHODIC", "GAP", "WAKE_A", "ANODIC", "DEAD", "SHORT"]
    assert dict((name, cycles) for name, cycles, _ in states)["GAP"] == 5
    assert sum(cycles for _, cycles, _ in states) == 1000

    short_gap = dict((name, cycles) for name, cycles, _ in model.Pulse(63, 50, 3, 50, 1000).states())
    assert "GAP" not in short_gap and short_gap["WAKE_A"] == 3

    with pytest.raises(ValueError):
        model.Pulse(63, 500, 10, 500, 1000).states()


# MIRROR GAIN
def test_gain_one_percent_high_moves_the_charge_one_percent():
    base = model.Channel(parameters()).phase(63, 50e-6, model.CATHODIC, 0.0).charge
    high = model.Channel(parameters(mirror_gain=8.08)).phase(63, 50e-6, model.CATHODIC, 0.0).charge
    assert high / base == pytest.approx(1.01, rel=1e-9)


def test_set_current_follows_the_bits_gain_and_offset():
    groups = (0.51e-6, 0.99e-6, 2.02e-6, 3.98e-6, 8.03e-6, 15.97e-6)
    channel_parameters = parameters(dac_groups=groups, dac_zero=1e-9, mirror_gain=8.02, mirror_offset=0.9e-6)
    assert channel_parameters.set_current(0) == pytest.approx(8.02 * 1e-9 + 0.9e-6)
    assert channel_parameters.set_current(37) == pytest.approx(8.02 * (1e-9 + 0.51e-6 + 2.02e-6 + 15.97e-6) + 0.9e-6)
    assert channel_parameters.gain_error == pytest.approx(0.0025)


def test_output_slope_scales_with_headroom():
    """A 1 MOhm slope at full scale: the current follows the headroom that it sets itself."""
    slope = 1 / (1e6 * 252e-6)
    headroom = np.array([0.0, 3.6])
    shape = 1 + slope * (headroom - 1.0)
    channel = model.Channel(parameters(headroom=headroom, shape=shape))
    current = channel.current(252e-6, model.CATHODIC, 0.0)
    # I = I0 (1 + (3.3 - I R - 1) / (I0 x 1 MOhm)), solved for I
    expected = 252e-6 * (1 + (3.3 - 1.0) * slope) / (1 + R * 252e-6 * slope)
    assert current == pytest.approx(expected, rel=1e-9)


# COMPLIANCE
KNEE = dict(vdda=3.0, headroom=np.array([0.0, 0.3, 0.5, 3.6]), shape=np.array([0.0, 0.0, 1.0, 1.0]))


def _knee_charge(width):
    """Closed form: full current until the headroom reaches 0.5 V, then a linear fall to zero at 0.3 V."""
    current = 252e-6
    knee = 3.0 - current * R - 0.5
    knee_time = knee * C / current
    if width <= knee_time:
        return current * width
    rate = current / (0.2 + current * R) / C
    final = 2.7 - (2.7 - knee) * math.exp(-rate * (width - knee_time))
    return final * C


@pytest.mark.parametrize("width", [400e-6, 1000e-6, 2000e-6])
def test_knee_limits_a_long_phase_where_it_should(width):
    phase = model.Channel(parameters(**KNEE)).phase(63, width, model.CATHODIC, 0.0)
    assert -phase.charge == pytest.approx(_knee_charge(width), rel=2e-5)


def test_compliance_flag_starts_at_the_knee():
    channel = model.Channel(parameters(**KNEE))
    # the knee is reached 492 us into a full-scale phase
    assert not channel.phase(63, 480e-6, model.CATHODIC, 0.0).compliance_limited
    assert channel.phase(63, 520e-6, model.CATHODIC, 0.0).compliance_limited
    assert -channel.phase(63, 1000e-6, model.CATHODIC, 0.0).charge < 0.9 * 252e-6 * 1000e-6


def test_long_phase_limit_flags_the_anodic_start():
    """After a cathodic phase of width t, elec_r starts the anodic phase at I (t/C - R) above vdda."""
    channel = model.Channel(parameters())
    for width, flagged in ((685, True), (600, False)):
        train = model.run_train(channel, model.Pulse(32, width, 10, width, 3000), 1, noise_seed=None)
        assert train.excess[0] == pytest.approx(128e-6 * (width * 1e-6 / C - R), rel=1e-9)
        assert train.beyond_long_phase_limit == int(flagged)


# NOISE
def test_white_noise_charge_over_one_phase():
    """For white noise of density d the window integral gives d^2 T / 2."""
    white = parameters(noise_frequency=np.array([0.1, 1e8]), noise_density=np.array([1e-9, 1e-9]))
    assert model.charge_noise(white, 50e-6, points=200000) == pytest.approx(1e-9 * math.sqrt(50e-6 / 2), rel=0.01)


def test_seeded_noise_repeats():
    channel = model.Channel(parameters(noise_density=np.array([1e-9, 1e-9])))
    pulse = model.Pulse(63, 50, 10, 50, 1000)
    first = model.run_train(channel, pulse, 20, noise_seed=7)
    second = model.run_train(channel, pulse, 20, noise_seed=7)
    assert np.array_equal(first.start_voltage, second.start_voltage)
    assert np.std(first.cathodic + first.anodic) > 0


# PARAMETER FILES
def _saved(tmp_path, **changes):
    data = parameters().to_dict()
    data.update(changes)
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    return path


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    model.save_parameters(parameters(mirror_gain=8.01), path, {"note": 1})
    loaded = model.load_parameters(path)
    assert loaded.mirror_gain == 8.01
    assert loaded.dac_groups == parameters().dac_groups


@pytest.mark.parametrize("change", [
    {"mirror_gain": None},
    {"mirror_gain": "8"},
    {"dac_groups_a": [0.5e-6] * 5},
    {"dac_groups_a": [0.5e-6] * 5 + [-1e-6]},
    {"shorting_ohm": 0},
    {"shape": [1.0, 1.1]},
    {"headroom_v": [3.6, 0.0]},
    {"noise_density_a_rthz": [1e-12]},
    {"noise_is_estimate": False},
])
def test_garbled_parameters_fail(tmp_path, change):
    with pytest.raises(ParameterError):
        model.load_parameters(_saved(tmp_path, **change))


def test_missing_parameter_fails(tmp_path):
    path = _saved(tmp_path)
    data = json.loads(path.read_text())
    del data["mirror_offset_a"]
    path.write_text(json.dumps(data))
    with pytest.raises(ParameterError, match="mirror_offset_a"):
        model.load_parameters(path)


def test_non_finite_and_truncated_files_fail(tmp_path):
    path = _saved(tmp_path)
    path.write_text(path.read_text().replace('"vdda_v": 3.3', '"vdda_v": NaN'))
    with pytest.raises(ParameterError, match="vdda_v"):
        model.load_parameters(path)
    path.write_text(json.dumps(parameters().to_dict())[:200])
    with pytest.raises(ParameterError):
        model.load_parameters(path)
    with pytest.raises(ParameterError):
        model.load_parameters(tmp_path / "absent.json")


# COMMAND BENCH
def test_bench_reads_only_what_ngspice_printed():
    text = "dac_zero = 1.0e-13\ndac_bit0 = 5.003e-07\nNote: op done\n"
    assert model_bench.printed(text, ["dac_zero", "dac_bit0"], "dac.sp") == {"dac_zero": 1e-13, "dac_bit0": 5.003e-7}
    with pytest.raises(model_bench.BenchError, match="dac_bit1"):
        model_bench.printed(text, ["dac_bit1"], "dac.sp")


@pytest.mark.parametrize("line", [
    'doAnalyses: TRAN:  Timestep too small; time = 1.2e-06, timestep = 6.25e-20: trouble with node "x"',
    "op simulation(s) aborted",
    "Error: no such vector onoise_spectrum",
    "Unknown model type psp103va - ignored",
])
def test_bench_sees_a_failed_run(line):
    assert model_bench.FAILURE.search(line)


def test_bench_passes_a_redefined_subcircuit():
    assert not model_bench.FAILURE.search("Warning: redefinition of .subckt level_shifter, ignored")


def test_bench_rejects_a_truncated_table(tmp_path):
    path = tmp_path / "output.txt"
    path.write_text(" 0.0 3.3 0.0 2.5e-4\n 0.02 3.28 0.02\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.table(path, 4)
    with pytest.raises(model_bench.BenchError):
        model_bench.table(tmp_path / "absent.txt", 4)


def test_level_resistor_found_in_schematic_and_extraction():
    schematic = ".subckt current_dac out ib vss\nxlevel gate ib vss rhigh w=0.5u l=135u b=0\n.ends current_dac\n"
    extracted = (".subckt other a b\nX1 a b 0 rhigh l=1u w=0.5u\n.ends\n"
                 ".subckt current_dac out ib vss\nX23 gate ib vss rhigh l=0.135m w=0.5u\nX24 dump vss vss rppd\n.ends\n")
    assert model_bench.level_resistor(schematic) == "xlevel"
    assert model_bench.level_resistor(extracted) == "x23"


def test_level_resistor_missing_or_doubled_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.level_resistor(".subckt current_dac out\nX1 a b rppd\n.ends\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.level_resistor(".subckt current_dac out\nX1 a b 0 rhigh\nX2 c d 0 rhigh\n.ends\n")


# TRANSFER OVER MISMATCH
GROUPS = tuple(UNIT * 2**bit for bit in range(6))
SWEEP = np.linspace(0.0, 33e-6, 133)


def straight_sink(ratio=8.0, offset=0.94e-6, inputs=SWEEP):
    return inputs, offset + ratio * inputs


def test_ideal_sample_gives_full_scale_and_offset():
    figures = model.Transfer.from_runs(0.0, GROUPS, *straight_sink()).figures()
    assert figures["full_scale_ua"] == pytest.approx(252.94, rel=1e-12)
    assert figures["zero_code_ua"] == pytest.approx(0.94, rel=1e-12)
    assert figures["inl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_top_group_one_percent_high_gives_its_inl():
    """Bit 5 at 16.16 uA: codes 31 and 32 sit 0.0787 uA of DAC current off the endpoint line."""
    groups = GROUPS[:5] + (1.01 * GROUPS[5],)
    transfer = model.Transfer.from_runs(0.0, groups, *straight_sink(offset=0.0))
    assert transfer.output(32) == pytest.approx(8 * 16.16e-6, rel=1e-12)
    assert transfer.figures()["inl_lsb"] == pytest.approx(0.15666, rel=1e-3)


def test_ratio_follows_the_input_current():
    """A sink 1% short at 4 uA and exact at 31.5 uA: the ratio is held below and blended between."""
    inputs = np.array([0.0, 4e-6, 31.5e-6, 33e-6])
    outputs = 1e-6 + np.array([0.0, 7.92, 8.0, 8.0]) * inputs
    transfer = model.Transfer.from_runs(0.0, GROUPS, inputs, outputs)
    assert transfer.ratios == pytest.approx([7.92, 8.0, 8.0], rel=1e-12)
    assert transfer.output(4) == pytest.approx(1e-6 + 7.92 * 2e-6, rel=1e-12)
    middle = 7.92 + 0.08 * (16e-6 - 4e-6) / (31.5e-6 - 4e-6)
    assert transfer.output(32) == pytest.approx(1e-6 + middle * 16e-6, rel=1e-12)

    # one ratio for all codes would leave a straight line, and no INL
    curve = transfer.curve()
    line = curve[0] + np.arange(64) * (curve[63] - curve[0]) / 63
    assert transfer.figures()["inl_lsb"] == pytest.approx(np.max(np.abs(curve - line)) / ((curve[63] - curve[0]) / 63))
    assert transfer.figures()["inl_lsb"] > 0.05


def test_dac_zero_shifts_every_code_but_not_code_0():
    base = model.Transfer.from_runs(0.0, GROUPS, *straight_sink()).curve()
    leaky = model.Transfer.from_runs(1e-9, GROUPS, *straight_sink()).curve()
    assert leaky[0] == pytest.approx(base[0], rel=1e-12)
    assert leaky[1:] - base[1:] == pytest.approx(np.zeros(63), abs=1e-15)


@pytest.mark.parametrize("groups, sink", [
    (GROUPS[:5], straight_sink()),
    (GROUPS[:5] + (-GROUPS[5],), straight_sink()),
    (GROUPS[:5] + (float("nan"),), straight_sink()),
    (GROUPS, straight_sink(inputs=np.array([0.0]))),
    (GROUPS, straight_sink(inputs=np.linspace(0, 20e-6, 81))),
    (GROUPS, straight_sink(ratio=-8.0)),
    (GROUPS, straight_sink(inputs=SWEEP[::-1])),
    (GROUPS, (SWEEP, np.where(SWEEP > 8e-6, np.inf, 8 * SWEEP))),
    (GROUPS, (SWEEP, 8 * SWEEP[:-1])),
])
def test_garbled_sample_fails(groups, sink):
    with pytest.raises(ParameterError):
        model.Transfer.from_runs(0.0, groups, *sink)


def test_code_outside_the_dac_fails():
    with pytest.raises(ValueError):
        model.Transfer.from_runs(0.0, GROUPS, *straight_sink()).output(64)


def test_sweep_adds_the_source_and_the_dac(tmp_path, monkeypatch):
    from gorvane import model_mismatch

    deck = tmp_path / "ratio" / "ratio.sp"
    deck.parent.mkdir()
    source = np.array([0.0, 1e-6, 2e-6])
    node_a, node_b = np.array([0.15, 0.15, 0.15]), np.array([0.1500, 0.1502, 0.1507])
    np.savetxt(deck.parent / "ratio.txt", np.column_stack([source, np.full(3, -1e-13), source, 8 * source + 1e-6,
                                                           source, node_a, source, node_b]))
    monkeypatch.setattr(model_mismatch, "write_deck", lambda *arguments: deck)
    monkeypatch.setattr(model_mismatch, "run_deck", lambda path: "")
    inputs, outputs, offsets = model_mismatch.sink_sweep(tmp_path, {})
    assert inputs == pytest.approx(source - 1e-13, abs=1e-20)
    assert outputs == pytest.approx(8 * source + 1e-6, rel=1e-12)
    assert offsets == pytest.approx([0.0, 0.2e-3, 0.7e-3], abs=1e-9)

    # the four columns of the earlier sweep are refused
    np.savetxt(deck.parent / "ratio.txt", np.column_stack([source, np.full(3, -1e-13), source, 8 * source + 1e-6]))
    with pytest.raises(model_bench.BenchError):
        model_mismatch.sink_sweep(tmp_path, {})

    (deck.parent / "ratio.txt").write_text("0 0 0\n1e-6 0 1e-6\n")
    with pytest.raises(model_bench.BenchError):
        model_mismatch.sink_sweep(tmp_path, {})


# ASYMMETRIC PULSE
def test_ideal_channel_leaves_no_residual_from_a_balanced_asymmetric_pulse():
    channel = model.Channel(parameters())
    first, second, residual = model.asymmetric_pulse(channel, 63, 50e-6, 25, 126e-6)
    assert first.charge == pytest.approx(252e-6 * 50e-6, rel=1e-12)
    assert second.charge == pytest.approx(-100e-6 * 126e-6, rel=1e-12)
    for part in (residual.total, residual.keep_alive, residual.dac, residual.load):
        assert part == pytest.approx(0.0, abs=1e-20)


def test_keep_alive_flows_over_the_width_difference():
    """1 uA at code 0: the longer, cathodic second phase carries 76 pC more."""
    channel = model.Channel(parameters(mirror_offset=1e-6))
    _, _, residual = model.asymmetric_pulse(channel, 63, 50e-6, 25, 126e-6)
    assert residual.keep_alive == pytest.approx(-1e-6 * 76e-6, rel=1e-12)
    assert residual.total == pytest.approx(-1e-6 * 76e-6, rel=1e-9)
    assert residual.dac == pytest.approx(0.0, abs=1e-20)


def test_doubled_width_difference_doubles_the_keep_alive_part():
    channel = model.Channel(parameters(mirror_offset=1e-6, dac_zero=0.02e-6))
    _, _, single = model.asymmetric_pulse(channel, 32, 50e-6, 16, 100e-6)
    _, _, double = model.asymmetric_pulse(channel, 32, 100e-6, 16, 200e-6)
    assert single.keep_alive == pytest.approx(-(1e-6 + 8 * 0.02e-6) * 50e-6, rel=1e-12)
    assert double.keep_alive == pytest.approx(2 * single.keep_alive, rel=1e-12)


def test_top_group_high_is_the_dac_part():
    """Bit 5 at 16.16 uA is in code 63 and not in code 25, so the first phase carries 8 x 0.16 uA x 50 us more."""
    groups = tuple(UNIT * 2**bit for bit in range(5)) + (1.01 * UNIT * 32,)
    channel = model.Channel(parameters(dac_groups=groups))
    _, _, residual = model.asymmetric_pulse(channel, 63, 50e-6, 25, 126e-6)
    assert residual.dac == pytest.approx(8 * 0.16e-6 * 50e-6, rel=1e-9)
    assert residual.total == pytest.approx(residual.dac, rel=1e-9)


def test_reversed_order_flips_the_residual():
    channel = model.Channel(parameters(mirror_offset=1e-6))
    _, _, anodic_first = model.asymmetric_pulse(channel, 63, 50e-6, 25, 126e-6, model.ANODIC)
    _, _, cathodic_first = model.asymmetric_pulse(channel, 63, 50e-6, 25, 126e-6, model.CATHODIC)
    assert cathodic_first.total == pytest.approx(-anodic_first.total, rel=1e-9)


def test_output_slope_shows_as_the_load_part():
    """A 1 MOhm slope: each phase's current follows its own headroom, and the parts still add up."""
    slope = 1 / (1e6 * 252e-6)
    headroom = np.array([0.0, 3.6])
    channel = model.Channel(parameters(headroom=headroom, shape=1 + slope * (headroom - 1.0)))
    first, second, residual = model.asymmetric_pulse(channel, 63, 50e-6, 25, 126e-6)
    assert residual.load != pytest.approx(0.0, abs=1e-15)
    assert residual.total == pytest.approx(first.charge + second.charge, rel=1e-12)
    assert residual.keep_alive + residual.dac + residual.load == pytest.approx(residual.total, rel=1e-12)


def test_long_phase_limit_follows_the_second_phase_current():
    """63 x 544 us then 56 x 612 us starts the second phase 0.251 V over vdda, past the 224 uA limit of 0.25 V."""
    channel = model.Channel(parameters())
    _, beyond, _ = model.asymmetric_pulse(channel, 63, 544e-6, 56, 612e-6)
    _, within, _ = model.asymmetric_pulse(channel, 63, 536e-6, 56, 603e-6)
    assert beyond.excess == pytest.approx(252e-6 * 544e-6 / C - 224e-6 * R, rel=1e-9)
    assert beyond.beyond_long_phase_limit and not within.beyond_long_phase_limit
    assert model.long_phase_limit(32e-6) == pytest.approx(0.19)
    assert model.long_phase_limit(176e-6) == pytest.approx(0.24)
    assert model.long_phase_limit(300e-6) == pytest.approx(0.25)


# DAC RUNS AND THE SHARES OF FULL SCALE
def dac_log(feed_name="splitter_copy", feed=1.0e-6):
    lines = ["dac_zero = 2.0e-10", f"{feed_name} = {feed}"]
    lines += [f"dac_bit{bit} = {2.0e-10 + 0.5e-6 * 2 ** bit}" for bit in range(6)]
    return "\n".join(lines) + "\n"


def test_dac_run_returns_groups_and_feed(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "write_deck", lambda template, folder, environment: folder / template)
    monkeypatch.setattr(model_bench, "run_deck", lambda path: dac_log("reference", 0.98e-6))
    zero, groups, feed = model_bench.dac_run(tmp_path, {}, "dac_reference.sp", "reference")
    assert zero == pytest.approx(2.0e-10)
    assert groups == pytest.approx([0.5e-6 * 2 ** bit for bit in range(6)], rel=1e-9)
    assert feed == pytest.approx(0.98e-6)


@pytest.mark.parametrize("log", [dac_log("reference"), dac_log(feed=-1e-6), dac_log().replace("dac_bit5", "dac_bitx")])
def test_dac_run_without_its_feed_fails(tmp_path, monkeypatch, log):
    monkeypatch.setattr(model_bench, "write_deck", lambda template, folder, environment: folder / template)
    monkeypatch.setattr(model_bench, "run_deck", lambda path: log)
    with pytest.raises(model_bench.BenchError):
        model_bench.dac_run(tmp_path, {})


def test_full_scale_gain_divides_by_the_feed():
    from gorvane import model_mismatch

    groups = [0.5e-6 * 2 ** bit for bit in range(6)]
    assert model_mismatch.full_scale_gain(0.0, groups, 1e-6) == pytest.approx(31.5)
    assert model_mismatch.full_scale_gain(0.0, groups, 0.5e-6) == pytest.approx(63.0)
