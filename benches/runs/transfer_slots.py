"""Code sources of the transfer bench, and its reference run at 3 us a code.

python3 -m benches.runs.transfer_slots bench       rewrite the transfer bench's code sources and run length
python3 -m benches.runs.transfer_slots reference   write the 3-us-a-code reference deck from the bench
python3 -m benches.runs.transfer_slots compare BENCH_RUN REFERENCE_RUN   figures of two run folders side by side
"""

import re
import sys
from pathlib import Path

from gorvane import measure, post, raw

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "transfer.sp"
REFERENCE = ROOT / "benches" / "runs" / "transfer_3us.sp"

# SLOTS
# The code follows a Gray count, so the step into a slot is the bit that flips there. After the
# 128 uA step of bit 5 the output still sits 0.035 LSB high at 0.9 us and settles with a tail of
# about 0.7 us, so the slots after the larger steps are longer.
# The first slot, with no step, takes the length of bit 0's.
BENCH_SLOT = {0: 1e-6, 1: 1e-6, 2: 1e-6, 3: 1.5e-6, 4: 2e-6, 5: 4e-6}
REFERENCE_SLOT = {bit: 3e-6 for bit in range(6)}
EDGE = 2e-9
BENCH_NOTE = """\
* One bit moves at each slot edge. A slot is 1 us, and 1.5, 2 and 4 us after a step of bit 3, 4
* and 5, because after the 128 uA step of bit 5 the output settles with a tail of about 0.7 us. The
* post reads the slots from the bit shifters' edges. A DC sweep of the code needed gmin stepping at
* every point, because each bit flips a cross-coupled level shifter. The sources are written by
* benches/runs/transfer_slots.py.
"""
REFERENCE_NOTE = """\
* One bit moves at each slot edge, 3 us a slot.
"""
PAIRS_A_LINE = 6


def flipped(index):
    """The bit that moves from step index - 1 to step index of a Gray count."""
    return (index & -index).bit_length() - 1


def slot_starts(lengths):
    """Start of each of the 64 slots and the end of the last."""
    starts = [0.0, lengths[0]]
    for index in range(1, 64):
        starts.append(starts[-1] + lengths[flipped(index)])
    return starts


def microseconds(value):
    return f"{value * 1e6:.6g}u"


def sources(lengths):
    """The six code sources, each a PWL through its own edges, and the run's length."""
    starts = slot_starts(lengths)
    lines = []
    for bit in range(6):
        points = ["0 0"]
        level = 0
        for index in range(1, 64):
            if flipped(index) != bit:
                continue
            new = 1 - level
            points.append(f"{microseconds(starts[index])} {'{vddl}' if level else 0} "
                          f"{microseconds(starts[index] + EDGE)} {'{vddl}' if new else 0}")
            level = new
        rows = [" ".join(points[place:place + PAIRS_A_LINE]) for place in range(0, len(points), PAIRS_A_LINE)]
        lines.append(f"Vcode{bit} code{bit}_drive 0 PWL({rows[0]}" + "".join(f"\n+ {row}" for row in rows[1:]) + ")")
    return "\n".join(lines) + "\n", starts[-1]


def replace(deck, lengths, note):
    block, stop = sources(lengths)
    section = "* CODE IN GRAY ORDER\n" + note + block
    deck, count = re.subn(r"^\* CODE IN GRAY ORDER\n.*?\n(?=\n)", lambda match: section, deck, flags=re.S | re.M)
    if count != 1:
        raise SystemExit(f"{BENCH}: no block of code sources")
    deck, count = re.subn(r"^tran 10n \S+ ", f"tran 10n {microseconds(stop)} ", deck, flags=re.M)
    if count != 1:
        raise SystemExit(f"{BENCH}: no tran line")
    return deck


def reference(bench):
    title = ("Gorvane transfer reference: the transfer bench at 3 us a code, written from it by "
             "benches/runs/transfer_slots.py\n")
    deck = replace(bench, REFERENCE_SLOT, REFERENCE_NOTE)
    return re.sub(r"\A[^\n]*\n", lambda match: title, deck)


def compare(bench, reference):
    """Table of the transfer figures of a bench run and a reference run, with their difference."""
    figures = [post.transfer(Path(folder)) for folder in (bench, reference)]
    lines = ["| Figure | Bench | Reference | Difference |", "|---|---|---|---|"]
    for name in figures[0]:
        first, second = figures[0][name][0], figures[1][name][0]
        lines.append(f"| {name} | {first:.5g} | {second:.5g} | {first - second:+.2g} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) == 2 and argv[1] == "bench":
        BENCH.write_text(replace(BENCH.read_text(), BENCH_SLOT, BENCH_NOTE))
        return 0
    if len(argv) == 2 and argv[1] == "reference":
        REFERENCE.write_text(reference(BENCH.read_text()))
        return 0
    if len(argv) == 4 and argv[1] == "compare":
        try:
            print(compare(argv[2], argv[3]))
        except (measure.MeasureError, raw.RawError) as error:
            print(f"transfer_slots: {error}", file=sys.stderr)
            return 1
        return 0
    print("usage: python3 -m benches.runs.transfer_slots bench | reference | compare BENCH_RUN REFERENCE_RUN",
          file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
