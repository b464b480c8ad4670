import numpy as np
import pytest

from gorvane import spread
from gorvane.spread import SpreadError


def rows(name, values, first=1):
    return [{"row": name, "where": f"tt, sample {first + index}", "value": str(value)}
            for index, value in enumerate(values)]


def test_statistics_of_known_samples():
    values = spread.samples(rows("inl", [0.1, 0.2, 0.3]) + [{"row": "inl", "where": "tt", "value": "9"}], "inl")
    mean, sigma, sample, worst = spread.statistics(values, 0.0)
    assert mean == pytest.approx(0.2, rel=1e-12)
    assert sigma == pytest.approx(0.1, rel=1e-12)
    assert (sample, worst) == ("3", 0.3)


@pytest.mark.parametrize("values", [[253.0, 248.0], [248.0, 253.0]])
def test_worst_is_farthest_from_the_centre_in_either_order(values):
    _, _, _, worst = spread.statistics(spread.samples(rows("full_scale_samples", values), "full_scale_samples"), 252.0)
    assert worst == 248.0


def test_table_gives_each_source_its_own_spread():
    data = (rows("full_scale_samples", [250.5, 254.0, 252.0]) + rows("model_full_scale_samples", [250.0, 253.7])
            + rows("zero_code", [0.9, 1.1]) + rows("model_zero_code_samples", [0.9, 1.1])
            + rows("inl", [0.1, 0.2]) + rows("model_inl_samples", [0.1, 0.25]))
    lines = spread.table(data).splitlines()
    transfer = [line for line in lines if line.startswith("| Full-scale current (uA) | transfer")][0]
    model = [line for line in lines if line.startswith("| Full-scale current (uA) | model")][0]
    assert "| 3 | 252.2 |" in transfer and transfer.endswith("| 254 | 2 |")
    assert "| 2 | 251.8 |" in model and model.endswith("| 250 | 1 |")
    assert "error" not in lines[0]


def test_table_fails_without_a_model_row():
    data = rows("full_scale_samples", [250.5, 254.0]) + rows("zero_code", [0.9, 1.1]) + rows("inl", [0.1, 0.2])
    with pytest.raises(SpreadError):
        spread.table(data)


@pytest.mark.parametrize("data", [
    rows("inl", [0.1]),
    rows("inl", [0.1, "nan"]),
    rows("inl", [0.1, "n/a"]),
    rows("inl", [0.1, 0.2]) + rows("inl", [0.3], first=2),
])
def test_garbled_samples_fail(data):
    with pytest.raises(SpreadError):
        spread.samples(data, "inl")


def test_missing_file_fails(tmp_path):
    assert spread.main(["spread", str(tmp_path / "absent.csv")]) == 1
    (tmp_path / "values.csv").write_text("row,where,value\ninl,tt,0.1\n")
    assert spread.main(["spread", str(tmp_path / "values.csv")]) == 1


# SHARES OF FULL SCALE
def share_rows(ratios, offsets):
    return (rows("model_splitter_copy_samples", [0.99, 1.01, 1.00]) + rows("model_dac_gain_samples", [31.5, 31.5, 31.5])
            + rows("model_dac_reference_gain_samples", [31.4, 31.6, 31.5]) + rows("model_sink_ratio_samples", ratios)
            + rows("model_amp_offset_samples", offsets))


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_sink_split_takes_the_offset_share_by_its_slope(order):
    # ratio = 8 x (1 + 0.005 x offset in mV) + a rest of +-0.004 that does not follow the offset
    offsets = np.array([-1.0, 0.0, 1.0, -1.0, 0.0, 1.0])[order]
    rest = np.array([0.004, -0.008, 0.004, -0.004, 0.008, -0.004])[order]
    ratios = 8 * (1 + 0.005 * offsets) + rest
    followed, remaining, slope = spread.sink_split(dict(zip("123456", ratios)), dict(zip("123456", offsets)))
    assert slope == pytest.approx(0.005, rel=1e-9)
    assert followed == pytest.approx(0.005 * np.std(offsets, ddof=1), rel=1e-9)
    assert remaining == pytest.approx(np.sqrt(np.sum(rest ** 2) / 4) / 8, rel=1e-9)


def test_shares_table_adds_the_three_shares():
    lines = spread.shares_table(share_rows([7.9, 8.0, 8.1], [-0.5, 0.0, 0.6])).splitlines()
    total = [line for line in lines if line.startswith("| Sum")][0]
    expected = np.sqrt(0.01 ** 2 + 0.0 + (0.1 / 8) ** 2) * 100
    assert f"| {expected:.3f} |" in total
    assert "| 1.000 |" in [line for line in lines if line.startswith("| Splitter")][0]


@pytest.mark.parametrize("offsets", [[0.2, 0.2, 0.2], [0.1, 0.2]])
def test_offset_that_cannot_be_fitted_fails(offsets):
    with pytest.raises(SpreadError):
        spread.shares_table(share_rows([7.9, 8.0, 8.1], offsets))


def test_shares_without_a_share_row_fail(tmp_path):
    data = [row for row in share_rows([7.9, 8.0, 8.1], [-0.5, 0.0, 0.6]) if row["row"] != "model_dac_gain_samples"]
    with pytest.raises(SpreadError):
        spread.shares_table(data)
    assert spread.main(["spread", "--shares", str(tmp_path / "absent.csv")]) == 1
