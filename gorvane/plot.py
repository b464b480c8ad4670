"""Electrode current and voltage of a pulse bench run, as a PNG.

python3 -m gorvane.plot RAW PNG
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import raw  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m gorvane.plot RAW PNG", file=sys.stderr)
        return 2
    traces = raw.load(argv[1], ["i(vload)", "v(elec_w)", "v(elec_r)"])
    time = traces["axis"] * 1e6

    figure, (current_axis, voltage_axis) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=90)
    current_axis.plot(time, traces["i(vload)"] * 1e6, color="tab:blue")
    current_axis.set_ylabel("load current from elec_w (uA)")
    current_axis.grid(alpha=0.3)
    voltage_axis.plot(time, traces["v(elec_w)"], label="elec_w")
    voltage_axis.plot(time, traces["v(elec_r)"], label="elec_r")
    voltage_axis.set_ylabel("electrode (V)")
    voltage_axis.set_xlabel("time (us)")
    voltage_axis.legend(loc="upper right")
    voltage_axis.grid(alpha=0.3)
    figure.suptitle("Pulse bench, code 63, 50/10/50 us, tt, extracted channel")
    figure.tight_layout()
    figure.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
