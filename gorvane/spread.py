"""Spread of the model over the mismatch samples beside the transfer bench's, from a signoff values.csv.

The model's decks and the transfer bench draw other values from the same seed, so only the
spreads are set side by side.

python3 -m gorvane.spread VALUES_CSV [VALUES_CSV ...]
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


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m gorvane.spread VALUES_CSV [VALUES_CSV ...]", file=sys.stderr)
        return 2
    try:
        rows = []
        for path in argv[1:]:
            with open(path, newline="") as stream:
                found = list(csv.DictReader(stream))
            if found and not {"row", "where", "value"} <= set(found[0]):
                raise SpreadError(f"{path}: no row, where and value columns")
            rows += found
        print(table(rows))
    except (OSError, SpreadError) as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
