import numpy as np
import pytest

from benches.runs import monitor
from benches.runs.monitor import MonitorError
from gorvane import raw


def test_inner_nodes_of_one_instance_without_model_nodes():
    names = ["time", "v(xmonitor.chain1)", "v(xmonitor.reservoir)", "v(n.xmonitor.xpull1.nsg13_hv_pmos#di)",
             "v(xremedy.chain1)", "v(ok)"]
    assert monitor.inner_nodes(names, "xmonitor") == ["v(xmonitor.chain1)", "v(xmonitor.reservoir)"]
    with pytest.raises(MonitorError):
        monitor.inner_nodes(names, "xnqs")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_lowest_node_in_either_order(order):
    time = np.linspace(0, 10e-6, 101)
    low = np.where(time > 5e-6, -8.0, 0.0)
    high = np.full_like(time, -0.5)
    traces = {"axis": time, "v(a)": (low, high)[order[0]], "v(b)": (low, high)[order[1]]}
    level, node, moment = monitor.lowest(traces, ["v(a)", "v(b)"])
    assert level == -8.0
    assert node == ("v(a)" if order == (0, 1) else "v(b)")
    assert moment == pytest.approx(5.1e-6)


def test_charges_into_the_probed_node():
    """1 nA out of chain7 through xpull8's drain for 2 us, to chain7's lowest point at 2 us; the
    channel's ids of +0.1 nA (drain to source) takes 0.2 fC of it."""
    time = np.linspace(0, 4e-6, 401)
    traces = {"axis": time,
              monitor.PROBE_NODE: np.where(time <= 2e-6, -time * 4e6, -8.0 + (time - 2e-6) * 1e6),
              monitor.PROBE_DRAIN: np.full_like(time, -1e-9),
              monitor.PROBE_SOURCE: np.full_like(time, 1e-9),
              monitor.PROBE_CHANNEL: np.full_like(time, 0.1e-9)}
    charges = monitor.chain_charges(traces)
    assert charges["at"] == pytest.approx(2e-6)
    assert charges["drain8"] == pytest.approx(-2e-15)
    assert charges["channel8"] == pytest.approx(-0.2e-15)
    assert charges["source7"] == pytest.approx(2e-15)
    assert charges["low"] == pytest.approx(-8.0)


def test_missing_and_garbled_runs_fail(tmp_path):
    with pytest.raises(raw.RawError):
        monitor.run_figures(tmp_path)
    (tmp_path / "monitor1.raw").write_text("not a raw file\n")
    with pytest.raises(raw.RawError):
        monitor.run_figures(tmp_path)
