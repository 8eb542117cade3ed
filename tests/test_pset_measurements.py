import pytest

from test_bench_measurements import UNITS, VDD, assert_no_figure, fake_text, number, simulate

DRAIN_FIGURES = ["steady_drain_peak_v", "thick_drain_peak_v", "down_drain_peak_v", "up_drain_peak_v"]

# The start-up pulse and the thin drains' steady pulse are above every figure, so the
# figures must leave them out.
PSET = {
    "vdd": VDD, "vpa": 2.4, "pin_dbm": 0,
    "startup_peak": 9.6, "final_drain": 2.4, "thin_steady": 1.95,
}

# largest drain peak in each window in turn
DRAIN_CASES = {
    "steady_largest": {"steady_peak": 7.83, "down_peak": 7.52, "up_peak": 7.21},
    "down_largest": {"steady_peak": 7.45, "down_peak": 7.91, "up_peak": 7.62},
    "up_largest": {"steady_peak": 7.45, "down_peak": 7.12, "up_peak": 7.76},
}

THIN_LOWER = [1.31, 1.45, 1.12, 1.58, 1.27, 1.40]
THIN_FIRST = [1.62] + THIN_LOWER
THIN_LAST = THIN_LOWER + [1.71]


def pset_run(folder, drain, thin, fake=None, **changes):
    params = PSET | drain | dict(zip(UNITS, thin)) | changes
    return simulate("pset", fake or fake_text("pset"), {name: number(value) for name, value in params.items()}, folder)


@pytest.fixture(scope="module", params=list(DRAIN_CASES))
def drain_case(request, tmp_path_factory):
    drain = DRAIN_CASES[request.param]
    return drain, pset_run(tmp_path_factory.mktemp(request.param), drain, THIN_FIRST)


def test_pset_drain_peaks(drain_case):
    drain, run = drain_case
    figures = run.figures
    assert figures["steady_drain_peak_v"] == pytest.approx(drain["steady_peak"], abs=1e-6)
    assert figures["down_drain_peak_v"] == pytest.approx(drain["down_peak"], abs=1e-6)
    assert figures["up_drain_peak_v"] == pytest.approx(drain["up_peak"], abs=1e-6)
    expected = max(drain["down_peak"], drain["up_peak"])
    assert figures["thick_drain_peak_v"] == pytest.approx(expected, abs=1e-6)


def test_pset_thin_peak_largest_first(drain_case):
    assert drain_case[1].figures["thin_drain_peak_v"] == pytest.approx(max(THIN_FIRST), abs=1e-6)


def test_pset_thin_peak_largest_last(tmp_path):
    run = pset_run(tmp_path, DRAIN_CASES["down_largest"], THIN_LAST)
    assert run.figures["thin_drain_peak_v"] == pytest.approx(max(THIN_LAST), abs=1e-6)


def test_pset_last_sample_is_up(tmp_path):
    drain = DRAIN_CASES["steady_largest"]
    run = pset_run(tmp_path, drain, THIN_FIRST, final_drain=7.95)
    assert run.figures["up_drain_peak_v"] == pytest.approx(7.95, abs=1e-6)
    assert run.figures["down_drain_peak_v"] == pytest.approx(drain["down_peak"], abs=1e-6)


@pytest.mark.parametrize("unit", ["VXUM0", "VXUB3"])
def test_pset_without_unit(tmp_path, unit):
    run = pset_run(tmp_path, DRAIN_CASES["down_largest"], THIN_FIRST, fake_text("pset", remove=unit))
    assert "No. of Data Rows" in run.log
    assert_no_figure(run, ["thin_drain_peak_v"])


def test_pset_without_drain(tmp_path):
    fake = fake_text("pset", replace=("VDRAIN drain VSS", "VDRAIN switch VSS"))
    run = pset_run(tmp_path, DRAIN_CASES["down_largest"], THIN_FIRST, fake)
    assert "No. of Data Rows" in run.log
    assert_no_figure(run, DRAIN_FIGURES)
