import numpy as np
import pytest

from benches.runs import stress
from benches.runs.stress import StressError

LISTING = """\
     1 : gorvane stress run
   215 : n.xchannel.xbias.xinput.nsg13_hv_nmos iref xchannel.enable xchannel.xbias.gate 0 xchannel.xbias.xinput:sg13g2_hv_nmos_psp w=    1.000000000000000e-06     l=    5.000000000000000e-07     nf=1
   216 : n.xchannel.xdac.xunit12.xunit.nsg13_hv_pmos xchannel.xdac.group3 xchannel.xdac.gate vdda vdda xchannel.xdac.xunit12.xunit:sg13g2_hv_pmos_psp w=    2.000000000000000e-06     l=    4.000000000000000e-06
   217 : n.xchannel.xcore.x3.nsg13_hv_pmos elec_r xchannel.xcore.xbridge_gate_top_r vdda vdda xchannel.xcore.x3:sg13g2_hv_pmos_psp w=    1.000000000000000e-05     l=    4.000000000000000e-07
   218 : n.xbuf_bias.x1.nsg13_lv_nmos bias_en net1 0 0 xbuf_bias.x1:sg13g2_lv_nmos_psp w=1e-06 l=1.3e-07
   219 : r.xchannel.xdac.xlevel.rrhigh gate ib 1000
"""


def test_listing_gives_the_channel_devices_with_their_sizes():
    found = stress.devices(LISTING)
    assert [device.kind for device in found] == ["hv_nmos", "hv_pmos", "hv_pmos"]
    first = found[0]
    assert (first.drain, first.gate, first.source, first.bulk) == ("iref", "xchannel.enable", "xchannel.xbias.gate", "0")
    assert (first.width, first.length) == (1e-6, 5e-7)
    assert (first.cell, first.group) == ("bias_splitter", "xinput")
    assert (found[1].cell, found[1].group) == ("current_dac", "xunit.xunit")
    assert stress.short(first) and not stress.short(found[1]) and stress.short(found[2])
    drawn_later = stress.Device("n.xchannel.xdac.xshift3.xoutn.nsg13_hv_nmos", "hv_nmos", "a", "b", "0", "0", 1e-6, 4.5e-7)
    assert (drawn_later.cell, drawn_later.group) == ("level_shifter", "xoutn")


# Lines of a flat extraction of stim_channel: a bridge switch, a shifter device whose output net
# takes its parent's name, a DAC dummy pair on an unnamed net, a monitor inverter on ok and okb
# alone, a device tied off, and a resistor and capacitors with their own nodes.
FLAT = """\
  1050 : n.xchannel.x3.nsg13_hv_pmos elec_r xchannel.xcore_xbridge_gate_top_r vdda vdda xchannel.x3:sg13g2_hv_pmos_psp w=    1.000000000000000e-05     l=    4.000000000000000e-07
   925 : n.xchannel.x8.nsg13_hv_nmos xchannel.xcore_xbridge_gate_top_r xchannel.xcore_xbridge_xshift2_outb 0 0 xchannel.x8:sg13g2_hv_nmos_psp w=1e-06 l=4.5e-07
  1050 : n.xchannel.x0.nsg13_hv_pmos xchannel.net_140_234_9 vdda vdda vdda xchannel.x0:sg13g2_hv_pmos_psp w=1e-06 l=1e-05
  1050 : n.xchannel.x326.nsg13_hv_pmos vdda xchannel.ib_dac xchannel.net_140_234_9 vdda xchannel.x326:sg13g2_hv_pmos_psp w=1e-06 l=1e-06
  1050 : n.xchannel.x527.nsg13_hv_pmos xchannel.ok xchannel.okb vdda vdda xchannel.x527:sg13g2_hv_pmos_psp w=6e-06 l=6e-07
   925 : n.xchannel.x46.nsg13_hv_nmos 0 0 0 0 xchannel.x46:sg13g2_hv_nmos_psp w=1e-05 l=3e-06
  1355 : r.xchannel.x317.r1 xchannel.xcore_m4g xchannel.x317.1 r=55m
  4167 : c.xchannel.cw0 xchannel.a bias_en 3.568e-17
  6841 : r.xchannel.rfloat0 xchannel.net_112_67_172_84_m3 0 1e15
   218 : n.xbuf_bias.x1.nsg13_lv_nmos bias_en net1 0 0 xbuf_bias.x1:sg13g2_lv_nmos_psp w=1e-06 l=1.3e-07
"""


def test_flat_extraction_places_each_device_by_its_nets():
    found = {device.name.split(".")[2]: device for device in stress.devices(FLAT)}
    assert set(found) == {"x3", "x8", "x0", "x326", "x527", "x46"}
    places = {name: (device.cell, device.group) for name, device in found.items()}
    assert places == {"x3": ("stim_core", "xbridge"), "x8": ("stim_core", "xbridge.xshift"),
                      "x0": ("current_dac", "dummies"), "x326": ("current_dac", "dummies"),
                      "x527": ("vddl_monitor", "own"), "x46": ("stim_channel", "tied off")}


def test_flat_device_with_no_place_fails():
    lonely = "  1050 : n.xchannel.x9.nsg13_hv_pmos xchannel.net_1_2_9 vdda vdda vdda x:sg13g2_hv_pmos_psp w=1e-06 l=1e-05\n"
    with pytest.raises(StressError):
        stress.devices(lonely)


def test_nodes_of_every_element_but_kit_inner_nodes():
    found = stress.nodes(FLAT, stress.devices(FLAT))
    assert "xchannel.net_112_67_172_84_m3" in found and "xchannel.a" in found and "bias_en" in found
    assert "xchannel.xcore_m4g" in found and "xchannel.x317.1" not in found
    assert "0" not in found and "net1" not in found


def test_net_place_reads_the_flattened_path():
    assert stress.net_place("xchannel.xdac_xshift5_drain_in") == ("current_dac", "xshift")
    assert stress.net_place("xchannel.xcore_b") == ("stim_core", "own")
    assert stress.net_place("xchannel.ib_dac") is None
    assert stress.net_place("xchannel.xnothing_out") is None


def _excursion_traces():
    """vdda at 3.6 V; node a 1.0 V above it for 2 us, node b -1.2 V for 40 ns then -0.9 V for 1 us,
    node c at -0.6 V throughout."""
    time = np.arange(0, 10e-6, 10e-9)
    a = np.where((time >= 2e-6) & (time < 4e-6), 4.6, 3.0)
    b = np.where((time >= 5e-6) & (time < 5.04e-6), -1.2, 0.0)
    b = np.where((time >= 6e-6) & (time < 7e-6), -0.9, b)
    return time, {"axis": time, "v(vdda)": np.full_like(time, 3.6), "v(a)": a, "v(b)": b,
                  "v(c)": np.full_like(time, -0.6)}


def test_nodes_beyond_a_rail_with_peak_and_duration():
    time, traces = _excursion_traces()
    found = {row["node"]: row for row in stress.excursions(time, traces, ["v(a)", "v(b)", "v(c)"])}
    assert set(found) == {"a", "b"}
    assert found["a"]["side"] == "above vdda"
    assert found["a"]["peak_v"] == pytest.approx(4.6) and found["a"]["beyond_v"] == pytest.approx(1.0)
    assert found["a"]["duration_us"] == pytest.approx(1.99, abs=0.011)
    assert found["a"]["start_us"] == pytest.approx(2.0, abs=0.011)
    # the deepest point is the short dip, the duration that of the longer stretch
    assert found["b"]["side"] == "below vss"
    assert found["b"]["peak_v"] == pytest.approx(-1.2) and found["b"]["beyond_v"] == pytest.approx(1.2)
    assert found["b"]["duration_us"] == pytest.approx(0.99, abs=0.011)


def test_short_excursion_is_left_out():
    time, traces = _excursion_traces()
    traces["v(b)"] = np.where((time >= 5e-6) & (time < 5.04e-6), -1.2, 0.0)
    assert stress.excursions(time, traces, ["v(b)"]) == []


def test_excursion_rows_round_trip_and_garbled_fail(tmp_path):
    time, traces = _excursion_traces()
    rows = [dict(row, raw="stress", floating="no") for row in stress.excursions(time, traces, ["v(a)", "v(b)"])]
    path = tmp_path / "nodes.csv"
    stress.write_excursions(rows, path)
    assert [row["node"] for row in stress.read_excursions(path)] == ["a", "b"]
    with pytest.raises(StressError):
        stress.read_excursions(tmp_path / "none.csv")
    path.write_text(path.read_text().replace("4.6", "high"))
    with pytest.raises(StressError):
        stress.read_excursions(path)
    path.write_text("node,peak\n")
    with pytest.raises(StressError):
        stress.read_excursions(path)


@pytest.mark.parametrize("listing", [
    "",
    LISTING.replace("w=    1.000000000000000e-06", "wx=1"),
    LISTING.replace("l=    4.000000000000000e-06", "l=four"),
    LISTING + LISTING.splitlines()[1] + "\n",
])
def test_garbled_listing_fails(listing):
    with pytest.raises(StressError):
        stress.devices(listing)


def test_save_lines_hold_every_terminal_and_current():
    lines = stress.saves(stress.devices(LISTING)).splitlines()
    vectors = " ".join(line.removeprefix("save ") for line in lines).split()
    assert "v(xchannel.xdac.gate)" in vectors and "v(vdda)" in vectors and "0" not in vectors
    assert "@n.xchannel.xdac.xunit12.xunit.nsg13_hv_pmos[ids]" in vectors
    assert all(line.startswith("save ") for line in lines)


def _traces(gate, drain, source, ids, step=1e-7, count=1001):
    time = np.arange(count) * step
    return {"axis": time, "v(g)": gate(time), "v(d)": drain(time), "v(s)": source(time),
            "i(@n.xchannel.xcore.x1.nsg13_hv_nmos[ids])": ids(time)}


DEVICE = stress.Device("n.xchannel.xcore.x1.nsg13_hv_nmos", "hv_nmos", "d", "g", "s", "0", 1e-6, 4.5e-7)


def test_known_gate_pulse_and_steady_conduction():
    """Gate at 3.6 V for 30 us of 100 us; 5 uA with 2 V across for 40 us, then 0.5 uA."""
    traces = _traces(gate=lambda t: np.where((t >= 20e-6) & (t < 50e-6), 3.6, 0.0),
                     drain=lambda t: np.full_like(t, 2.0), source=lambda t: np.zeros_like(t),
                     ids=lambda t: np.where(t < 40e-6, -5e-6, -0.5e-6))
    figures = stress.device_figures(DEVICE, traces)
    assert figures["vgs_max"] == pytest.approx(3.6)
    assert figures["vds_max"] == pytest.approx(2.0)
    assert figures["vgb_max"] == pytest.approx(3.6)
    assert figures["over_rating_us"] == pytest.approx(29.9, abs=0.11)
    assert figures["steady_us"] == pytest.approx(39.9, abs=0.11)


def test_solver_peak_is_kept_apart_from_a_held_voltage():
    """A 10 ns spike to 9.9 V on a 3.6 V gate, in the solver's 0.1 ns steps: held 3.6 V, peak 9.9 V."""
    time = np.concatenate((np.arange(0, 9.99e-6, 50e-9), np.arange(9.99e-6, 10.03e-6, 0.1e-9),
                           np.arange(10.03e-6, 20e-6, 50e-9)))
    gate = np.where((time > 10e-6) & (time < 10.01e-6), 9.9, 3.6)
    traces = {"axis": time, "v(g)": gate, "v(d)": np.zeros_like(time), "v(s)": np.zeros_like(time),
              "i(@n.xchannel.xcore.x1.nsg13_hv_nmos[ids])": np.zeros_like(time)}
    figures = stress.device_figures(DEVICE, traces)
    assert figures["vgs_max"] == pytest.approx(3.6)
    assert figures["vgs_peak"] == pytest.approx(9.9)


def test_source_is_the_lower_diffusion_of_an_nmos_and_the_higher_of_a_pmos():
    """An NMOS switch with its gate at 3.6 V and its terminals at 0 and 2 V sees 3.6 V; off, with
    the gate at 0 and a terminal at 3.6 V, it sees none. A PMOS with its gate at 0 sees vdda."""
    def run(device, gate, drain, source):
        traces = _traces(gate=lambda t: np.full_like(t, gate), drain=lambda t: np.full_like(t, drain),
                         source=lambda t: np.full_like(t, source), ids=np.zeros_like)
        traces["i(@n.xchannel.xcore.x1.nsg13_hv_pmos[ids])"] = traces["i(@n.xchannel.xcore.x1.nsg13_hv_nmos[ids])"]
        return stress.device_figures(device, traces)["vgs_max"]

    pmos = stress.Device("n.xchannel.xcore.x1.nsg13_hv_pmos", "hv_pmos", "d", "g", "s", "d", 1e-6, 4e-7)
    assert run(DEVICE, 3.6, 2.0, 0.0) == pytest.approx(3.6)
    assert run(DEVICE, 3.6, 0.0, 2.0) == pytest.approx(3.6)
    assert run(DEVICE, 0.0, 3.6, 0.0) == pytest.approx(0.0)
    assert run(pmos, 0.0, 1.0, 3.6) == pytest.approx(3.6)
    assert run(pmos, 3.6, 3.6, 0.0) == pytest.approx(0.0)


def test_missing_trace_fails():
    traces = _traces(gate=np.zeros_like, drain=np.zeros_like, source=np.zeros_like, ids=np.zeros_like)
    del traces["i(@n.xchannel.xcore.x1.nsg13_hv_nmos[ids])"]
    with pytest.raises(KeyError):
        stress.device_figures(DEVICE, traces)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_of_two_runs_in_either_order(order):
    low = {"vgs_max": 3.0, "vds_max": 3.5, "vgb_max": 1.0, "over_rating_us": 0.0, "steady_us": 12.0,
           "vgs_peak": 3.0, "vds_peak": 3.5}
    high = {"vgs_max": 3.6, "vds_max": 1.0, "vgb_max": 3.6, "over_rating_us": 20.0, "steady_us": 2.0,
            "vgs_peak": 3.6, "vds_peak": 1.0}
    first, second = (low, high) if order == (1, 2) else (high, low)
    combined = stress.combine(first, second)
    assert combined == {"vgs_max": 3.6, "vds_max": 3.5, "vgb_max": 3.6, "over_rating_us": 20.0, "steady_us": 12.0,
                        "vgs_peak": 3.6, "vds_peak": 3.5}

    rows = {label: [dict(figures, device="n.x", cell="stim_core", group="xbridge", kind="hv_nmos", w_um=1.0,
                         l_um=0.45)] for label, figures in (("a", first), ("b", second))}
    merged = stress.merged(rows)[0]
    assert merged["vgs_max"] == 3.6 and merged["steady_us"] == 12.0
    assert merged["run"] == ("b" if order == (1, 2) else "a")


def test_longest_stretch_and_total_time():
    time = np.arange(10.0)
    mask = np.array([1, 1, 0, 1, 1, 1, 1, 0, 1, 0], dtype=bool)
    assert stress.longest(time, mask) == 3.0
    assert stress.total(time, mask) == 4.0


def test_stress_control_writes_the_listing_and_each_run():
    deck = "title\n.control\nsave i(vload)\nforeach order 1 2\n  reset\n  tran 20n 51u 0 10n\n  meas tran x\nend\n.endc\n.end\n"
    out = stress.stress_control(deck, "save v(a)\nsave v(b)", "powerup")
    assert out.startswith("title\n.control\nlisting e > listing.txt\nforeach order 1 2\n  reset\n")
    assert ("  save i(vload)\n  save v(a)\n  save v(b)\n  tran 20n 51u 0 10n\n"
            "  if $order = 1\n    write stress1.raw\n  end\n  if $order = 2\n") in out

    single = stress.stress_control("title\n.control\nsave i(x)\ntran 1n 1u\nwrite p.raw i(x)\n.endc\n", "save v(a)", "pulse")
    assert single == "title\n.control\nlisting e > listing.txt\nsave i(x)\nsave v(a)\ntran 1n 1u\nwrite stress.raw\n.endc\n"
    with pytest.raises(StressError):
        stress.stress_control("title\n.end\n", "save v(a)", "none")
    with pytest.raises(StressError):
        stress.stress_control("title\n.control\nop\n.endc\n", "save v(a)", "none")


def test_rows_without_a_figure_fail(tmp_path):
    path = tmp_path / "devices.csv"
    with pytest.raises(StressError):
        stress.read_rows(path)
    path.write_text(",".join(stress.FIELDS) + "\nstim_core,xbridge,n.x,hv_nmos,1,0.45,3.6,nan?,1,0,0,3.6,1\n")
    with pytest.raises(StressError):
        stress.read_rows(path)


@pytest.mark.parametrize("deep_first", [True, False])
def test_excursion_table_keeps_the_worst_run_in_either_order(deep_first):
    base = {"node": "xchannel.xmonitor_chain6", "side": "below vss", "floating": "no"}
    deep = ("fast_hot stress_powerup", [dict(base, peak_v=-8.1, beyond_v=8.1, duration_us=20.0, start_us=25.0,
                                              raw="stress1")])
    shallow = ("fast_hot stress_pulse", [dict(base, peak_v=-1.0, beyond_v=1.0, duration_us=60.0, start_us=30.0,
                                              raw="stress")])
    runs = dict([deep, shallow] if deep_first else [shallow, deep])
    line = [row for row in stress.excursion_table(runs).splitlines() if "xmonitor_chain6" in row][0]
    assert "| -8.10 |" in line and "| 60.00 |" in line and "stress_powerup vdda first" in line


def test_no_excursion_says_so():
    assert stress.excursion_table({"fast_hot stress_pulse": []}).startswith("No node")
