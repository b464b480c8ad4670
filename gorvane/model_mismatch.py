"""The model over unit mismatch: one sample's DAC and sink runs, and the transfer that the model predicts.

Run by signoff from the project root, once a mismatch sample: python3 -m gorvane.model_mismatch
"""

import sys
from pathlib import Path

import numpy as np

from . import measure, model, post
from .model_bench import BenchError, dac_run, run_deck, settings, table, write_deck


def sink_sweep(folder, environment):
    """Input at node A (the swept source and the DAC's own current), output, and v(b) - v(a), in A and V."""
    deck = write_deck("ratio.sp", folder / "ratio", environment)
    run_deck(deck)
    sweep = table(deck.parent / "ratio.txt", 8)
    source, dac, output = sweep[:, 0], sweep[:, 1], sweep[:, 3]
    return source + dac, output, sweep[:, 7] - sweep[:, 5]


def full_scale_gain(zero, groups, feed):
    """DAC current at code 63 over the current that feeds its ib pin."""
    return (zero + sum(groups)) / feed


def main():
    try:
        environment = settings()
        folder = Path(environment["SIGNOFF_DIR"])
        zero, groups, splitter_copy = dac_run(folder, environment)
        inputs, outputs, offsets = sink_sweep(folder, environment)
        transfer = model.Transfer.from_runs(zero, groups, inputs, outputs)
        figures = transfer.figures()
        reference_zero, reference_groups, reference = dac_run(folder, environment, "dac_reference.sp", "reference")
    except (BenchError, model.ParameterError, measure.MeasureError, OSError) as error:
        print(f"model_mismatch bench: {error}", file=sys.stderr)
        return 1

    # SHARES OF FULL SCALE
    full_scale_input = transfer.dac_current(63)
    figures |= {"dac_unit_ua": transfer.dac_groups[0] * 1e6,
                "sink_ratio_code1": transfer.ratio(transfer.dac_current(1)),
                "sink_ratio_code63": transfer.ratio(full_scale_input),
                "splitter_copy_ua": splitter_copy * 1e6,
                "dac_gain": full_scale_gain(zero, groups, splitter_copy),
                "dac_reference_gain": full_scale_gain(reference_zero, reference_groups, reference),
                "amp_offset_mv": float(np.interp(full_scale_input, inputs, offsets)) * 1e3}
    post.print_figures({name: [value] for name, value in figures.items()})
    return 0


if __name__ == "__main__":
    sys.exit(main())
