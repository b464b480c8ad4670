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
    assert (found[2].cell, found[2].group) == ("stim_core", "xbridge")
    shifter = stress.Device("n.xchannel.xcore.x8.nsg13_hv_pmos", "hv_pmos", "vdda", "xchannel.xcore.xmirror_xshift_drain_in",
                            "xchannel.xcore.xmirror_on", "vdda", 2e-6, 4e-7)
    mirror = stress.Device("n.xchannel.xcore.x168.nsg13_hv_nmos", "hv_nmos", "0", "xchannel.xcore.gate",
                           "xchannel.xcore.b", "0", 10e-6, 3e-6)
    assert (shifter.group, mirror.group) == ("xmirror.xshift", "core")
    drawn_later = stress.Device("n.xchannel.xdac.xshift3.xoutn.nsg13_hv_nmos", "hv_nmos", "a", "b", "0", "0", 1e-6, 4.5e-7)
    assert (drawn_later.cell, drawn_later.group) == ("level_shifter", "xoutn")
    assert stress.short(first) and not stress.short(found[1]) and stress.short(found[2])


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
    assert "@n.xchannel.xcore.x3.nsg13_hv_pmos[ids]" in vectors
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
