"""Lowest inner node of the vddl monitor in its power-up deck, and the charge drawn from chain7.

python3 -m benches.runs.monitor post     figures of the run in $SIGNOFF_DIR
"""

import sys
from pathlib import Path

import numpy as np

from gorvane import measure, post, raw

ORDERS = {"monitor1.raw": "vdda_first", "monitor2.raw": "vddl_first"}
PROBE_NODE = "v(xprobe.chain7)"
PROBE_DRAIN = "i(v.xprobe.vdrain8)"
PROBE_SOURCE = "i(v.xprobe.vsource7)"
PROBE_CHANNEL = "i(@n.xprobe.xpull8.nsg13_hv_pmos[ids])"


class MonitorError(ValueError):
    """A run that cannot give the monitor's figures."""


def inner_nodes(names, instance):
    """Voltage traces of the nets inside one monitor instance, without the devices' own model nodes."""
    prefix = f"v({instance}."
    found = [name for name in names if name.lower().startswith(prefix) and "#" not in name]
    if not found:
        raise MonitorError(f"no node inside {instance}")
    return found


def lowest(traces, names):
    """Lowest voltage over the named traces, with its trace and time."""
    if not names:
        raise MonitorError("no trace to search")
    worst = min(names, key=lambda name: float(np.min(traces[name])))
    index = int(np.argmin(traces[worst]))
    return float(traces[worst][index]), worst, float(traces["axis"][index])


def chain_charges(traces):
    """Charge into chain7 of the probed copy from the start of the run to its lowest point: through
    xpull8's drain, through xpull8's channel alone, and through xpull7's source."""
    time = traces["axis"]
    stop = float(time[int(np.argmin(traces[PROBE_NODE]))])
    if stop <= time[0]:
        raise MonitorError("chain7 is lowest at the start of the run")
    # The model's ids flows from drain to source, so the channel brings -ids into chain7.
    return {
        "drain8": measure.charge(time, traces[PROBE_DRAIN], float(time[0]), stop),
        "channel8": measure.charge(time, -traces[PROBE_CHANNEL], float(time[0]), stop),
        "source7": measure.charge(time, traces[PROBE_SOURCE], float(time[0]), stop),
        "low": float(np.min(traces[PROBE_NODE])),
        "at": stop,
    }


def run_figures(folder):
    folder = Path(folder)
    figures = {}
    lows = {"xmonitor": [], "xremedy": [], "xnqs": []}
    labels = {"xmonitor": "lowest_inner", "xremedy": "remedy_lowest_inner", "xnqs": "nqs_lowest_inner"}
    for file_name, order in ORDERS.items():
        path = folder / file_name
        names = raw.names(path)
        inner = {instance: inner_nodes(names, instance) for instance in lows}
        wanted = [name for found in inner.values() for name in found]
        traces = raw.load(path, wanted + [PROBE_NODE, PROBE_DRAIN, PROBE_SOURCE, PROBE_CHANNEL])
        for instance in lows:
            level, node, moment = lowest(traces, inner[instance])
            lows[instance].append(level)
            figures[f"{labels[instance]}_{order}_v"] = [level]
            if instance == "xmonitor":
                print(f"{order}: lowest node {node[2:-1]} at {moment * 1e6:.2f} us")
        charges = chain_charges(traces)
        figures[f"chain7_probe_low_{order}_v"] = [charges["low"]]
        figures[f"chain7_from_drain8_{order}_fc"] = [charges["drain8"] * 1e15]
        figures[f"chain7_from_channel8_{order}_fc"] = [charges["channel8"] * 1e15]
        figures[f"chain7_from_source7_{order}_fc"] = [charges["source7"] * 1e15]
    for instance, levels in lows.items():
        figures[f"{labels[instance]}_v"] = [min(levels)]
    return figures


def main(argv):
    if len(argv) != 2 or argv[1] != "post":
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder = post.run_folder()
    if folder is None:
        return 2
    try:
        post.print_figures(run_figures(folder))
    except (MonitorError, measure.MeasureError, raw.RawError) as error:
        print(f"monitor: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
