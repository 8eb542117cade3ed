import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import results_table  # noqa: E402

CONFIG = """
[[spec]]
name = "output_power"
figure = "pa.pout_dbm"
min = 9
unit = "dBm"
about = "Output power into 50 ohms"

[[spec]]
name = "supply_power"
figure = "pa.supply_mw"
max = 50
unit = "mW"
about = "Total supply power"

[[spec]]
name = "buffer_stability"
figure = "stability.phase_margin_deg"
min = 60
unit = "deg"
about = "Phase margin of the buffer loop"

[[spec]]
name = "model_agreement"
figure = "model.drain_eff_error_pts"
max = 4
unit = "points"
about = "Model against transistors"

[[spec]]
name = "harmonic2_stretch"
figure = "pa.h2_dbc"
max = -30
unit = "dBc"
stretch = true
about = "Second harmonic at typical"
"""

VALUES = [
    "row,where,value,unit,netlist",
    "output_power,tt,11.36952537,dBm,schematic",
    "output_power,ss_hot,11.05,dBm,schematic",
    "supply_power,tt vpa=1.8,23.479245413,mW,schematic",
    "supply_power,tt vpa=2.4,37.546424531,mW,schematic",
    "buffer_stability,ss_hot,89.7,deg,schematic",
    "harmonic2_stretch,tt,-57.49558538,dBc,schematic",
]

TABLE = [
    "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
    "|---|---|---|---|---|---|---|---|",
    "| Output power into 50 ohms | at least 9 | 11.05 | dBm | ss_hot | 11.05 | 11.37 | met on the schematic |",
    "| Total supply power | at most 50 | 37.546 | mW | tt vpa=2.4 | 23.479 | 37.546 | met on the schematic |",
    "| Phase margin of the buffer loop | at least 60 | 89.7 | deg | ss_hot | 89.7 | 89.7 | met on the schematic |",
    "| Model against transistors | at most 4 |  | points |  |  |  | not measured |",
    "| Second harmonic at typical | at most -30 | -57.496 | dBc | tt | -57.496 | -57.496 | met on the schematic (stretch) |",
]

DOCUMENT = """# Datasheet

Some text.

<!-- results table: begin -->
an old table
<!-- results table: end -->

More text.
"""

EXTRACTED = "* The cells of bench pa\n* louvra_core, extracted by the project\n.subckt louvra_core A B\n.ends\n"
SCHEMATIC = "* The cells of bench stability\n.subckt louvra_inbuf A B\n.ends\n"


@pytest.fixture
def run(tmp_path):
    (tmp_path / "louvra.toml").write_text(CONFIG)
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text("\n".join(VALUES) + "\n")
    (spec / "table.md").write_text("\n".join(TABLE) + "\n")
    for bench, where, text in (("pa", "ss_hot", EXTRACTED), ("pa", "tt_vpa_2.4", EXTRACTED),
                               ("pa", "tt", EXTRACTED), ("stability", "ss_hot", SCHEMATIC)):
        (spec / bench / where).mkdir(parents=True, exist_ok=True)
        (spec / bench / where / "cells.spice").write_text(text)
    (tmp_path / "datasheet.md").write_text(DOCUMENT)
    return tmp_path


def write(run, *extra):
    return results_table.main([str(run / "datasheet.md"), "--spec", str(run / "spec"),
                               "--config", str(run / "louvra.toml"), "--commit", "c3025d2", *extra])


def test_table_between_markers(run):
    assert write(run) == 0
    text = (run / "datasheet.md").read_text()
    assert text.startswith("# Datasheet\n\nSome text.\n\n<!-- results table: begin -->\n")
    assert text.endswith("<!-- results table: end -->\n\nMore text.\n")
    assert "an old table" not in text
    assert f"from `signoff run {run / 'louvra.toml'}` at commit c3025d2." in text
    assert "| Output power into 50 ohms | at least 9 | 11.05 | dBm | ss_hot | extracted core |" in text
    assert "| Total supply power | at most 50 | 37.55 | mW | tt vpa=2.4 | extracted core |" in text
    assert "| Phase margin of the buffer loop | at least 60 | 89.7 | deg | ss_hot | schematic |" in text
    assert "| Model against transistors | at most 4 | not measured | points |  |  |" in text
    assert "| Stretch: second harmonic at typical | at most -30 | -57.5 | dBc | tt | extracted core |" in text


def test_second_write_is_the_same(run):
    write(run)
    first = (run / "datasheet.md").read_text()
    write(run)
    assert (run / "datasheet.md").read_text() == first


@pytest.mark.parametrize("name", ["values.csv", "table.md"])
def test_missing_table_fails(run, name):
    (run / "spec" / name).unlink()
    assert write(run) == 2
    assert (run / "datasheet.md").read_text() == DOCUMENT


def test_missing_cells_fails(run):
    (run / "spec" / "pa" / "ss_hot" / "cells.spice").unlink()
    with pytest.raises(results_table.TableError, match="cells.spice"):
        results_table.results(run / "spec", results_table.configuration.rows(run / "louvra.toml"))


@pytest.mark.parametrize("value", ["11,05", "nan", ""])
def test_garbled_value_fails(run, value):
    lines = [line.replace("ss_hot,11.05,", f"ss_hot,{value},") for line in VALUES]
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(results_table.TableError):
        results_table.read_values(run / "spec")
    assert write(run) == 2


def test_tables_of_two_runs_fail(run):
    lines = [line.replace("ss_hot,11.05,", "ss_hot,10.85,") for line in VALUES]
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(results_table.TableError, match="not from one run"):
        results_table.results(run / "spec", results_table.configuration.rows(run / "louvra.toml"))


def test_unknown_row_fails(run):
    lines = [line.replace("Total supply power |", "Supply power |") for line in TABLE]
    (run / "spec" / "table.md").write_text("\n".join(lines) + "\n")
    with pytest.raises(results_table.TableError, match="Supply power"):
        results_table.results(run / "spec", results_table.configuration.rows(run / "louvra.toml"))


@pytest.mark.parametrize("document", [
    "# Datasheet\n\nNo markers.\n",
    "<!-- results table: end -->\n<!-- results table: begin -->\n",
    "<!-- results table: begin -->\n<!-- results table: begin -->\n<!-- results table: end -->\n",
], ids=["absent", "reversed", "doubled"])
def test_bad_markers_fail(run, document):
    (run / "datasheet.md").write_text(document)
    assert write(run) == 2
    assert (run / "datasheet.md").read_text() == document


def test_commit_is_checked(run):
    assert results_table.main([str(run / "datasheet.md"), "--spec", str(run / "spec"),
                               "--config", str(run / "louvra.toml"), "--commit", "latest"]) == 2
