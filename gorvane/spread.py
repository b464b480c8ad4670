"""Spread of the model over the mismatch samples beside the transfer bench's, from a signoff values.csv.

The model's decks and the transfer bench draw other values from the same seed, so only the
spreads are set side by side.

python3 -m gorvane.spread VALUES_CSV [VALUES_CSV ...]
python3 -m gorvane.spread --shares VALUES_CSV [VALUES_CSV ...]
"""

import csv
import re
import sys

import numpy as np

# figure, centre that the worst sample lies farthest from, unit, transfer row, model row
FIGURES = [
    ("Full-scale current", 252.0, "uA", "full_scale_samples", "model_full_scale_samples"),
    ("Output at code 0", 1.0, "uA", "zero_code", "model_zero_code_samples"),
    ("Endpoint INL", 0.0, "LSB", "inl", "model_inl_samples"),
]
SAMPLE = re.compile(r"sample (\d+)")


class SpreadError(ValueError):
    """A values file without the samples of a row."""


def samples(rows, name):
    """Value of each mismatch sample of a row, by sample number."""
    found = {}
    for row in rows:
        match = SAMPLE.search(row["where"])
        if row["row"] != name or not match:
            continue
        try:
            value = float(row["value"])
        except ValueError:
            raise SpreadError(f"row {name}, {row['where']}: {row['value']!r} is not a number") from None
        if not np.isfinite(value) or match[1] in found:
            raise SpreadError(f"row {name}, {row['where']}: not finite or given twice")
        found[match[1]] = value
    if len(found) < 2:
        raise SpreadError(f"row {name} has {len(found)} mismatch samples")
    return found


def statistics(values, centre):
    """Mean, standard deviation, and the sample farthest from the centre with its value."""
    names = list(values)
    data = np.array([values[name] for name in names])
    worst = int(np.argmax(np.abs(data - centre)))
    return float(np.mean(data)), float(np.std(data, ddof=1)), names[worst], float(data[worst])


def table(rows):
    lines = ["| Figure | Source | Samples | Mean | Std. dev. | Worst | Sample |",
             "|---|---|---|---|---|---|---|"]
    for title, centre, unit, transfer_row, model_row in FIGURES:
        for source, row in (("transfer bench", transfer_row), ("model", model_row)):
            values = samples(rows, row)
            mean, sigma, sample, worst = statistics(values, centre)
            lines.append(f"| {title} ({unit}) | {source} | {len(values)} | {mean:.4g} | {sigma:.3g} | {worst:.4g} | {sample} |")
    return "\n".join(lines)


# SHARES OF FULL SCALE
# share, row, what spreads
SHARES = [
    ("Splitter copy", "model_splitter_copy_samples", "xdacsink against xdiode"),
    ("DAC, splitter-fed", "model_dac_gain_samples", "reference pair against the 63 units"),
    ("DAC, bench reference", "model_dac_reference_gain_samples", "reference pair against the 63 units"),
    ("Sink ratio", "model_sink_ratio_samples", "M2 against M1, with the amplifier's offset"),
]


def relative_sigma(values):
    data = np.array(list(values.values()))
    return float(np.std(data, ddof=1) / abs(np.mean(data)))


def sink_split(ratios, offsets):
    """The sink ratio's relative spread that follows the amplifier's offset, and the rest, by a line fit."""
    shared = sorted(set(ratios) & set(offsets), key=int)
    if len(shared) < 3:
        raise SpreadError(f"the sink ratio and the offset share {len(shared)} samples")
    ratio = np.array([ratios[name] for name in shared])
    offset = np.array([offsets[name] for name in shared])
    if np.ptp(offset) == 0:
        raise SpreadError("the amplifier's offset is the same in every sample")
    slope, intercept = np.polyfit(offset, ratio, 1)
    rest = ratio - (slope * offset + intercept)
    mean = abs(np.mean(ratio))
    followed = abs(slope) * np.std(offset, ddof=1) / mean
    return float(followed), float(np.std(rest, ddof=2) / mean), float(slope / mean)


def shares_table(rows):
    lines = ["| Share | Devices | Samples | Mean | Std. dev. (%) |", "|---|---|---|---|---|"]
    found = {}
    for title, name, devices in SHARES:
        values = samples(rows, name)
        found[name] = relative_sigma(values)
        mean = np.mean(list(values.values()))
        lines.append(f"| {title} | {devices} | {len(values)} | {mean:.5g} | {found[name] * 100:.3f} |")
    offsets = samples(rows, "model_amp_offset_samples")
    followed, rest, slope = sink_split(samples(rows, "model_sink_ratio_samples"), offsets)
    lines.append(f"| Amplifier offset | input pair, folding sinks, PMOS mirror | {len(offsets)} | "
                 f"{np.mean(list(offsets.values())):.4g} mV | {followed * 100:.3f} ({slope * 100:.3g}% a mV) |")
    lines.append(f"| Sink ratio less offset | M2 against M1 | {len(offsets)} | | {rest * 100:.3f} |")
    total = np.sqrt(sum(found[name] ** 2 for name in ("model_splitter_copy_samples", "model_dac_gain_samples",
                                                       "model_sink_ratio_samples")))
    lines.append(f"| Sum of splitter, DAC and sink | root sum of squares | | | {total * 100:.3f} |")
    for title, name in (("Full scale, model", "model_full_scale_samples"), ("Full scale, transfer bench", "full_scale_samples")):
        if any(row["row"] == name for row in rows):
            values = samples(rows, name)
            lines.append(f"| {title} | | {len(values)} | {np.mean(list(values.values())):.5g} uA | "
                         f"{relative_sigma(values) * 100:.3f} |")
    return "\n".join(lines)


def main(argv):
    shares = len(argv) > 1 and argv[1] == "--shares"
    if shares:
        argv = argv[:1] + argv[2:]
    if len(argv) < 2:
        print("usage: python3 -m gorvane.spread [--shares] VALUES_CSV [VALUES_CSV ...]", file=sys.stderr)
        return 2
    try:
        rows = []
        for path in argv[1:]:
            with open(path, newline="") as stream:
                found = list(csv.DictReader(stream))
            if found and not {"row", "where", "value"} <= set(found[0]):
                raise SpreadError(f"{path}: no row, where and value columns")
            rows += found
        print(shares_table(rows) if shares else table(rows))
    except (OSError, SpreadError) as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
