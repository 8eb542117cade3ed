#!/usr/bin/env python3
"""Worst, mean and spread of the mismatch samples that signoff sim leaves in spec/values.csv."""

import argparse
import csv
import math
import re
import statistics
import sys
from pathlib import Path

import configuration

SAMPLE = re.compile(r"^(?P<where>.+?)[ _]sample[ _](?P<index>\d+)$")


class SummaryError(configuration.ConfigError):
    pass


def read_samples(folder):
    """(row, where, sample, value) of each sampled line; value is None where it is not a number."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise SummaryError(f"cannot read {path}: {error}")
    if not lines or not {"row", "where", "value"} <= set(lines[0]):
        raise SummaryError(f"{path} has no row, where and value columns")

    samples = []
    for line in lines:
        match = SAMPLE.match(line["where"] or "")
        if not match:
            continue
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            value = None
        if value is not None and not math.isfinite(value):
            value = None
        samples.append((line["row"], match["where"], int(match["index"]), value))
    return samples


def margin(value, row):
    """Distance inside the nearer limit, negative outside."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    if not margins:
        raise SummaryError(f"row {row['name']} has no limit")
    return min(margins)


def summarise(rows, samples, expected=None):
    groups = {}
    for name, where, index, value in samples:
        if name not in rows:
            raise SummaryError(f"row {name} is not in the configuration")
        groups.setdefault((name, where), {})[index] = value
    if not groups:
        raise SummaryError("no mismatch samples found")

    results = []
    for (name, where), by_index in groups.items():
        row = rows[name]
        values = [value for value in by_index.values() if value is not None]
        failed = len(by_index) - len(values)
        if expected is not None:
            failed += max(0, expected - len(by_index))
        outside = sum(1 for value in values if margin(value, row) < 0)
        worst = min(values, key=lambda value: margin(value, row)) if values else math.nan
        results.append({
            "bench": row["figure"].split(".")[0],
            "where": where,
            "row": name,
            "limit": limit_text(row),
            "samples": len(values),
            "worst": worst,
            "mean": statistics.fmean(values) if values else math.nan,
            "sigma": statistics.stdev(values) if len(values) > 1 else math.nan,
            "outside": outside,
            "failed": failed,
        })
    results.sort(key=lambda result: (result["bench"], result["where"], result["row"]))
    return results


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    unit = row.get("unit", "")
    return " ".join(parts) + (f" {unit}" if unit else "")


def print_table(results):
    header = ("bench", "corner", "row", "limit", "n", "worst", "mean", "sigma", "outside", "failed")
    table = [header]
    for result in results:
        table.append((
            result["bench"], result["where"], result["row"], result["limit"],
            str(result["samples"]), f"{result['worst']:.4g}", f"{result['mean']:.4g}",
            f"{result['sigma']:.3g}", str(result["outside"]), str(result["failed"]),
        ))
    widths = [max(len(line[column]) for line in table) for column in range(len(header))]
    for line in table:
        print("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="--out folders of signoff sim")
    parser.add_argument("--config", required=True, help="the configuration that was simulated")
    parser.add_argument("--samples", type=int, help="samples expected for each row and corner")
    args = parser.parse_args(argv)

    try:
        rows = configuration.rows(args.config)
        samples = [sample for folder in args.folders for sample in read_samples(folder)]
        results = summarise(rows, samples, args.samples)
    except configuration.ConfigError as error:
        print(f"mismatch_summary: {error}", file=sys.stderr)
        return 2

    print_table(results)
    outside = sum(result["outside"] for result in results)
    failed = sum(result["failed"] for result in results)
    if outside or failed:
        print(f"{outside} samples outside the limits, {failed} missing or failed")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
