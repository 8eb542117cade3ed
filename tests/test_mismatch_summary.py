import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import mismatch_summary  # noqa: E402

CONFIG = """
[[spec]]
name = "peak_mismatch"
figure = "burst.peak_v"
max = 2.5
unit = "V"
samples = 30

[[spec]]
name = "margin_mismatch"
figure = "stability.margin_deg"
min = 60
unit = "deg"
samples = 30
"""


def write_run(folder, lines):
    (folder / "spec").mkdir(parents=True)
    text = "row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines)
    (folder / "spec" / "values.csv").write_text(text)
    return folder


@pytest.fixture
def config(tmp_path):
    path = tmp_path / "mismatch.toml"
    path.write_text(CONFIG)
    return str(path)


def summary(config, folder, expected=None):
    rows = mismatch_summary.configuration.rows(config)
    return mismatch_summary.summarise(rows, mismatch_summary.read_samples(folder), expected)


def test_known_answer(config, tmp_path):
    folder = write_run(tmp_path / "run", [
        "peak_mismatch,tt,1.9,V,schematic",
        "peak_mismatch,tt sample 1,1,V,schematic",
        "peak_mismatch,tt sample 2,3,V,schematic",
        "peak_mismatch,tt sample 3,2,V,schematic",
    ])
    [result] = summary(config, folder)
    assert result["bench"] == "burst" and result["where"] == "tt"
    assert result["samples"] == 3
    assert result["worst"] == 3
    assert result["mean"] == pytest.approx(2)
    assert result["sigma"] == pytest.approx(1)
    assert result["outside"] == 1


@pytest.mark.parametrize("row, where, values, worst", [
    ("margin_mismatch", "ss_cold", (61, 75), 61),
    ("margin_mismatch", "ss_cold", (75, 61), 61),
    ("peak_mismatch", "tt", (2.4, 1.0), 2.4),
    ("peak_mismatch", "tt", (1.0, 2.4), 2.4),
], ids=["minimum", "minimum reversed", "maximum", "maximum reversed"])
def test_worst_in_both_orders(config, tmp_path, row, where, values, worst):
    folder = write_run(tmp_path / "run", [
        f"{row},{where} sample {index + 1},{value},unit,schematic" for index, value in enumerate(values)
    ])
    [result] = summary(config, folder)
    assert result["worst"] == worst and result["outside"] == 0


def test_corners_kept_apart(config, tmp_path):
    folder = write_run(tmp_path / "run", [
        "margin_mismatch,ss_cold sample 1,70,deg,schematic",
        "margin_mismatch,ff_cold sample 1,90,deg,schematic",
    ])
    results = summary(config, folder)
    assert [(result["where"], result["worst"]) for result in results] == [
        ("ff_cold", 90), ("ss_cold", 70)]


def test_garbled_value_counts_as_failed(config, tmp_path):
    folder = write_run(tmp_path / "run", [
        "peak_mismatch,tt sample 1,1.5,V,schematic",
        "peak_mismatch,tt sample 2,nan,V,schematic",
        "peak_mismatch,tt sample 3,,V,schematic",
    ])
    [result] = summary(config, folder)
    assert result["samples"] == 1 and result["failed"] == 2


def test_missing_samples_count_as_failed(config, tmp_path):
    folder = write_run(tmp_path / "run", ["peak_mismatch,tt sample 1,1.5,V,schematic"])
    [result] = summary(config, folder, expected=3)
    assert result["failed"] == 2
    assert math.isnan(result["sigma"])


def test_no_samples_fails(config, tmp_path):
    folder = write_run(tmp_path / "run", ["peak_mismatch,tt,1.5,V,schematic"])
    with pytest.raises(mismatch_summary.SummaryError):
        summary(config, folder)


def test_missing_file_fails(config, tmp_path):
    with pytest.raises(mismatch_summary.SummaryError):
        mismatch_summary.read_samples(tmp_path / "absent")


def test_garbled_header_fails(config, tmp_path):
    (tmp_path / "run" / "spec").mkdir(parents=True)
    (tmp_path / "run" / "spec" / "values.csv").write_text("a;b;c\n1;2;3\n")
    with pytest.raises(mismatch_summary.SummaryError):
        mismatch_summary.read_samples(tmp_path / "run")


def test_unknown_row_fails(config, tmp_path):
    folder = write_run(tmp_path / "run", ["other_row,tt sample 1,1.5,V,schematic"])
    with pytest.raises(mismatch_summary.SummaryError):
        summary(config, folder)


def test_exit_status(config, tmp_path):
    passing = write_run(tmp_path / "pass", ["peak_mismatch,tt sample 1,1.5,V,schematic"])
    failing = write_run(tmp_path / "fail", ["peak_mismatch,tt sample 1,3.5,V,schematic"])
    assert mismatch_summary.main(["--config", config, str(passing)]) == 0
    assert mismatch_summary.main(["--config", config, str(failing)]) == 1
    assert mismatch_summary.main(["--config", config, str(tmp_path / "absent")]) == 2
