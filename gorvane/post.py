"""Figures computed after a bench run, printed as 'name = value' for sign-off.

Run from the project root with SIGNOFF_DIR set: python3 -m gorvane.post pulse|pulse_asym|transfer|core|wake
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure, raw

THRESHOLD = 0.5  # share of vddl for a control edge


def edges(time, signal, rising=True, swing=None):
    """Times at which a control crosses half its swing (by default its own peak), in the given direction."""
    level = THRESHOLD * (np.max(signal) if swing is None else swing)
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
# Two controls switched on one clock edge differ by their buffer delays, far less than this.
EDGE_SKEW = 10e-9


def tolerance(time, moment):
    """The longer of the edge skew and the solver steps on either side of moment."""
    index = int(np.clip(np.searchsorted(time, moment), 1, len(time) - 1))
    steps = np.diff(time[max(index - 2, 0):index + 2])
    return max(EDGE_SKEW, float(np.max(steps)))


def phase_edges(time, first, second, short_w):
    """First wake, first end, second wake, second end and shorting, from the bottom switch control of each phase.

    A gap shorter than the wake lets the first control fall and the second rise on one clock edge,
    so the second wake may land on the first phase's end or just before it.
    """
    first_start = first_after(edges(time, first), 0, "first wake")
    first_end = first_after(edges(time, first, rising=False), first_start, "first phase end")
    second_start = first_after(edges(time, second), first_start, "second wake")
    if second_start < first_end - tolerance(time, first_end):
        raise measure.MeasureError(f"the second bottom switch rises at {second_start:.4g} s, "
                                   f"before the first falls at {first_end:.4g} s")
    second_end = first_after(edges(time, second, rising=False), second_start, "second phase end")
    shorting = first_after(edges(time, short_w), second_end, "shorting")
    return first_start, first_end, second_start, second_end, shorting


def phase_order(time, bot_w, bot_r):
    """True when the pulse starts with its anodic phase, whose wake and phase hold bot_r."""
    cathodic = first_after(edges(time, bot_w), 0, "bot_w rise")
    anodic = first_after(edges(time, bot_r), 0, "bot_r rise")
    return anodic < cathodic


def pulse_figures(time, current, bot_w, bot_r, short_w):
    anodic_first = phase_order(time, bot_w, bot_r)
    first, second = (bot_r, bot_w) if anodic_first else (bot_w, bot_r)
    first_start, first_end, second_start, _, shorting = phase_edges(time, first, second, short_w)
    split = 0.5 * (first_end + second_start)
    charges = [measure.charge(time, current, first_start - 1e-6, split),
               measure.charge(time, current, split, shorting)]
    anodic, cathodic = charges if anodic_first else charges[::-1]
    figures = {
        "phase_charge_nc": [abs(charge) * 1e9 for charge in charges],
        "cathodic_charge_nc": [cathodic * 1e9],
        "anodic_charge_nc": [anodic * 1e9],
    }
    # Phases of one sign, as from a dead sink, still give their charges; the residual is then
    # left out, so its row fails as not measured.
    if cathodic * anodic < 0:
        residual = measure.residual_pct(cathodic, anodic)
        figures["residual_charge_pct"] = [abs(residual)]
        figures["residual_signed_pct"] = [residual]
    return figures


def flag_at_end(flag, logic_supply):
    """A logic output bridged to an analog node, read at the end of the run against half of vddl."""
    level, supply = float(flag[-1]), float(logic_supply[-1])
    if supply <= 0:
        raise measure.MeasureError("vddl is down at the end of the run")
    if not -0.1 * supply <= level <= 1.1 * supply:
        raise measure.MeasureError(f"flag at {level:.3g} V, outside 0 to vddl")
    return int(level > THRESHOLD * supply)


def flagged_pulse(path):
    """Phase charges, residual and the sequencer's compliance flag of a pulse run."""
    names = ["i(vload)", "v(bot_w)", "v(bot_r)", "v(short_w)", "v(compliance_flag)", "v(vddl)"]
    traces = raw.load(path, names)
    figures = pulse_figures(traces["axis"], traces["i(vload)"], traces["v(bot_w)"], traces["v(bot_r)"],
                            traces["v(short_w)"])
    figures["compliance_flag"] = [flag_at_end(traces["v(compliance_flag)"], traces["v(vddl)"])]
    return figures


def pulse(folder):
    return flagged_pulse(folder / "pulse.raw")


def pulse_asym(folder):
    return flagged_pulse(folder / "pulse_asym.raw")


# COMPLIANCE RUN
def compliance_run(folder):
    """The flag at the end of a cathodic phase driven into compliance, and the phase's charge."""
    names = ["i(vload)", "v(bot_w)", "v(compliance_flag)", "v(vddl)"]
    traces = raw.load(folder / "compliance_run.raw", names)
    time = traces["axis"]
    start = first_after(edges(time, traces["v(bot_w)"]), 0, "cathodic wake")
    return {
        "compliance_flag": [flag_at_end(traces["v(compliance_flag)"], traces["v(vddl)"])],
        "cathodic_charge_nc": [abs(measure.charge(time, traces["i(vload)"], start, float(time[-1]))) * 1e9],
    }


# TRANSFER
# A glitch on a bit shifter would show as two edges this close.
LEAST_SLOT = 100e-9


def code_slots(time, shifters):
    """Slot bounds from the run's start through every bit edge to its end, and the code of each slot.

    The slots are the deck's own, read from the edges of the six bit shifters' outputs (least
    significant first), so the bench may make any slot longer. Each shifter must sit at its rail
    near each slot's end, and every code must come exactly once.
    """
    time = np.asarray(time, dtype=float)
    rail = max(float(np.max(level)) for level in shifters)
    if rail <= 0:
        raise measure.MeasureError("no bit shifter ever rises")
    moments = sorted(moment for level in shifters for rising in (True, False)
                     for moment in edges(time, np.asarray(level, dtype=float), rising, rail))
    if len(moments) != 63:
        raise measure.MeasureError(f"{len(moments)} bit edges, not 63")
    bounds = np.array([float(time[0])] + moments + [float(time[-1])])
    if np.any(np.diff(bounds) < LEAST_SLOT):
        raise measure.MeasureError("two bit edges closer than a slot")

    # The rail is judged from the settled slot levels, since an edge may overshoot the supply.
    levels = np.array([measure.slot_means(time, level, bounds) for level in shifters])
    settled = float(np.max(levels))
    high, low = levels > 0.9 * settled, levels < 0.1 * settled
    if np.any(~high & ~low):
        raise measure.MeasureError(f"bit shifters off their rails in slots {sorted(set(np.nonzero(~high & ~low)[1]))}")
    codes = np.sum(high * (1 << np.arange(len(shifters)))[:, None], axis=0)
    if sorted(codes) != list(range(64)):
        raise measure.MeasureError("the slots do not hold every code exactly once")
    return bounds, codes


def code_currents(time, current, shifters):
    """Current of each code, from the last part of its slot in the transfer run."""
    bounds, codes = code_slots(time, shifters)
    currents = np.empty(64)
    currents[codes] = measure.slot_means(time, current, bounds)
    return currents


def transfer(folder):
    shifters = [f"v(xchannel.xdac.on{bit})" for bit in range(6)]
    traces = raw.load(folder / "transfer.raw", ["i(vload)"] + shifters)
    currents = np.abs(code_currents(traces["axis"], traces["i(vload)"], [traces[name] for name in shifters])) * 1e6
    return {
        "full_scale_ua": [currents[63]],
        "zero_code_ua": [currents[0]],
        "inl_lsb": [measure.inl_lsb(currents)],
        "dnl_lsb": [measure.dnl_lsb(currents)],
    }


# CORE
def flag_headroom(headroom, flag, level):
    """Headroom at which the flag rises through level as the headroom falls.

    The flag must be low at the top of the sweep and stay above level everywhere below the
    crossing, so a flag that drops out again near zero headroom fails rather than passing.
    """
    headroom, flag = measure._checked(headroom, flag)
    order = np.argsort(headroom)[::-1]
    headroom, flag = headroom[order], flag[order]
    above = flag > level
    if above[0]:
        raise measure.MeasureError(f"flag is up at the top of the sweep ({headroom[0]:.3g} V)")
    if not above[-1]:
        raise measure.MeasureError("flag never rises as the headroom falls")
    first = int(np.argmax(above))
    if not np.all(above[first:]):
        dropped = headroom[first + int(np.argmin(above[first:]))]
        raise measure.MeasureError(f"flag falls again at {dropped:.3g} V of headroom")
    h0, h1 = headroom[first - 1], headroom[first]
    f0, f1 = flag[first - 1], flag[first]
    return float(h0 + (level - f0) * (h1 - h0) / (f1 - f0))


def core(folder):
    traces = raw.load(folder / "core.raw", ["headroom", "i(vload)", "v(comp_hit)", "v(vddl)"])
    headroom, current = traces["headroom"], np.abs(traces["i(vload)"])
    small_signal = np.loadtxt(folder / "core_ac.txt", ndmin=2)[:, -2:]
    order = np.argsort(headroom)
    compliance = measure.compliance(headroom, current)
    flag = flag_headroom(headroom, traces["v(comp_hit)"], THRESHOLD * float(np.median(traces["v(vddl)"])))
    return {
        "compliance_v": [compliance],
        "flag_headroom_v": [flag],
        "flag_above_compliance_v": [flag - compliance],
        "rout_mohm": [measure.rout(small_signal[:, 0], small_signal[:, 1]) / 1e6],
        "current_at_1v_ua": [float(np.interp(1.0, headroom[order], current[order])) * 1e6],
    }


# WAKE
def code_steps(time, current, down, up):
    """Settling to 1% after the step to code 25 and the step back, each judged against the mean of
    the last 2 us before the next step or the end of the run."""
    settled = []
    for start, stop in ((down, up), (up, float(time[-1]) + 1.0)):
        inside = (time >= start - 1e-6) & (time < stop)
        settled.append(measure.settle_time(time[inside], current[inside], start))
    return {
        "code_step_settle_us": [max(settled) * 1e6],
        "step_down_settle_us": [settled[0] * 1e6],
        "step_up_settle_us": [settled[1] * 1e6],
        "code25_ua": [float(np.mean(current[(time >= up - 2e-6) & (time < up)])) * 1e6],
    }


def wake(folder):
    names = ["i(vsink)", "v(wake)", "v(anodic)", "v(bias_en)", "v(vdda)", "v(xdac.gate)"]
    traces = raw.load(folder / "wake.raw", names)
    time = traces["axis"]
    start = first_after(edges(time, traces["v(wake)"]), 0, "wake")
    current = np.abs(traces["i(vsink)"])

    # code steps: to the anodic bypass at code 25, then back to the cathodic one at code 63
    down = first_after(edges(time, traces["v(anodic)"]), start, "step to code 25")
    up = first_after(edges(time, traces["v(anodic)"], rising=False), down, "step to code 63")
    woken = time < down

    # bias start-up on the DAC's source-gate voltage, settled value taken before the wake moves it
    bias_start = first_after(edges(time, traces["v(bias_en)"]), 0, "bias enable")
    if bias_start >= start:
        raise measure.MeasureError("bias enable does not come before the wake")
    before = time < start
    source_gate = traces["v(vdda)"] - traces["v(xdac.gate)"]
    bias_settle = measure.settle_time(time[before], source_gate[before], bias_start)

    return {
        "settle_us": [measure.settle_time(time[woken], current[woken], start) * 1e6],
        "woken_ua": [float(np.mean(current[woken & (time >= down - 2e-6)])) * 1e6],
        "bias_settle_us": [bias_settle * 1e6],
        "source_gate_v": [float(np.mean(source_gate[before & (time >= start - 2e-6)]))],
    } | code_steps(time, current, down, up)


BENCHES = {"pulse": pulse, "pulse_asym": pulse_asym, "compliance_run": compliance_run, "transfer": transfer,
           "core": core, "wake": wake}


def run_folder():
    """The folder of the bench run that signoff names in SIGNOFF_DIR, or None."""
    if not os.environ.get("SIGNOFF_DIR"):
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return None
    return Path(os.environ["SIGNOFF_DIR"])


def print_figures(figures):
    for name, values in figures.items():
        for value in values:
            print(f"{name} = {value:.6g}")


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m gorvane.post {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    folder = run_folder()
    if folder is None:
        return 2
    print_figures(BENCHES[argv[1]](folder))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
