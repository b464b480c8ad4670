import pytest

from gorvane import post, raw
from gorvane.measure import MeasureError

# 252 uA for 60 us, then a ramp to 200 uA over 40 us
CHARGE = 252e-6 * 60e-6 + 0.5 * (252e-6 + 200e-6) * 40e-6


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory, ngspice_case):
    return ngspice_case("compliance_run.sp", tmp_path_factory.mktemp("compliance_run"))


def test_flag_and_charge_of_a_phase_in_compliance(run_folder):
    figures = post.compliance_run(run_folder)
    assert figures["compliance_flag"] == [1]
    assert figures["cathodic_charge_nc"] == pytest.approx([CHARGE * 1e9], rel=2e-3)


def test_flag_that_never_rises_reads_zero(run_folder, tmp_path, ngspice_case):
    text = (run_folder / "compliance_run.sp").read_text().replace("PWL(0 0 120u 0 120.01u 1.08)", "0")
    assert post.compliance_run(ngspice_case("compliance_run.sp", tmp_path, text))["compliance_flag"] == [0]


def test_truncated_run_fails(run_folder, tmp_path):
    data = (run_folder / "compliance_run.raw").read_bytes()
    (tmp_path / "compliance_run.raw").write_bytes(data[: len(data) * 2 // 3])
    with pytest.raises((raw.RawError, MeasureError)):
        post.compliance_run(tmp_path)


def test_missing_run_fails(tmp_path):
    with pytest.raises((raw.RawError, MeasureError, FileNotFoundError)):
        post.compliance_run(tmp_path)
