"""Figures computed after a bench run, printed as 'name = value' for sign-off.

Run from the project root with SIGNOFF_DIR set: python3 -m gorvane.post pulse|transfer|core|wake
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure, raw

THRESHOLD = 0.5  # share of vddl for a control edge


def edges(time, signal, rising=True):
    """Times at which a control crosses half its swing, in the given direction."""
    level = THRESHOLD * np.max(signal)
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    return [float(time[i] + (level - signal[i]) * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i]))
            for i in index]


def first_after(times, moment, what):
    later = [t for t in times if t > moment]
    if not later:
        raise measure.MeasureError(f"no {what} after {moment:.3g} s")
    return later[0]


# PULSE
def pulse(folder):
    traces = raw.load(folder / "pulse.raw", ["i(vload)", "v(bot_w)", "v(bot_r)", "v(short_w)"])
    time, current = traces["axis"], traces["i(vload)"]

    cathodic_start = first_after(edges(time, traces["v(bot_w)"]), 0, "cathodic wake")
    cathodic_end = first_after(edges(time, traces["v(bot_w)"], rising=False), cathodic_start, "cathodic end")
    anodic_start = first_after(edges(time, traces["v(bot_r)"]), cathodic_end, "anodic wake")
    anodic_end = first_after(edges(time, traces["v(bot_r)"], rising=False), anodic_start, "anodic end")
    shorting = first_after(edges(time, traces["v(short_w)"]), anodic_end, "shorting")

    split = 0.5 * (cathodic_end + anodic_start)
    cathodic = measure.charge(time, current, cathodic_start - 1e-6, split)
    anodic = measure.charge(time, current, split, shorting)
    residual = measure.residual_pct(cathodic, anodic)
    return {
        "phase_charge_nc": [abs(cathodic) * 1e9, abs(anodic) * 1e9],
        "cathodic_charge_nc": [cathodic * 1e9],
        "anodic_charge_nc": [anodic * 1e9],
        "residual_charge_pct": [abs(residual)],
        "residual_signed_pct": [residual],
    }


# TRANSFER
def transfer(folder):
    table = np.loadtxt(folder / "transfer.txt", ndmin=2)[:, -3:]
    if table.shape != (64, 3) or not np.array_equal(table[:, 0], np.arange(64)):
        raise measure.MeasureError(f"transfer.txt holds {table.shape[0]} codes, not 0 to 63 in order")
    if np.any(table[:, 2] != 0):
        raise measure.MeasureError(f"bit shifters off their rails at codes {np.nonzero(table[:, 2])[0]}")
    currents = np.abs(table[:, 1]) * 1e6
    return {
        "full_scale_ua": [currents[63]],
        "zero_code_ua": [currents[0]],
        "inl_lsb": [measure.inl_lsb(currents)],
        "dnl_lsb": [measure.dnl_lsb(currents)],
    }


# CORE
def core(folder):
    traces = raw.load(folder / "core.raw", ["headroom", "i(vload)"])
    headroom, current = traces["headroom"], np.abs(traces["i(vload)"])
    small_signal = np.loadtxt(folder / "core_ac.txt", ndmin=2)[:, -2:]
    order = np.argsort(headroom)
    return {
        "compliance_v": [measure.compliance(headroom, current)],
        "rout_mohm": [measure.rout(small_signal[:, 0], small_signal[:, 1]) / 1e6],
        "current_at_1v_ua": [float(np.interp(1.0, headroom[order], current[order])) * 1e6],
    }


# WAKE
def wake(folder):
    traces = raw.load(folder / "wake.raw", ["i(vsink)", "v(wake)"])
    time = traces["axis"]
    start = first_after(edges(time, traces["v(wake)"]), 0, "wake")
    current = np.abs(traces["i(vsink)"])
    return {
        "settle_us": [measure.settle_time(time, current, start) * 1e6],
        "woken_ua": [float(np.mean(current[time >= time[-1] - 2e-6])) * 1e6],
    }


BENCHES = {"pulse": pulse, "transfer": transfer, "core": core, "wake": wake}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m gorvane.post {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    if not os.environ.get("SIGNOFF_DIR"):
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    figures = BENCHES[argv[1]](Path(os.environ["SIGNOFF_DIR"]))
    for name, values in figures.items():
        for value in values:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
