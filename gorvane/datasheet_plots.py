"""Transfer and headroom plots of the datasheet, from the raw files of signoff sim runs.

python3 -m gorvane.datasheet_plots transfer RAW PNG
python3 -m gorvane.datasheet_plots headroom PNG CORNER=RAW [CORNER=RAW ...]
"""

import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import measure, raw  # noqa: E402
from .post import code_currents  # noqa: E402

NETLIST = "extracted channel"
SHIFTERS = [f"v(xchannel.xdac.on{bit})" for bit in range(6)]
REFERENCE_HEADROOM = 1.0  # V, where compliance takes its full-scale current


# READING
def transfer_currents(path):
    """The 64 code currents of a transfer bench run, in uA."""
    traces = raw.load(path, ["i(vload)"] + SHIFTERS)
    currents = code_currents(traces["axis"], traces["i(vload)"], [traces[name] for name in SHIFTERS])
    return np.abs(currents) * 1e6


def output_characteristic(path):
    """Headroom (V) and output current (uA) of a core bench run, headroom rising."""
    traces = raw.load(path, ["headroom", "i(vload)"])
    order = np.argsort(traces["headroom"])
    return traces["headroom"][order], np.abs(traces["i(vload)"][order]) * 1e6


# MARKS
def compliance_point(headroom, current):
    """Headroom and current at which the current has fallen 1% from its value at 1.0 V."""
    headroom, current = np.asarray(headroom, dtype=float), np.asarray(current, dtype=float)
    knee = measure.compliance(headroom, current, reference=REFERENCE_HEADROOM)
    order = np.argsort(headroom)
    return knee, float(np.interp(knee, headroom[order], current[order]))


def deviation_pct(headroom, current):
    """Current as a change from its value at 1.0 V, in percent."""
    headroom, current = np.asarray(headroom, dtype=float), np.asarray(current, dtype=float)
    order = np.argsort(headroom)
    if not headroom[order][0] <= REFERENCE_HEADROOM <= headroom[order][-1]:
        raise measure.MeasureError("sweep does not span the reference headroom")
    reference = np.interp(REFERENCE_HEADROOM, headroom[order], current[order])
    if reference <= 0:
        raise measure.MeasureError("no current at the reference headroom")
    return 100.0 * (current / reference - 1.0)


# PLOTS
def plot_transfer(currents, png):
    inl, _ = measure.endpoint_linearity(currents)
    codes = np.arange(len(currents))
    line = currents[0] + codes * (currents[-1] - currents[0]) / codes[-1]

    figure, (current_axis, inl_axis) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=90,
                                                    gridspec_kw={"height_ratios": [3, 2]})
    current_axis.plot(codes, line, color="0.6", linestyle="--", label="endpoint line")
    current_axis.plot(codes, currents, ".", color="tab:blue", label="output current")
    current_axis.set_ylabel("output current (uA)")
    current_axis.legend(loc="upper left")
    current_axis.grid(alpha=0.3)

    worst = int(np.argmax(np.abs(inl)))
    inl_axis.plot(codes, inl, "-o", markersize=2.5, color="tab:red")
    side = -1 if worst > len(codes) // 2 else 1
    inl_axis.annotate(f"{inl[worst]:+.3f} LSB at code {worst}", (worst, inl[worst]), textcoords="offset points",
                      xytext=(8 * side, 0), va="center", ha="right" if side < 0 else "left")
    inl_axis.axhline(0, color="0.4", linewidth=0.8)
    inl_axis.set_ylabel("endpoint INL (LSB)")
    inl_axis.set_xlabel("code")
    inl_axis.set_xlim(-1, 64)
    inl_axis.grid(alpha=0.3)

    figure.suptitle(f"Transfer bench, 1.0 V headroom, tt, {NETLIST}")
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def plot_headroom(curves, png):
    """curves maps each corner to its headroom and current, headroom rising."""
    figure, (current_axis, change_axis) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=90)
    for corner, (headroom, current) in curves.items():
        knee, knee_current = compliance_point(headroom, current)
        change = deviation_pct(headroom, current)
        drawn = current_axis.plot(headroom, current, label=f"{corner}, compliance {knee:.3f} V")
        color = drawn[0].get_color()
        current_axis.plot(knee, knee_current, "o", color=color, markerfacecolor="none")
        change_axis.plot(headroom, change, color=color)
        change_axis.plot(knee, np.interp(knee, headroom, change), "o", color=color, markerfacecolor="none")
    current_axis.set_ylabel("output current (uA)")
    current_axis.legend(loc="lower right")
    current_axis.grid(alpha=0.3)

    change_axis.axhline(-1.0, color="0.4", linestyle=":", linewidth=1)
    change_axis.text(1.58, -1.0, "1% drop", ha="right", va="bottom", color="0.3")
    change_axis.set_ylim(-3, 1)
    change_axis.set_ylabel("change from 1.0 V (%)")
    change_axis.set_xlabel("headroom, vdda less electrode voltage (V)")
    change_axis.set_xlim(0, 1.6)
    change_axis.grid(alpha=0.3)

    figure.suptitle(f"Core bench, code 63, {' and '.join(curves)}, {NETLIST}")
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


USAGE = ("usage: python3 -m gorvane.datasheet_plots transfer RAW PNG\n"
         "       python3 -m gorvane.datasheet_plots headroom PNG CORNER=RAW [CORNER=RAW ...]")


def main(argv):
    try:
        if len(argv) == 4 and argv[1] == "transfer":
            plot_transfer(transfer_currents(argv[2]), argv[3])
        elif len(argv) >= 4 and argv[1] == "headroom" and all("=" in one for one in argv[3:]):
            runs = dict(one.split("=", 1) for one in argv[3:])
            plot_headroom({corner: output_characteristic(path) for corner, path in runs.items()}, argv[2])
        else:
            print(USAGE, file=sys.stderr)
            return 2
    except (raw.RawError, measure.MeasureError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
