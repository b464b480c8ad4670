import pytest

from benches.runs import transfer_slots as slots


def test_gray_steps_and_slot_starts():
    assert [slots.flipped(index) for index in (1, 2, 12, 16, 32, 63)] == [0, 1, 2, 4, 5, 0]
    bench = slots.slot_starts(slots.BENCH_SLOT)
    # 32 slots of bit 0, 16 of bit 1, 8 of bit 2 at 1 us, 4 of bit 3 at 1.5, 2 of bit 4 at 2, bit 5 at 4, and the first
    assert bench[-1] == pytest.approx(71e-6, rel=1e-12)
    assert bench[32] == pytest.approx(34e-6, rel=1e-12)
    assert bench[33] - bench[32] == pytest.approx(4e-6, rel=1e-12)
    assert slots.slot_starts(slots.REFERENCE_SLOT)[-1] == pytest.approx(192e-6, rel=1e-12)


def test_top_bit_source_has_one_edge():
    block, stop = slots.sources(slots.BENCH_SLOT)
    assert "Vcode5 code5_drive 0 PWL(0 0 34u 0 34.002u {vddl})" in block.splitlines()
    assert stop == pytest.approx(71e-6, rel=1e-12)


def test_committed_decks_are_the_generated_ones():
    bench = slots.BENCH.read_text()
    assert slots.replace(bench, slots.BENCH_SLOT, slots.BENCH_NOTE) == bench
    assert slots.REFERENCE.read_text() == slots.reference(bench)


def test_deck_without_code_sources_fails():
    with pytest.raises(SystemExit):
        slots.replace("title\n.end\n", slots.BENCH_SLOT, slots.BENCH_NOTE)


def test_compare_of_missing_runs_fails(tmp_path):
    assert slots.main(["transfer_slots", "compare", str(tmp_path / "bench"), str(tmp_path / "reference")]) == 1
