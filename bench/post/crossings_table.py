#!/usr/bin/env python3
"""Results table of `make crossings`: every figure of signoff/crossings.toml at every crossing
where its row stands (the row's corners, else every corner of the configuration).

    python3 bench/post/crossings_table.py RUN_FOLDER/report.json signoff/crossings.toml > results.md

The figures come from spec/values.csv beside the report, the limits from the configuration and
the verdict from the report. A crossing of a row with no value gets a line that says so. A
missing or garbled input ends with exit 2 and no table.
"""
import csv
import json
import math
import sys
import tomllib
from pathlib import Path

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class TableError(Exception):
    """An input is missing, garbled or does not belong to the configuration."""


def read_rows(config_path):
    """[[spec]] rows of the configuration, in its order, as dicts with min, max, stretch and
    the crossings at which the row stands."""
    path = Path(config_path)
    if not path.is_file():
        raise TableError(f"no configuration at {path}")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None
    crossings = [corner.get("name") for corner in config.get("corner", [])]
    if not crossings or not all(crossings):
        raise TableError(f"{path}: no [[corner]], or a corner without a name")
    rows = []
    for entry in config.get("spec", []):
        if "name" not in entry or "." not in entry.get("figure", ""):
            raise TableError(f"{path}: a [[spec]] row without a name or a BENCH.NAME figure")
        if "min" not in entry and "max" not in entry:
            raise TableError(f"{path}: row {entry['name']} has no limit")
        stands = entry.get("corners", crossings)
        if not stands or any(name not in crossings for name in stands):
            raise TableError(f"{path}: row {entry['name']} names a corner that is not a [[corner]]")
        rows.append({
            "name": entry["name"],
            "figure": entry["figure"],
            "min": entry.get("min"),
            "max": entry.get("max"),
            "unit": entry.get("unit", ""),
            "stretch": bool(entry.get("stretch", False)),
            "crossings": list(stands),
        })
    if not rows:
        raise TableError(f"{path} holds no [[spec]] row")
    return rows


def read_values(csv_path, known_rows):
    """{row name: [(crossing, conditions, value)]} from signoff's values.csv."""
    path = Path(csv_path)
    if not path.is_file():
        raise TableError(f"no values at {path}")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise TableError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise TableError(f"{path} line {number}: {len(line)} fields")
        name, where, text = line[0], line[1].split(), line[2]
        if name not in known_rows:
            raise TableError(f"{path} line {number}: row {name} is not in the configuration")
        if not where:
            raise TableError(f"{path} line {number}: no corner")
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path} line {number}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path} line {number}: {text}")
        values.setdefault(name, []).append((where[0], " ".join(where[1:]), value))
    return values


def read_report(report_path):
    """(verdict, {row name: (status, text)}) of the report's spec check."""
    path = Path(report_path)
    if not path.is_file():
        raise TableError(f"no report at {path}")
    try:
        report = json.loads(path.read_text())
        verdict = report["verdict"]
        items = report["checks"]["spec"]["items"]
        status = {item["name"]: (item["status"], item["text"]) for item in items}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise TableError(f"{path}: not a signoff report ({error!r})") from None
    return verdict, status


def limit_text(row):
    low, high = row["min"], row["max"]
    if low is not None and high is not None:
        return f"{low:g} .. {high:g}"
    return f"<= {high:g}" if low is None else f">= {low:g}"


def within(row, value):
    low, high = row["min"], row["max"]
    return (low is None or value >= low) and (high is None or value <= high)


def table(report_path, config_path):
    """The results as markdown lines."""
    rows = read_rows(config_path)
    verdict, status = read_report(report_path)
    values = read_values(Path(report_path).parent / "spec" / "values.csv", {row["name"] for row in rows})

    lines = [f"Verdict of the binding rows: SIGNOFF {verdict}.", "",
             "| bench | crossing | conditions | row | figure | value | limit | unit | met |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        bench, figure = row["figure"].split(".", 1)
        name = row["name"] + " (budget)" * row["stretch"]
        found = values.get(row["name"], [])
        for crossing, conditions, value in found:
            if crossing not in row["crossings"]:
                raise TableError(f"row {row['name']} has a value at {crossing}, where it does not stand")
            met = "yes" if within(row, value) else "no"
            lines.append(f"| {bench} | {crossing} | {conditions} | {name} | {figure} | {value:.5g} | "
                         f"{limit_text(row)} | {row['unit']} | {met} |")
        text = status.get(row["name"], ("", "no value in the run"))[1].replace("|", "/")
        for crossing in row["crossings"]:
            if all(where != crossing for where, _, _ in found):
                lines.append(f"| {bench} | {crossing} | | {name} | {figure} | | {limit_text(row)} | "
                             f"{row['unit']} | no value: {text} |")
    return lines


def main(argv):
    if len(argv) != 3:
        print(f"usage: {argv[0]} REPORT_JSON CONFIG", file=sys.stderr)
        return 2
    try:
        lines = table(argv[1], argv[2])
    except TableError as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
