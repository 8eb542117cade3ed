#!/usr/bin/env python3
"""Write the results table of a markdown file from the spec tables of a signoff run."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import configuration

BEGIN = "<!-- results table: begin -->"
END = "<!-- results table: end -->"
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]


class TableError(configuration.ConfigError):
    pass


def read_values(spec):
    """{row: {where: (value, netlist)}} from values.csv. A value that is not a finite number is an error."""
    path = Path(spec) / "values.csv"
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}")
    if not lines or lines[0] != VALUE_COLUMNS:
        raise TableError(f"{path} does not start with the columns {','.join(VALUE_COLUMNS)}")

    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUE_COLUMNS):
            raise TableError(f"{path}:{number} has {len(line)} fields, expected {len(VALUE_COLUMNS)}")
        row, where, word, unit, netlist = line
        try:
            value = float(word)
        except ValueError:
            raise TableError(f"{path}:{number}: '{word}' is not a number")
        if not math.isfinite(value):
            raise TableError(f"{path}:{number}: row {row} at {where} is {word}")
        values.setdefault(row, {})[where] = (value, netlist)
    return values


def read_table(spec):
    """The lines of table.md as dictionaries of its columns."""
    path = Path(spec) / "table.md"
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}")
    lines = [line for line in text.splitlines() if line.strip()]

    def cells(line):
        if not (line.startswith("|") and line.endswith("|")):
            raise TableError(f"{path}: '{line}' is not a table line")
        return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]

    if len(lines) < 2 or cells(lines[0]) != TABLE_COLUMNS:
        raise TableError(f"{path} does not start with the columns {', '.join(TABLE_COLUMNS)}")
    table = []
    for line in lines[2:]:
        found = cells(line)
        if len(found) != len(TABLE_COLUMNS):
            raise TableError(f"{path}: '{line}' has {len(found)} columns, expected {len(TABLE_COLUMNS)}")
        table.append(dict(zip(TABLE_COLUMNS, found)))
    if not table:
        raise TableError(f"{path} holds no rows")
    return table


def netlist(spec, bench, where, listed):
    """'extracted core' where the run's cells held the extracted louvra_core, else what values.csv says."""
    folder = Path(spec) / bench / re.sub(r"[^\w.+-]", "_", where)
    path = folder / "cells.spice"
    try:
        text = path.read_text(errors="replace")
    except OSError:
        raise TableError(f"no {path}, so the netlist of the run at {where} is unknown")
    if re.search(r"(?m)^\*\s*louvra_core, extracted by", text):
        return "extracted core"
    return listed


def results(spec, rows):
    """One line of the datasheet's table for each line of table.md, checked against values.csv."""
    values = read_values(spec)
    by_about = {}
    for name, row in rows.items():
        by_about.setdefault(row.get("about") or name, []).append(name)

    lines = []
    for line in read_table(spec):
        names = by_about.get(line["Row"], [])
        if len(names) != 1:
            raise TableError(f"table.md row '{line['Row']}' matches {len(names) or 'no'} rows of the "
                             "configuration")
        name = names[0]
        row = rows[name]
        title = line["Row"]
        if row.get("stretch"):
            title = "Stretch: " + (title[0].lower() + title[1:] if title[1:2].islower() else title)
        if not line["Worst"]:
            if name in values:
                raise TableError(f"row {name} has values in values.csv and none in table.md")
            lines.append([title, line["Limit"], "not measured", line["Unit"], "", ""])
            continue

        measured = values.get(name, {})
        if line["Where"] not in measured:
            raise TableError(f"row {name}: values.csv has no value at '{line['Where']}', "
                             "where table.md has the worst")
        value, listed = measured[line["Where"]]
        try:
            printed = float(line["Worst"])
        except ValueError:
            raise TableError(f"row {name}: worst value '{line['Worst']}' in table.md is not a number")
        if not math.isclose(printed, value, rel_tol=1e-4, abs_tol=1e-12):
            raise TableError(f"row {name}: table.md gives {line['Worst']} and values.csv {value:g}, "
                             "so they are not from one run")
        bench = str(row.get("figure", "")).split(".")[0]
        if not bench:
            raise TableError(f"row {name} names no figure in the configuration")
        source = netlist(spec, bench, line["Where"], listed)
        if bench == "model":
            source = f"model bench, {source}"
        lines.append([title, line["Limit"], f"{value:.4g}", line["Unit"], line["Where"], source])
    return lines


def render(lines, config, version):
    text = ["", f"Generated by scripts/results_table.py from `signoff run {config}` at commit {version}.",
            "", "| Row | Limit | Worst | Unit | Where | Netlist |", "|---|---|---|---|---|---|"]
    text += ["| " + " | ".join(cell.replace("|", r"\|") for cell in line) + " |" for line in lines]
    return text + [""]


def replace_block(text, block, name="the file"):
    lines = text.split("\n")
    begins = [index for index, line in enumerate(lines) if line.strip() == BEGIN]
    ends = [index for index, line in enumerate(lines) if line.strip() == END]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise TableError(f"{name} needs exactly one line '{BEGIN}' followed by one line '{END}'")
    return "\n".join(lines[:begins[0] + 1] + block + lines[ends[0]:])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("document", help="markdown file holding the results table markers")
    parser.add_argument("--spec", default="build/signoff/louvra/spec", help="spec folder of the signoff run")
    parser.add_argument("--config", default="signoff/louvra.toml", help="configuration of the run")
    parser.add_argument("--commit", required=True, help="commit that the run was made from")
    args = parser.parse_args(argv)

    if not re.fullmatch(r"[0-9a-f]{7,40}(\+changes)?", args.commit):
        print(f"results_table: '{args.commit}' is not a commit", file=sys.stderr)
        return 2
    try:
        lines = results(args.spec, configuration.rows(args.config))
        try:
            text = Path(args.document).read_text()
        except OSError as error:
            raise TableError(f"cannot read {args.document}: {error.strerror}")
        block = render(lines, args.config, args.commit)
        Path(args.document).write_text(replace_block(text, block, args.document))
    except configuration.ConfigError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 2
    print(f"results_table: {len(lines)} rows written to {args.document}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
