"""The model's command bench: block runs for its parameters, then the channel on transistors to compare.

Run by signoff from the project root: python3 -m gorvane.model_bench
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, model, post, raw

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
DRIVE = ROOT / "benches" / "channel_drive.sp"
CODES = (8, 32, 63)
ASYMMETRIC = (63, 25)  # first and second code of the asymmetric run, anodic first
PARAMETER_FILE = "model_parameters.json"
NOISE_POINT = 1e3  # Hz, for the printed density

# Lines of an ngspice log that void its results. Redefined subcircuits (level_shifter comes twice
# in the netlist) are only warnings.
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|doAnalyses:|"
                     r"not available or has zero length|no such vector|unable to open|could not find|"
                     r"unknown (model|subckt|device)", re.I)
PRINTED = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


class BenchError(RuntimeError):
    """A simulation that failed, or a figure that it cannot give."""


# ENVIRONMENT
def settings():
    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    # signoff's start-up file loads the kit's OSDI models and sets one thread
    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise BenchError("SPICE_USERINIT_DIR not set, so ngspice would start without the kit's models")
    found = {name: os.environ[name] for name in needed}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(found[name]).is_file():
            raise BenchError(f"{name} names no file: {found[name]}")
    try:
        found["SIGNOFF_VDD"] = float(found["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {found['SIGNOFF_VDD']}") from None
    return found


# DECKS
def buffers():
    """The control buffers of benches/channel_drive.sp, in their order."""
    lines = [line for line in DRIVE.read_text().splitlines() if line.startswith("Xbuf_")]
    if len(lines) != 15:
        raise BenchError(f"{DRIVE} holds {len(lines)} control buffers, not 15")
    return "\n".join(lines)


def level_resistor(netlist):
    """Instance name of the DAC's rhigh, which extraction renames, in the netlist's current_dac."""
    inside = False
    names = []
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "current_dac"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX" and "rhigh" in words[1:]:
            names.append(words[0].lower())
    if len(names) != 1:
        raise BenchError(f"current_dac holds {len(names)} rhigh resistors, not 1")
    return names[0]


def write_deck(template, folder, environment, code=None):
    text = (DECKS / template).read_text()
    tokens = {"$HEADER": environment["SIGNOFF_HEADER"], "$NETLIST": environment["SIGNOFF_NETLIST"], "$ROOT": str(ROOT),
              "$BUFFERS": buffers()}
    if "$RHIGH" in text:
        tokens["$RHIGH"] = level_resistor(Path(environment["SIGNOFF_NETLIST"]).read_text())
    if code is not None:
        tokens["$CODE"] = str(code)
    for token, value in tokens.items():
        text = text.replace(token, value)
    left = re.search(r"\$(HEADER|NETLIST|ROOT|CODE|BUFFERS|RHIGH)\b", text)
    if left:
        raise BenchError(f"{template}: {left[0]} has no value")
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / template
    deck.write_text(text)
    return deck


def run_deck(deck):
    """Run one deck in its folder and return its log, or fail on any error that the log shows."""
    log = deck.with_suffix(".log")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    failures = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if failures:
        raise BenchError(f"{deck.name}: {failures[0]}; see {log}")
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {deck.name}; see {log}")
    return text


def printed(text, names, deck):
    found = {}
    for name, value in PRINTED.findall(text):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            continue
    missing = [name for name in names if name not in found or not np.isfinite(found[name])]
    if missing:
        raise BenchError(f"{deck} printed no value for {', '.join(missing)}")
    return {name: found[name] for name in names}


def table(path, columns):
    if not path.is_file():
        raise BenchError(f"{path}: not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if data.shape[1] != columns or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: expected {columns} finite columns, got shape {data.shape}")
    return data


# BLOCK RUNS
def dac_run(folder, environment, template="dac.sp", feed="splitter_copy"):
    """DAC current at code 0, each bit group's current above it, and the current that feeds ib."""
    deck = write_deck(template, folder / Path(template).stem, environment)
    names = ["dac_zero", feed] + [f"dac_bit{bit}" for bit in range(6)]
    found = printed(run_deck(deck), names, deck.name)
    groups = [found[f"dac_bit{bit}"] - found["dac_zero"] for bit in range(6)]
    if min(groups) <= 0:
        raise BenchError(f"DAC group currents {groups} are not all positive")
    if found[feed] <= 0:
        raise BenchError(f"{deck.name}: the DAC's feed is {found[feed]} A, not positive")
    return found["dac_zero"], groups, found[feed]


def sink_run(folder, environment):
    deck = write_deck("sink.sp", folder / "sink", environment)
    names = [f"{kind}_{code}" for code in (0, 8, 63) for kind in ("dac", "out", "node_a")]
    found = printed(run_deck(deck), names + ["shorting_current", "shorting_voltage"], deck.name)

    # mirror gain and offset through the three points
    dac = np.array([found[f"dac_{code}"] for code in (0, 8, 63)])
    out = np.array([found[f"out_{code}"] for code in (0, 8, 63)])
    if not dac[0] < dac[1] < dac[2]:
        raise BenchError(f"DAC currents in the channel do not rise with the code: {dac}")
    gain, offset = np.polyfit(dac, out, 1)

    # shorting path: the source drives 100 mV into elec_r, so its current is negative
    if found["shorting_current"] >= 0 or found["shorting_voltage"] <= 0:
        raise BenchError(f"shorting point gave {found['shorting_current']} A at {found['shorting_voltage']} V")
    shorting = found["shorting_voltage"] / -found["shorting_current"]

    # output characteristic, normalised at the reference headroom
    sweep = table(deck.parent / "output.txt", 4)
    order = np.argsort(sweep[:, 1])
    headroom, current = sweep[order, 1], sweep[order, 3]
    if np.any(np.diff(headroom) <= 0):
        raise BenchError("output sweep headroom does not rise")
    reference = float(np.interp(model.REFERENCE_HEADROOM, headroom, current))
    if reference <= 0:
        raise BenchError("no output current at the reference headroom")
    shape = np.maximum(current, 0.0) / reference  # clears the few pA of the shunts at zero headroom

    # noise, with the DAC's rhigh level shift checked for noise of its own
    noise = table(deck.parent / "noise.txt", 4)
    frequency, density, rhigh = noise[:, 0], noise[:, 1], noise[:, 3]
    if np.any(density <= 0):
        raise BenchError("output noise density is not positive at every frequency")
    if np.any(rhigh <= 0):
        raise BenchError("the DAC's rhigh resistor makes no noise in .noise")

    records = {
        "sink_points": {str(code): {"dac_a": found[f"dac_{code}"], "out_a": found[f"out_{code}"],
                                    "node_a_v": found[f"node_a_{code}"]} for code in (0, 8, 63)},
        "mirror_fit_residual_a": (out - (gain * dac + offset)).tolist(),
        "current_at_reference_a": reference,
        "rhigh_noise_at_1khz_a_rthz": float(np.interp(NOISE_POINT, frequency, rhigh)),
    }
    return {"gain": float(gain), "offset": float(offset), "shorting": float(shorting), "headroom": headroom,
            "shape": shape, "frequency": frequency, "density": density, "records": records}


# TRANSISTOR PHASES
def phase_run(folder, environment, code):
    deck = write_deck("phase.sp", folder / f"phase_code{code}", environment, code)
    run_deck(deck)
    traces = raw.load(deck.parent / "phase.raw", ["i(vload)", "v(top_r)", "v(bot_w)"])
    time, current = traces["axis"], traces["i(vload)"]
    wake = post.first_after(post.edges(time, traces["v(bot_w)"]), 0, "wake")
    start = post.first_after(post.edges(time, traces["v(top_r)"]), wake, "phase start")
    end = post.first_after(post.edges(time, traces["v(top_r)"], rising=False), start, "phase end")
    bottom_end = post.first_after(post.edges(time, traces["v(bot_w)"], rising=False), start, "bot_w fall")
    if abs(bottom_end - end) > post.tolerance(time, end):
        raise measure.MeasureError(f"bot_w falls at {bottom_end:.6g} s, apart from top_r at {end:.6g} s")
    charge = measure.charge(time, current, wake - 0.5e-6, time[-1])
    return charge, end - start


def asym_run(folder, environment):
    """Net charge of the asymmetric run on transistors, and the widths of its two phases."""
    deck = write_deck("asym.sp", folder / "asym", environment)
    run_deck(deck)
    traces = raw.load(deck.parent / "asym.raw", ["i(vload)", "v(top_w)", "v(top_r)", "v(bot_w)", "v(bot_r)"])
    time, current = traces["axis"], traces["i(vload)"]

    def rise(name, after, what):
        return post.first_after(post.edges(time, traces[name]), after, what)

    def fall(name, after, what):
        return post.first_after(post.edges(time, traces[name], rising=False), after, what)

    wake = rise("v(bot_r)", 0, "first wake")
    first_start = rise("v(top_w)", wake, "first phase start")
    first_end = fall("v(bot_r)", first_start, "first phase end")
    second_start = rise("v(top_r)", first_end, "second phase start")
    second_end = fall("v(top_r)", second_start, "second phase end")
    if rise("v(bot_w)", wake, "second wake") > second_start:
        raise measure.MeasureError("bot_w rises after the second phase starts")
    if abs(fall("v(bot_w)", second_start, "bot_w fall") - second_end) > post.tolerance(time, second_end):
        raise measure.MeasureError("bot_w and top_r do not fall together at the end of the second phase")

    split = 0.5 * (first_end + second_start)
    first = measure.charge(time, current, wake - 0.5e-6, split)
    second = measure.charge(time, current, split, float(time[-1]))
    if not first > 0 > second:
        raise measure.MeasureError(f"phase charges {first:.4g} C and {second:.4g} C are not anodic then cathodic")
    return first, second, first_end - first_start, second_end - second_start


def main():
    try:
        environment = settings()
        folder = Path(environment["SIGNOFF_DIR"])
        zero, groups, _ = dac_run(folder, environment)
        sink = sink_run(folder, environment)
        parameters = model.Parameters(
            corner=environment["SIGNOFF_CORNER"], vdda=environment["SIGNOFF_VDD"], dac_groups=tuple(groups),
            dac_zero=zero, mirror_gain=sink["gain"], mirror_offset=sink["offset"], headroom=sink["headroom"],
            shape=sink["shape"], shorting_resistance=sink["shorting"], noise_frequency=sink["frequency"],
            noise_density=sink["density"])
        path = folder / PARAMETER_FILE
        model.save_parameters(parameters, path, sink["records"])
        channel = model.Channel(model.load_parameters(path))

        figures = {"charge_error_pct": []}
        for code in CODES:
            transistors, width = phase_run(folder, environment, code)
            predicted = channel.phase(code, width, model.CATHODIC, 0.0).charge
            if transistors * predicted <= 0:
                raise measure.MeasureError(f"code {code}: model and transistors disagree in sign")
            figures["charge_error_pct"].append(abs(predicted - transistors) / measure.FULL_SCALE_CHARGE * 100)
            figures[f"transistor_code{code}_nc"] = [abs(transistors) * 1e9]
            figures[f"model_code{code}_nc"] = [abs(predicted) * 1e9]
            figures[f"width_code{code}_us"] = [width * 1e6]

        first, second, first_width, second_width = asym_run(folder, environment)
        _, _, predicted = model.asymmetric_pulse(channel, ASYMMETRIC[0], first_width, ASYMMETRIC[1], second_width)
        transistors = first + second
        figures |= {
            "asym_residual_error_pct": [abs(predicted.total - transistors) / measure.FULL_SCALE_CHARGE * 100],
            "asym_transistor_residual_pct": [transistors / measure.FULL_SCALE_CHARGE * 100],
            "asym_model_residual_pct": [predicted.total / measure.FULL_SCALE_CHARGE * 100],
            "asym_model_keep_alive_pct": [predicted.keep_alive / measure.FULL_SCALE_CHARGE * 100],
            "asym_model_dac_pct": [predicted.dac / measure.FULL_SCALE_CHARGE * 100],
            "asym_model_load_pct": [predicted.load / measure.FULL_SCALE_CHARGE * 100],
            "asym_first_nc": [first * 1e9],
            "asym_second_nc": [second * 1e9],
            "asym_first_width_us": [first_width * 1e6],
            "asym_second_width_us": [second_width * 1e6],
        }
    except (BenchError, model.ParameterError, measure.MeasureError, raw.RawError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    loaded = channel.parameters
    figures |= {
        "mirror_gain": [loaded.mirror_gain],
        "gain_error_pct": [loaded.gain_error * 100],
        "zero_code_ua": [loaded.mirror_offset * 1e6],
        "dac_unit_ua": [loaded.dac_groups[0] * 1e6],
        "dac_full_scale_ua": [loaded.dac_current(63) * 1e6],
        "full_scale_at_1v_ua": [loaded.set_current(63) * 1e6],
        "shorting_ohm": [loaded.shorting_resistance],
        "noise_estimate_pa_rthz": [float(np.interp(NOISE_POINT, loaded.noise_frequency, loaded.noise_density)) * 1e12],
        "charge_noise_estimate_pc": [model.charge_noise(loaded, 50e-6) * 1e12],
    }
    post.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
