"""Recorded pulse runs made from the pulse bench, and their figures.

python3 -m benches.runs.variants decks FOLDER                  one deck a run into FOLDER
python3 -m benches.runs.variants long-phase FOLDER VALUES_CSV  the long-phase deck, from the h_bridge limit
python3 -m benches.runs.variants post RUN                      figures of RUN from $SIGNOFF_DIR/pulse.raw
"""

import csv
import re
import sys
from pathlib import Path

import numpy as np

from gorvane import measure, post, raw

ROOT = Path(__file__).resolve().parents[2]
PULSE_BENCH = ROOT / "benches" / "pulse.sp"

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


def reverse_limit(values):
    """The h_bridge bench's reverse_limit row at fast_hot from a values.csv that signoff wrote."""
    with open(values, newline="") as table:
        rows = csv.DictReader(table)
        found = [row for row in rows if row["row"] == "reverse_limit" and row["where"] == "fast_hot"]
    if len(found) != 1:
        raise SystemExit(f"{values}: {len(found)} reverse_limit rows at fast_hot, not one")
    return float(found[0]["value"])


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
        fall = f"{run['vddl_fall']:.4g} {{vddl}} {run['vddl_fall'] + 1e-6:.4g} 0"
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
    if len(argv) != 3 or argv[1] != "post" or argv[2] not in list(RUNS) + ["long_phase"]:
        print("usage: python3 -m benches.runs.variants decks FOLDER | long-phase FOLDER VALUES_CSV | post RUN",
              file=sys.stderr)
        return 2
    folder = post.run_folder()
    if folder is None:
        return 2
    names = ["i(vload)", "v(bot_w)", "v(bot_r)", "v(short_w)", "v(elec_w)", "v(elec_r)", "v(vdda)", "v(vddl)"]
    traces = raw.load(folder / "pulse.raw", names)
    post.print_figures(vddl_loss(traces) if argv[2] == "vddl_loss" else pulse_run(traces))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
