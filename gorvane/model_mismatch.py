"""The model over unit mismatch: one sample's DAC and sink runs, and the transfer that the model predicts.

Run by signoff from the project root, once a mismatch sample: python3 -m gorvane.model_mismatch
"""

import sys
from pathlib import Path

from . import measure, model, post
from .model_bench import BenchError, dac_run, run_deck, settings, table, write_deck


def sink_sweep(folder, environment):
    """Input at node A (the swept source and the DAC's own current) and output, both in A."""
    deck = write_deck("ratio.sp", folder / "ratio", environment)
    run_deck(deck)
    sweep = table(deck.parent / "ratio.txt", 4)
    source, dac, output = sweep[:, 0], sweep[:, 1], sweep[:, 3]
    return source + dac, output


def main():
    try:
        environment = settings()
        folder = Path(environment["SIGNOFF_DIR"])
        zero, groups = dac_run(folder, environment)
        transfer = model.Transfer.from_runs(zero, groups, *sink_sweep(folder, environment))
        figures = transfer.figures()
    except (BenchError, model.ParameterError, measure.MeasureError, OSError) as error:
        print(f"model_mismatch bench: {error}", file=sys.stderr)
        return 1
    figures |= {"dac_unit_ua": transfer.dac_groups[0] * 1e6,
                "sink_ratio_code1": transfer.ratio(transfer.dac_current(1)),
                "sink_ratio_code63": transfer.ratio(transfer.dac_current(63))}
    post.print_figures({name: [value] for name, value in figures.items()})
    return 0


if __name__ == "__main__":
    sys.exit(main())
