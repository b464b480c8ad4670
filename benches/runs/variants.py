"""Recorded pulse runs made from the pulse bench, and their figures.

python3 -m benches.runs.variants decks FOLDER                       one deck a run into FOLDER
python3 -m benches.runs.variants long-phase FOLDER VALUES_CSV       the long-phase deck, from the h_bridge limit
python3 -m benches.runs.variants long-phase-asym FOLDER VALUES_CSV  the asymmetric deck, from the bridge_reverse limits
python3 -m benches.runs.variants post RUN                           figures of RUN from $SIGNOFF_DIR/pulse.raw
python3 -m benches.runs.variants post reverse                       limits from $SIGNOFF_DIR/reverse_*.txt
"""

import csv
import re
import sys
from pathlib import Path

import numpy as np

from gorvane import measure, post, raw

ROOT = Path(__file__).resolve().parents[2]
PULSE_BENCH = ROOT / "benches" / "pulse.sp"
ASYM_BENCH = ROOT / "benches" / "pulse_asym.sp"

# The pulse bench's trigger is taken on the clock edge at 4.5 us, and BIAS and the cathodic wake
# then last 37 cycles, so the cathodic phase starts at 41.5 us.
CATHODIC_START = 41.5e-6
DEAD = 1e-6

# RUNS
# widths in cycles: cathodic, gap, anodic, shorting
RUNS = {
    "vddl_loss": {
        "title": "code 63, 50/10/50 us, vddl lost 25 us into the cathodic phase",
        "code": 63, "widths": (50, 10, 50, 20), "stop": 130e-6,
        "vddl_fall": CATHODIC_START + 25e-6,
    },
    "vddl_slow_loss": {
        "title": "code 63, 50/10/50 us, vddl falling to 0 V over 200 us from 25 us into the cathodic phase",
        "code": 63, "widths": (50, 10, 50, 20), "stop": 280e-6,
        "vddl_fall": CATHODIC_START + 25e-6, "fall_time": 200e-6,
    },
    "long_pulse": {
        "title": "code 63, 470/10/470 us",
        "code": 63, "widths": (470, 10, 470, 20),
    },
    "short_gap": {
        "title": "code 63, 50/3/50 us, a gap shorter than the wake",
        "code": 63, "widths": (50, 3, 50, 20),
    },
}

# The long-phase run is written from the h_bridge bench's limit at fast_hot: its cathodic width puts
# I x (t/C - R) at that excess, with I the code-32 current, C 100 nF and R 5 kOhm.
CODE_32_CURRENT = 128e-6
DOUBLE_LAYER = 100e-9
ACCESS = 5e3


def long_phase_run(excess):
    width = round(DOUBLE_LAYER * (excess / CODE_32_CURRENT + ACCESS) / 1e-6)
    return {
        "title": f"code 32, {width}/10/{width} us, anodic start {excess:.3f} V over vdda",
        "code": 32, "widths": (width, 10, width, 20),
    }


def reverse_limit(values, name="reverse_limit"):
    """A reverse-limit row at fast_hot from a values.csv that signoff wrote."""
    with open(values, newline="") as table:
        rows = csv.DictReader(table)
        found = [row for row in rows if row["row"] == name and row["where"] == "fast_hot"]
    if len(found) != 1:
        raise SystemExit(f"{values}: {len(found)} {name} rows at fast_hot, not one")
    return float(found[0]["value"])


# REVERSE CURRENT OF THE OFF TOP SWITCH
LSB_CURRENT = 4e-6
REVERSE_CODES = (8, 25, 32, 56, 63)
REVERSE_SHARE = 0.01


def excess_at(excess, reverse, current, share=REVERSE_SHARE):
    """Excess over vdda at which the reverse current first reaches share of a phase current."""
    excess, reverse = np.asarray(excess, dtype=float), np.asarray(reverse, dtype=float)
    if excess.ndim != 1 or excess.shape != reverse.shape or len(excess) < 2:
        raise measure.MeasureError("the sweep needs an excess and a reverse current at two points or more")
    if not np.all(np.isfinite(excess)) or not np.all(np.isfinite(reverse)) or np.any(np.diff(excess) <= 0):
        raise measure.MeasureError("the sweep's excess does not rise through finite points")
    target = share * current
    above = np.nonzero(reverse >= target)[0]
    if above.size == 0:
        raise measure.MeasureError(f"the reverse current stays under {target:.3g} A up to {excess[-1]:.3g} V")
    index = above[0]
    if index == 0:
        raise measure.MeasureError(f"the reverse current is {target:.3g} A or more at the start of the sweep")
    low, high = index - 1, index
    return float(excess[low] + (target - reverse[low]) * (excess[high] - excess[low]) / (reverse[high] - reverse[low]))


def sweep(path):
    """Excess and reverse current from a wrdata file of the bridge_reverse deck."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    if data.shape[1] != 4 or data.shape[0] < 2:
        raise measure.MeasureError(f"{path}: expected four columns, got shape {data.shape}")
    return data[:, 1], data[:, 3]


def reverse_figures(sweeps):
    """Limits at each code's current for each electrode, and the smaller of the two."""
    figures = {}
    for code in REVERSE_CODES:
        limits = {side: excess_at(*sweeps[side], LSB_CURRENT * code) for side in ("w", "r")}
        figures[f"reverse_limit_code{code}_v"] = [min(limits.values())]
        for side, limit in limits.items():
            figures[f"reverse_limit_{side}_code{code}_v"] = [limit]
    return figures


# ASYMMETRIC PULSE AT THE LONG-PHASE LIMIT
# Code 56 is the lowest second-phase code at which a balanced pulse, with widths at most 84 cycles
# apart as the sequencer requires, puts the far electrode about 0.25 V above vdda. A lower code_b
# needs a second phase longer than the first by more than 84 cycles.
FIRST_CODE = 63
SECOND_CODE = 56
WIDEST = 1023
WIDEST_DIFFERENCE = 84


def long_phase_asym_run(limit, first_code=FIRST_CODE, second_code=SECOND_CODE):
    """The shortest balanced widths whose Q1/C - I2 R reaches the limit, with Q1 and I2 from the nominal LSB.

    The on top switch's drop, and the reverse current through the access resistance, kept the far
    electrode 14 to 23 mV under Q1/C - I2 R at fast_hot, so rounding the width down would leave
    the run short of the limit.
    """
    second_current = LSB_CURRENT * second_code
    candidates = []
    for first in range(1, WIDEST + 1):
        if first_code * first % second_code:
            continue
        second = first_code * first // second_code
        excess = LSB_CURRENT * first_code * first * 1e-6 / DOUBLE_LAYER - second_current * ACCESS
        if second <= WIDEST and abs(second - first) <= WIDEST_DIFFERENCE and excess >= limit:
            candidates.append((first, second, excess))
    if not candidates:
        raise SystemExit(f"no balanced widths for codes {first_code} and {second_code} reach {limit:.3f} V")
    first, second, excess = candidates[0]
    return {
        "title": (f"anodic first, code {first_code} for {first} us, gap 10, code {second_code} for {second} us, "
                  f"Q1/C - I2 R {excess:.3f} V against a limit of {limit:.3f} V"),
        "code": first_code, "code_b": second_code, "widths": (first, 10, second, 20), "excess": excess,
    }


# DECKS
def bits(value, width):
    return " ".join("one" if digit == "1" else "zero" for digit in format(value, f"0{width}b"))


def deck(name, run, bench):
    """The pulse bench with this run's code, widths, phase order, logic supply and length.

    code_b follows code and the first phase is cathodic unless the run says otherwise.
    """
    lines = [f"+     {bits(run['code'], 6)}"] + [f"+     {bits(width, 10)}" for width in run["widths"]]
    lines += [f"+     {bits(int(run.get('anodic_first', False)), 1)}",
              f"+     {bits(run.get('code_b', run['code']), 6)}"]
    replacements = [
        (r"\A[^\n]*\n", f"Gorvane recorded run {name}: whole channel and sequencer, {run['title']}\n"),
        (r"\* code \d+, widths [^\n]*\n", "* code and widths, most significant bit first\n"),
        (r"(Aseq \[dclk drst dchan dtrig\n)(\+[^\n]*\n){7}", r"\g<1>" + "\n".join(lines) + "\n"),
        (r"\.control\n.*\.endc\n", control(run)),
    ]
    if "vddl_fall" in run:
        # The reset falls with vddl, as a power-on reset on vddl holds it, so the sequencer drives
        # nothing into the unpowered buffers.
        fall = f"{run['vddl_fall']:.4g} {{vddl}} {run['vddl_fall'] + run.get('fall_time', 1e-6):.4g} 0"
        replacements += [
            (r"Vddl vddl 0 \{vddl\}\n", f"Vddl vddl 0 PWL(0 {{vddl}} {fall})\n"),
            (r"(Vrst rst_src 0 PWL\(0 0 1\.2u 0 1\.21u \{vddl\})\)\n", r"\g<1> " + fall + ")\n"),
        ]
    for pattern, text in replacements:
        bench, count = re.subn(pattern, lambda match, text=text: match.expand(text), bench, flags=re.S)
        if count != 1:
            raise SystemExit(f"{PULSE_BENCH}: {count} matches of {pattern!r} for run {name}")
    return bench


def stop_time(run):
    """The run's own length, else 8 us into shorting; the gap includes the anodic wake."""
    if "stop" in run:
        return run["stop"]
    cathodic, gap, anodic, _ = run["widths"]
    return CATHODIC_START + (cathodic + gap + anodic) * 1e-6 + DEAD + 8e-6


def control(run):
    traces = "i(vload) v(bot_w) v(bot_r) v(short_w) v(elec_w) v(elec_r) v(vdda) v(vddl)"
    return (".control\n"
            f"save {traces}\n"
            f"tran 20n {stop_time(run) * 1e6:.6g}u 0 50n\n"
            f"write pulse.raw {traces}\n"
            ".endc\n")


def asym_deck(name, run, bench):
    """The asymmetric pulse bench with this run's codes and widths, a period that covers the pulse, and its length."""
    first, gap, second, shorting = run["widths"]
    period = 32 + 5 + first + gap + second + 1 + shorting + 100
    lines = ([f"+     {bits(run['code'], 6)}"] + [f"+     {bits(width, 10)}" for width in run["widths"]]
             + ["+     one", f"+     {bits(run['code_b'], 6)}", "+     zero zero", f"+     {bits(1, 8)}",
                f"+     {bits(period, 16)}", "+     zero]"])
    replacements = [
        (r"\A[^\n]*\n", f"Gorvane recorded run {name}: whole channel and sequencer, {run['title']}\n"),
        (r"\* Inputs in declaration order[^\n]*\n\*[^\n]*\n", "* inputs in declaration order, most significant bit first\n"),
        (r"(Aseq \[dclk drst dchan dtrig\n)(\+[^\n]*\n){11}", r"\g<1>" + "\n".join(lines) + "\n"),
        (r"\.control\n.*\.endc\n", control(run)),
    ]
    for pattern, text in replacements:
        bench, count = re.subn(pattern, lambda match, text=text: match.expand(text), bench, flags=re.S)
        if count != 1:
            raise SystemExit(f"{ASYM_BENCH}: {count} matches of {pattern!r} for run {name}")
    return bench


def write_decks(folder, runs):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = PULSE_BENCH.read_text()
    for name, run in runs.items():
        (folder / f"{name}.sp").write_text(deck(name, run, bench))


# FIGURES
def vddl_loss(traces):
    """Load charge from the start of the vddl fall to the end of the run, share of full scale."""
    time, current, logic = traces["axis"], traces["i(vload)"], traces["v(vddl)"]
    level = 0.99 * np.max(logic)
    falling = np.nonzero(logic < level)[0]
    if falling.size == 0 or time[falling[0]] < CATHODIC_START:
        raise measure.MeasureError("vddl does not fall during the cathodic phase")
    index = falling[0]
    start = float(np.interp(level, logic[index - 1:index + 1][::-1], time[index - 1:index + 1][::-1]))
    after = measure.charge(time, current, start, float(time[-1]))
    working = np.abs(current) > 0.01 * 252e-6
    stopped = time[working][-1] if np.any(working) else start
    return {
        "after_loss_pct": [100.0 * abs(after) / measure.FULL_SCALE_CHARGE],
        "after_loss_pc": [after * 1e12],
        "stop_after_fall_us": [(stopped - start) * 1e6],
        "vddl_fall_us": [start * 1e6],
    }


# SLOW LOSS OF VDDL
FULL_SCALE_CURRENT = 252e-6
STOPPED_SHARE = 0.01
PROGRAMMED_PHASE = 50e-6
# A switch edge throws the load current past 1% for a few nanoseconds, so a stretch counts as
# conduction once it lasts this long, the stress runs' hold time.
LEAST_STRETCH = 50e-9


def phases(time, current, share=STOPPED_SHARE):
    """Start, end and sign of every stretch in which the load current stays above share of full
    scale in one direction."""
    found = []
    for sign in (1, -1):
        starts, stops = measure.stretches(sign * current > share * FULL_SCALE_CURRENT)
        found += [(float(time[start]), float(time[stop]), sign) for start, stop in zip(starts, stops)]
    return sorted(found)


def slow_loss(traces, programmed=PROGRAMMED_PHASE):
    """vddl at which the load current last falls below 1% of full scale, the longest phase and
    the load charge from the start of the vddl fall to the end of the run."""
    time, current, logic = traces["axis"], traces["i(vload)"], traces["v(vddl)"]
    # 1 mV below its value, since 1% of a slow fall is 2 us late
    level = np.max(logic) - 1e-3
    falling = np.nonzero(logic < level)[0]
    if falling.size == 0 or time[falling[0]] < CATHODIC_START:
        raise measure.MeasureError("vddl does not fall during the cathodic phase")
    start = float(time[falling[0]])
    found = [phase for phase in phases(time, current) if phase[1] - phase[0] >= LEAST_STRETCH]
    if not found:
        raise measure.MeasureError("no phase in the run")
    if found[-1][1] >= time[-1]:
        raise measure.MeasureError(f"the load current is still above {STOPPED_SHARE:.0%} of full scale at the end of the run")
    last_stop = max(stop for _, stop, _ in found)
    index = min(int(np.searchsorted(time, last_stop)) + 1, len(time) - 1)
    lengths = [stop - begin for begin, stop, _ in found]
    after = measure.charge(time, current, start, float(time[-1]))
    return {
        "vddl_at_stop_v": [float(logic[index])],
        "stop_after_fall_us": [(float(time[index]) - start) * 1e6],
        "longest_phase_us": [max(lengths) * 1e6],
        "longest_over_programmed_us": [(max(lengths) - programmed) * 1e6],
        "phases": [len(found)],
        "after_loss_pc": [after * 1e12],
        "after_loss_pct": [100.0 * abs(after) / measure.FULL_SCALE_CHARGE],
        "net_charge_pc": [measure.charge(time, current, float(time[0]), float(time[-1])) * 1e12],
    }


def pulse_run(traces):
    figures = post.pulse_figures(traces["axis"], traces["i(vload)"], traces["v(bot_w)"], traces["v(bot_r)"],
                                 traces["v(short_w)"])
    cathodic, anodic = figures["cathodic_charge_nc"][0], figures["anodic_charge_nc"][0]
    supply = float(np.max(traces["v(vdda)"]))
    electrode = np.maximum(traces["v(elec_w)"], traces["v(elec_r)"])
    peak = int(np.argmax(electrode))
    figures["residual_of_phase_pct"] = [100.0 * abs(cathodic + anodic) / abs(cathodic)]
    figures["electrode_peak_v"] = [float(electrode[peak])]
    figures["electrode_over_vdda_v"] = [float(electrode[peak]) - supply]
    figures["electrode_peak_us"] = [float(traces["axis"][peak]) * 1e6]
    return figures


def main(argv):
    if len(argv) == 3 and argv[1] == "decks":
        write_decks(argv[2], RUNS)
        return 0
    if len(argv) == 4 and argv[1] == "long-phase":
        excess = reverse_limit(argv[3])
        write_decks(argv[2], {"long_phase": long_phase_run(excess)})
        print(f"long_phase: {excess:.4g} V of excess, cathodic width {long_phase_run(excess)['widths'][0]} cycles")
        return 0
    if len(argv) == 4 and argv[1] == "long-phase-asym":
        limit = reverse_limit(argv[3], f"reverse_limit_code{SECOND_CODE}")
        run = long_phase_asym_run(limit)
        folder = Path(argv[2])
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "long_phase_asym.sp").write_text(asym_deck("long_phase_asym", run, ASYM_BENCH.read_text()))
        print(f"long_phase_asym: {run['title']}")
        return 0
    if len(argv) != 3 or argv[1] != "post" or argv[2] not in list(RUNS) + ["long_phase", "long_phase_asym", "reverse"]:
        print("usage: python3 -m benches.runs.variants decks FOLDER | long-phase FOLDER VALUES_CSV"
              " | long-phase-asym FOLDER VALUES_CSV | post RUN", file=sys.stderr)
        return 2
    folder = post.run_folder()
    if folder is None:
        return 2
    if argv[2] == "reverse":
        post.print_figures(reverse_figures({side: sweep(folder / f"reverse_{side}.txt") for side in ("w", "r")}))
        return 0
    names = ["i(vload)", "v(bot_w)", "v(bot_r)", "v(short_w)", "v(elec_w)", "v(elec_r)", "v(vdda)", "v(vddl)"]
    traces = raw.load(folder / "pulse.raw", names)
    figures = {"vddl_loss": vddl_loss, "vddl_slow_loss": slow_loss}.get(argv[2], pulse_run)(traces)
    post.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
