"""Voltages across every MOS device of the channel in the stress runs, and how long they last.

python3 -m benches.runs.stress decks FOLDER LISTING     stress decks that save the devices of LISTING
python3 -m benches.runs.stress post                     figures of the run in $SIGNOFF_DIR
python3 -m benches.runs.stress count                    devices in the listing of the run in $SIGNOFF_DIR
python3 -m benches.runs.stress table RUN_FOLDER...      tables of the design notes from the runs' devices.csv
"""

import csv
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from benches.runs import variants
from gorvane import measure, post, raw

ROOT = Path(__file__).resolve().parents[2]
POWERUP_BENCH = ROOT / "benches" / "powerup.sp"

# RATINGS
# the kit's process specification for the hv devices, gate-source at 27 C and least gate length
GATE_RATING = 3.3
RATED_LENGTH = {"hv_nmos": 0.6e-6, "hv_pmos": 0.5e-6}
STEADY_CURRENT = 1e-6
STEADY_TIME = 10e-6
STEADY_DRAIN = 1.5

# A voltage counts where it holds for the runs' longest time step. At fast_hot the bias enable edge
# threw the splitter's tail node to 9.9 V for about 10 ns in steps of 0.1 ns, with nothing in the
# channel above vdda to drive it there, so the bare peaks are kept apart as solver peaks.
HOLD = 50e-9

CELLS = {"xmonitor": "vddl_monitor", "xbias": "bias_splitter", "xdac": "current_dac", "xcore": "stim_core"}
SAVES_A_LINE = 40

# Nets between the blocks, each taken as the block that it feeds. A device of the flat extraction
# whose nets are all of this kind or unnamed goes with the block of its neighbours on an unnamed net.
FEEDS = {"ib_dac": ("current_dac", "dummies"), "ib_mirror": ("stim_core", "xmirror"),
         "ib_amp": ("stim_core", "xamp"), "a": ("stim_core", "xmirror"),
         "ok": ("vddl_monitor", "own"), "okb": ("vddl_monitor", "own")}
SUPPLIES = {"0", "vdda", "vddl"}

# RAIL EXCURSIONS
# A node counts where it stays more than RAIL_MARGIN above vdda or below vss for more than RAIL_TIME.
RAIL_MARGIN = 0.7
RAIL_TIME = 50e-9


class StressError(ValueError):
    """A listing or a run that cannot give the device figures."""


# LISTING
DEVICE = re.compile(r"^\s*\d+\s*:\s*(n\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s(.*)$")
KIND = re.compile(r"sg13g2_(hv|lv)_(nmos|pmos)_psp")


def net_place(net):
    """Block and group that a flat net's name gives (xchannel.xcore_xbridge_xshift3_out gives
    stim_core and xbridge.xshift), else None."""
    tokens = net.split(".")[-1].split("_")
    path = []
    for token in tokens[:-1]:
        if not re.fullmatch(r"x[a-z]+\d*", token):
            break
        path.append("xshift" if token.startswith("xshift") else re.sub(r"\d+$", "", token))
    if not path or path[0] not in CELLS:
        return None
    return CELLS[path[0]], ".".join(path[1:]) or "own"


@dataclass(frozen=True)
class Device:
    name: str  # n.xchannel.<path>.n<model>, as ngspice expands it
    kind: str  # hv_nmos, hv_pmos, lv_nmos or lv_pmos
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float
    place: tuple = None  # block and group of a device in a flat extraction, from its nets

    @property
    def flat(self):
        return self.name.split(".")[2] not in CELLS

    @property
    def cell(self):
        """The block, with the schematic blocks' level shifters counted as one cell of their own."""
        if self.flat:
            return (self.place or self.placed())[0]
        parts = self.name.split(".")
        if any(part.startswith("xshift") for part in parts[3:-2]):
            return "level_shifter"
        return CELLS[parts[2]]

    @property
    def group(self):
        """The instance path below the cell with array numbers dropped; in a flat extraction, the
        path that the device's nets name."""
        if self.flat:
            return (self.place or self.placed())[1]
        parts = self.name.split(".")[3:-1]
        if self.cell == "level_shifter":
            return parts[-1]
        return ".".join(re.sub(r"(?<=[a-z])\d+$", "", part) for part in parts)

    def placed(self):
        """Block and group by the nets alone: the place named most often among gate, drain and
        source, the gate's first on a tie, then a net between blocks, else None."""
        places = [net_place(net) for net in (self.gate, self.drain, self.source)]
        named = [place for place in places if place]
        if named:
            return max(named, key=named.count)
        for net in (self.gate, self.drain, self.source):
            leaf = net.split(".")[-1]
            if leaf in FEEDS:
                return FEEDS[leaf]
        return None


def place_devices(found):
    """Devices of a flat extraction with their block and group; one with no named net takes the
    place of a neighbour on an unnamed net, and one with its nets all on supplies is tied off."""
    places = {device.name: device.placed() for device in found}
    neighbours = {}
    for device in found:
        if places[device.name]:
            for net in (device.drain, device.source):
                neighbours.setdefault(net, places[device.name])
    placed = []
    for device in found:
        place = places[device.name]
        if place is None:
            inner = [net for net in (device.drain, device.source) if net.split(".")[-1] not in SUPPLIES]
            place = next((neighbours[net] for net in inner if net in neighbours), None)
        if place is None:
            if any(net.split(".")[-1] not in SUPPLIES for net in (device.drain, device.gate, device.source)):
                raise StressError(f"{device.name}: no block for its nets")
            place = ("stim_channel", "tied off")
        placed.append(replace(device, place=place))
    return placed


def _parameter(text, name, line):
    found = re.search(rf"\b{name}=\s*(\S+)", text)
    if not found:
        raise StressError(f"listing line without {name}: {line[:120]}")
    try:
        return float(found[1])
    except ValueError:
        raise StressError(f"listing line with {name}={found[1]!r}: {line[:120]}") from None


def devices(listing, top="xchannel"):
    """The MOS devices under the top instance in the text of `listing e`."""
    found = []
    for line in listing.splitlines():
        match = DEVICE.match(line)
        if not match or not match[1].startswith(f"n.{top}."):
            continue
        kind = KIND.search(match[6])
        if not kind:
            continue
        found.append(Device(match[1], f"{kind[1]}_{kind[2]}", *match.group(2, 3, 4, 5),
                            _parameter(match[7], "w", line), _parameter(match[7], "l", line)))
    if not found:
        raise StressError(f"no MOS device under {top} in the listing")
    names = [device.name for device in found]
    if len(set(names)) != len(names):
        raise StressError("a device is listed twice")
    if all(device.flat for device in found):
        found = place_devices(found)
    return found


FLOATING = re.compile(r"^\s*\d+\s*:\s*r\.\S+\.rfloat\d+\s+(\S+)", re.M)
ELEMENT = re.compile(r"^\s*\d+\s*:\s*[rcn]\.(\S+)\s+(\S+)\s+(\S+)")


def nodes(listing, found, top="xchannel"):
    """Every node of the resistors, capacitors and MOS devices under the top instance, the
    ground left out; found holds the listing's MOS devices, as devices() gives them."""
    named = set()
    for line in listing.splitlines():
        match = ELEMENT.match(line)
        if match and match[1].startswith(f"{top}."):
            # a numbered node is inside a kit device's own subcircuit (the MIM's plate behind its
            # series resistance), which ngspice does not save by name
            named.update(node for node in match.group(2, 3) if node != "0" and not node.split(".")[-1].isdigit())
    for device in found:
        named.update(node for node in (device.drain, device.gate, device.source, device.bulk) if node != "0")
    return sorted(named)


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def current(device):
    return f"@{device.name}[ids]"


def saves(found, others=()):
    """save lines for every terminal node and drain current of the devices, and the other nodes."""
    terminals = {node for device in found for node in (device.drain, device.gate, device.source, device.bulk)}
    vectors = sorted({voltage(node) for node in terminals.union(others)} - {"0"})
    vectors += [current(device) for device in found]
    return "\n".join("save " + " ".join(vectors[place:place + SAVES_A_LINE])
                     for place in range(0, len(vectors), SAVES_A_LINE))


# DECKS
def stress_control(deck, save_lines, name):
    """A deck's control block with the listing written, the devices saved and each run written."""
    control = re.search(r"^\.control\n(.*?)^\.endc\n", deck, flags=re.S | re.M)
    if not control:
        raise StressError(f"{name}: no control block")
    body = re.sub(r"^write [^\n]*\n", "", control[1], flags=re.M)
    # The bench's own saves go with the devices' ahead of each tran, because the power-up bench
    # resets before each supply order and a reset drops every save.
    own = re.findall(r"^\s*save [^\n]*\n", body, flags=re.M)
    body = re.sub(r"^\s*save [^\n]*\n", "", body, flags=re.M)
    if not re.search(r"^\s*tran ", body, flags=re.M):
        raise StressError(f"{name}: no tran line")
    # ngspice reads "$order.raw" as a variable named order.raw, so each supply order of the
    # power-up bench writes its file from an if
    orders = re.search(r"^\s*foreach order ([^\n]*)\n", body, flags=re.M)

    def run(match):
        indent = match[1]
        saves = "".join(indent + line.strip() + "\n" for line in own + save_lines.splitlines(keepends=True))
        lines = [saves, f"{indent}{match[2]}"]
        if not orders:
            lines.append(f"{indent}write stress.raw\n")
        for order in orders[1].split() if orders else []:
            lines.append(f"{indent}if $order = {order}\n{indent}  write stress{order}.raw\n{indent}end\n")
        return "".join(lines)

    body = re.sub(r"^(\s*)(tran [^\n]*\n)", run, body, flags=re.M)
    return deck[:control.start(1)] + "listing e > listing.txt\n" + body + deck[control.end(1):]


def stress_decks(listing):
    found = devices(listing)
    lines = saves(found, nodes(listing, found))
    pulse = variants.PULSE_BENCH.read_text()
    loss = variants.deck("vddl_loss", variants.RUNS["vddl_loss"], pulse)
    decks = {
        "stress_pulse": ("code 63, 50/10/50 us", pulse),
        "stress_powerup": ("either supply first", POWERUP_BENCH.read_text()),
        "stress_vddl_loss": ("code 63, vddl lost 25 us into the cathodic phase", loss),
    }
    written = {}
    for name, (title, deck) in decks.items():
        deck = stress_control(deck, lines, name)
        deck = re.sub(r"\A[^\n]*\n", f"Gorvane stress run {name}: device voltages, {title}\n", deck)
        written[name] = deck
    return written


# FIGURES
def longest(time, mask):
    """Longest stretch of time over which mask holds."""
    if not np.any(mask):
        return 0.0
    starts, stops = measure.stretches(mask)
    return float(np.max(time[stops] - time[starts]))


def total(time, mask):
    """Time over which mask holds, each step counted where both its ends hold."""
    both = mask[1:] & mask[:-1]
    return float(np.sum(np.diff(time)[both]))


def sustained(time, signal, hold=HOLD):
    """Largest level that the signal holds for at least the hold time, on a grid of a fifth of it."""
    grid = np.arange(time[0], time[-1], hold / 5)
    if len(grid) < 6:
        raise StressError("run shorter than the hold time")
    level = np.interp(grid, time, signal)
    return float(np.max(np.lib.stride_tricks.sliding_window_view(level, 6).min(axis=1)))


def device_figures(device, traces):
    """Worst voltages of one device over one run, from its traces (time under 'axis')."""
    def level(node):
        return np.zeros_like(traces["axis"]) if node == "0" else traces[voltage(node)]

    time = traces["axis"]
    gate, drain, source, bulk = (level(node) for node in (device.gate, device.drain, device.source, device.bulk))
    # source and drain swap in a switch, so the source is the lower diffusion of an NMOS and the
    # higher of a PMOS at each moment
    if device.kind.endswith("nmos"):
        gate_source = np.abs(gate - np.minimum(drain, source))
    else:
        gate_source = np.abs(np.maximum(drain, source) - gate)
    drain_source = np.abs(drain - source)
    ids = np.abs(traces[f"i({current(device)})"])
    stressed = (ids > STEADY_CURRENT) & (drain_source > STEADY_DRAIN)
    return {
        "vgs_max": sustained(time, gate_source),
        "vds_max": sustained(time, drain_source),
        "vgb_max": sustained(time, np.abs(gate - bulk)),
        "over_rating_us": total(time, gate_source > GATE_RATING) * 1e6,
        "steady_us": longest(time, stressed) * 1e6,
        "vgs_peak": float(np.max(gate_source)),
        "vds_peak": float(np.max(drain_source)),
    }


def excursions(time, traces, names, hold=RAIL_TIME, margin=RAIL_MARGIN):
    """Nodes that stay more than margin above vdda or below vss for more than hold: each with its
    side, its peak voltage, its longest such stretch and when that stretch starts."""
    supply = traces["v(vdda)"]
    found = []
    for name in names:
        level = traces[name]
        for side, beyond, excess in (("above vdda", level > supply + margin, level - supply),
                                     ("below vss", level < -margin, -level)):
            if not np.any(beyond):
                continue
            starts, stops = measure.stretches(beyond)
            lengths = time[stops] - time[starts]
            longest_stretch = int(np.argmax(lengths))
            if lengths[longest_stretch] <= hold:
                continue
            worst = int(np.argmax(np.where(beyond, excess, -np.inf)))
            found.append({"node": name[2:-1], "side": side, "peak_v": float(level[worst]),
                          "beyond_v": float(excess[worst]), "duration_us": float(lengths[longest_stretch]) * 1e6,
                          "start_us": float(time[starts[longest_stretch]]) * 1e6})
    return found


def combine(first, second):
    """Figures of two runs of one device: the larger of each, and the time above the rating added."""
    return {name: first[name] + second[name] if name == "over_rating_us" else max(first[name], second[name])
            for name in first}


def short(device):
    return device.kind in RATED_LENGTH and device.length < RATED_LENGTH[device.kind] - 1e-12


FIGURES = ["vgs_max", "vds_max", "vgb_max", "over_rating_us", "steady_us", "vgs_peak", "vds_peak"]
FIELDS = ["cell", "group", "device", "kind", "w_um", "l_um"] + FIGURES


def run_figures(folder):
    """Per-device figures of a stress run folder, from its listing and its raw files, and the
    nodes beyond a rail in each raw file."""
    folder = Path(folder)
    listing = folder / "listing.txt"
    if not listing.is_file():
        raise StressError(f"{listing}: not written")
    text = listing.read_text(errors="replace")
    found = devices(text)
    raws = sorted(folder.glob("stress*.raw"))
    if not raws:
        raise StressError(f"{folder}: no stress raw file")
    voltages = sorted({voltage(node) for node in nodes(text, found)} - {"0"})
    names = voltages + [f"i({current(device)})" for device in found]
    rows = {}
    beyond = []
    for path in raws:
        traces = raw.load(path, names)
        for device in found:
            figures = device_figures(device, traces)
            rows[device.name] = combine(rows[device.name], figures) if device.name in rows else figures
        beyond += [dict(row, raw=path.stem) for row in excursions(traces["axis"], traces, voltages)]
    # signoff ties a net that reaches no device to ground through 1e15 Ohm, as rfloat
    floating = set(FLOATING.findall(text))
    for row in beyond:
        row["floating"] = "yes" if row["node"] in floating else "no"
    devices_rows = [{"cell": device.cell, "group": device.group, "device": device.name, "kind": device.kind,
                     "w_um": device.width * 1e6, "l_um": device.length * 1e6, **rows[device.name]}
                    for device in found]
    return devices_rows, beyond


def summary(rows):
    """Figures that signoff prints for a run."""
    hv = [row for row in rows if row["kind"].startswith("hv")]
    return {
        "devices": [len(rows)],
        "vgs_max_v": [max(row["vgs_max"] for row in hv)],
        "vds_max_v": [max(row["vds_max"] for row in hv)],
        "vgb_max_v": [max(row["vgb_max"] for row in hv)],
        "gates_over_rating": [sum(row["vgs_max"] > GATE_RATING for row in hv)],
        "short_and_stressed": [sum(is_short_and_stressed(row) for row in hv)],
        "vgs_solver_peak_v": [max(row["vgs_peak"] for row in hv)],
        "vds_solver_peak_v": [max(row["vds_peak"] for row in hv)],
    }


def is_short_and_stressed(row):
    rated = RATED_LENGTH.get(row["kind"])
    return rated is not None and row["l_um"] < rated * 1e6 - 1e-6 and row["steady_us"] > STEADY_TIME * 1e6


def write_table(rows, path, fields):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fields)
        writer.writeheader()
        writer.writerows(rows)


def read_table(path):
    """Header and rows of a CSV file that a post wrote."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path}: not written")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        return reader.fieldnames, list(reader)


def write_rows(rows, path):
    write_table(rows, path, FIELDS)


def read_rows(path):
    header, rows = read_table(path)
    if not rows or set(header) != set(FIELDS):
        raise StressError(f"{path}: no device rows")
    try:
        for row in rows:
            for name in FIELDS[4:]:
                row[name] = float(row[name])
    except ValueError as error:
        raise StressError(f"{path}: {error}") from None
    return rows


EXCURSION_FIELDS = ["node", "side", "peak_v", "beyond_v", "duration_us", "start_us", "raw", "floating"]


def write_excursions(rows, path):
    write_table(rows, path, EXCURSION_FIELDS)


def read_excursions(path):
    """Rows of a nodes.csv; a file with no rows is a run with no node beyond a rail."""
    header, rows = read_table(path)
    if header != EXCURSION_FIELDS:
        raise StressError(f"{path}: header {header}")
    try:
        for row in rows:
            if row["floating"] not in ("yes", "no"):
                raise ValueError(f"floating is {row['floating']!r}")
            for name in ("peak_v", "beyond_v", "duration_us", "start_us"):
                row[name] = float(row[name])
                if not np.isfinite(row[name]):
                    raise ValueError(f"{name} is {row[name]}")
    except ValueError as error:
        raise StressError(f"{path}: {error}") from None
    return rows


# TABLES
def merged(runs):
    """Each device's worst figures over several runs, with the run that gave its largest gate voltage."""
    worst = {}
    for label, rows in runs.items():
        for row in rows:
            kept = worst.get(row["device"])
            if kept is None:
                worst[row["device"]] = dict(row, run=label)
                continue
            if row["vgs_max"] > kept["vgs_max"]:
                kept["run"] = label
            for name in FIGURES:
                kept[name] = max(kept[name], row[name])
    return list(worst.values())


def groups_of(rows):
    groups = {}
    for row in rows:
        groups.setdefault((row["cell"], row["group"], row["kind"], row["w_um"], row["l_um"]), []).append(row)
    return sorted(groups.items())


def group_table(rows):
    lines = ["| Cell | Group | Type | W/L (um) | Devices | Gate (V) | Drain-source (V) | Gate-bulk (V) "
             "| Above 3.3 V (us) | Steady, over 1.5 V (us) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for (cell, group, kind, width, length), members in groups_of(rows):
        worst = {name: max(member[name] for member in members) for name in FIGURES}
        lines.append(f"| {cell} | {group} | {kind} | {width:g}/{length:g} | {len(members)} | {worst['vgs_max']:.2f} | "
                     f"{worst['vds_max']:.2f} | {worst['vgb_max']:.2f} | {worst['over_rating_us']:.1f} | "
                     f"{worst['steady_us']:.1f} |")
    return "\n".join(lines)


def over_rating_table(rows):
    """Every group with a device whose gate passes the rating, and how many of its devices do."""
    lines = ["| Cell | Group | Type | W/L (um) | Devices above 3.3 V | Gate (V) | Above 3.3 V (us) | Under rated length |",
             "|---|---|---|---|---|---|---|---|"]
    for (cell, group, kind, width, length), members in groups_of(rows):
        above = [member for member in members if member["vgs_max"] > GATE_RATING]
        if not above:
            continue
        rated = RATED_LENGTH.get(kind)
        under = "yes" if rated is not None and length < rated * 1e6 - 1e-6 else "no"
        lines.append(f"| {cell} | {group} | {kind} | {width:g}/{length:g} | {len(above)} of {len(members)} | "
                     f"{max(member['vgs_max'] for member in above):.2f} | "
                     f"{max(member['over_rating_us'] for member in above):.1f} | {under} |")
    return "\n".join(lines)


def device_list(rows, chosen):
    lines = ["| Cell | Group | Device | Type | W/L (um) | Gate (V) | Drain-source (V) | Above 3.3 V (us) "
             "| Steady, over 1.5 V (us) | Run |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in sorted((row for row in rows if chosen(row)), key=lambda row: (row["cell"], row["group"], row["device"])):
        lines.append(f"| {row['cell']} | {row['group']} | {row['device'].split('.', 2)[2]} | {row['kind']} | "
                     f"{row['w_um']:g}/{row['l_um']:g} | {row['vgs_max']:.2f} | {row['vds_max']:.2f} | "
                     f"{row['over_rating_us']:.1f} | {row['steady_us']:.1f} | {row['run']} |")
    return "\n".join(lines)


# CAUSES OF THE NODES BEYOND A RAIL
# matched against the node's name, first match first
CAUSES = [
    (r"xmonitor_chain\d+$", "inner node of the vddl monitor's pull chain, left floating while the chain is off, which gives "
                            "the next chain device its drain's share of channel charge as that device turns on"),
    (r"\.net_[\d_]+_9$|xdac_xunit\d+_drain$", "node between a DAC unit's source device and its cascode, at 0 V in "
                                              "standby and pulled down through the source device's gate by the DAC "
                                              "gate line falling at the bias enable, until that device turns on"),
    (r"(^|_)inb$|^vddl$|^comp_hit$", "logic node at vddl while vdda is still down, vddl first"),
    (r"^elec_[wr]$", "electrode above vdda late in a long phase, as the phase limits allow"),
    (r"^floating$", "M3 pieces of the current_dac array that reach no device, each coupled mostly to the DAC's "
                    "gate line"),
]
RAW_LABELS = {"stress": "", "stress1": " vdda first", "stress2": " vddl first"}
GROUPED = 3


def cause_of(node):
    for pattern, cause in CAUSES:
        if re.search(pattern, node):
            return cause
    return "not explained"


def excursion_table(runs):
    """Each node beyond a rail, worst over the runs, and the floating wire pieces summed up in one line."""
    worst = {}
    for label, rows in runs.items():
        for row in rows:
            row = dict(row, run=label + RAW_LABELS.get(row["raw"], " " + row["raw"]))
            key = (row["node"], row["side"])
            kept = worst.get(key)
            if kept is None or row["beyond_v"] > kept["beyond_v"]:
                worst[key] = dict(row, duration_us=max(row["duration_us"], kept["duration_us"] if kept else 0.0))
            else:
                kept["duration_us"] = max(kept["duration_us"], row["duration_us"])
    # nodes of one cause, side and run go on one line once there are more than GROUPED of them
    kinds = {}
    for row in worst.values():
        cause = cause_of("floating" if row["floating"] == "yes" else row["node"])
        kinds.setdefault((cause, row["side"], row["run"]), []).append(row)
    lines = ["| Node | Side | Peak (V) | Longest stretch (us) | Starts (us) | Run | Cause |",
             "|---|---|---|---|---|---|---|"]
    for (cause, side, run), rows in sorted(kinds.items(), key=lambda item: -max(row["beyond_v"] for row in item[1])):
        rows.sort(key=lambda row: -row["beyond_v"])
        if len(rows) <= GROUPED or cause == "not explained":
            lines += [f"| {row['node'].removeprefix('xchannel.')} | {side} | {row['peak_v']:.2f} | "
                      f"{row['duration_us']:.2f} | {row['start_us']:.2f} | {run} | {cause} |" for row in rows]
            continue
        names = ", ".join(row["node"].removeprefix("xchannel.") for row in rows[:2])
        peaks = sorted(row["peak_v"] for row in rows)
        starts = [row["start_us"] for row in rows]
        lines.append(f"| {len(rows)} nodes ({names} and others) | {side} | {peaks[0]:.2f} to {peaks[-1]:.2f} | "
                     f"up to {max(row['duration_us'] for row in rows):.2f} | {min(starts):.2f} to {max(starts):.2f} | "
                     f"{run} | {cause} |")
    if len(lines) == 2:
        return f"No node passes a rail by more than {RAIL_MARGIN} V for more than {RAIL_TIME * 1e9:.0f} ns."
    return "\n".join(lines)


def tables(folders):
    runs = {f"{Path(folder).parent.name} {Path(folder).name}": read_rows(Path(folder) / "devices.csv")
            for folder in folders}
    rows = merged(runs)
    hv = [row for row in rows if row["kind"].startswith("hv")]
    above = [row for row in hv if row["vgs_max"] > GATE_RATING]
    under = [row for row in hv if row["l_um"] < RATED_LENGTH[row["kind"]] * 1e6 - 1e-6]
    stressed = [row for row in rows if is_short_and_stressed(row)]
    parts = [
        "Worst over " + ", ".join(runs) + ":",
        group_table(rows),
        f"Gates above {GATE_RATING} V: {len(above)} of {len(hv)} hv devices, {len(set(map(id, above)) & set(map(id, under)))} "
        f"of them among the {len(under)} under the rated length:",
        over_rating_table(rows),
        f"Steady conduction (over 1 uA for over 10 us) with more than 1.5 V across a device under the rated "
        f"length: {len(stressed)} devices.",
    ]
    if stressed:
        parts.append(device_list(rows, is_short_and_stressed))
    parts.append("Bare peaks, before the 50 ns hold: gate " + f"{max(row['vgs_peak'] for row in hv):.2f} V, drain-source "
                 f"{max(row['vds_peak'] for row in hv):.2f} V.")
    beyond = {f"{Path(folder).parent.name} {Path(folder).name}": read_excursions(Path(folder) / "nodes.csv")
              for folder in folders}
    parts.append(f"Nodes more than {RAIL_MARGIN} V beyond a rail for more than {RAIL_TIME * 1e9:.0f} ns:")
    parts.append(excursion_table(beyond))
    return "\n\n".join(parts)


def main(argv):
    try:
        if len(argv) == 4 and argv[1] == "decks":
            folder = Path(argv[2])
            folder.mkdir(parents=True, exist_ok=True)
            for name, deck in stress_decks(Path(argv[3]).read_text(errors="replace")).items():
                (folder / f"{name}.sp").write_text(deck)
            return 0
        if len(argv) == 2 and argv[1] in ("post", "count"):
            folder = post.run_folder()
            if folder is None:
                return 2
            if argv[1] == "count":
                listing = folder / "listing.txt"
                if not listing.is_file():
                    raise StressError(f"{listing}: not written")
                post.print_figures({"devices": [len(devices(listing.read_text(errors="replace")))]})
                return 0
            rows, beyond = run_figures(folder)
            write_rows(rows, folder / "devices.csv")
            write_excursions(beyond, folder / "nodes.csv")
            post.print_figures(dict(summary(rows), nodes_beyond_rail=[len(beyond)],
                                    worst_beyond_rail_v=[max((row["beyond_v"] for row in beyond), default=0.0)]))
            return 0
        if len(argv) >= 3 and argv[1] == "table":
            print(tables(argv[2:]))
            return 0
    except (StressError, raw.RawError, OSError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print(__doc__.strip().split("\n\n")[0], file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
