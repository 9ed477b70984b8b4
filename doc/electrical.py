#!/usr/bin/env python3
"""Electrical table from one sign-off run.

Reads a sign-off run folder (report.json and spec/values.csv) and the configuration that made it,
and writes the datasheet's table of rows as reStructuredText, so that every figure in the table
comes from that one run. Usage:

    python3 doc/electrical.py --run build/signoff/dsm --config signoff/dsm.toml \
        --label "clean clone of commit abc1234" --out doc/electrical_dsm.rst

With --markdown-into README.md it also writes the table between the README's
<!-- results begin --> and <!-- results end --> lines (--key names other markers).
"""

import argparse
import csv
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STATUS = {"pass": "met", "fail": "missed", "warn": "reported"}
HEADINGS = ("Row", "Limit", "Figure", "Corners", "From", "Status")


class TableError(Exception):
    """A run or configuration that the table can't be made from."""


def read_config(path):
    """Return the configuration's rows by name, the included limits file's rows first."""
    path = Path(path)
    config = tomllib.loads(path.read_text())
    rows = {}
    include = config.get("include")
    if include:
        for row in tomllib.loads((ROOT / include).read_text()).get("spec", []):
            rows[row["name"]] = row
    for row in config.get("spec", []):
        rows[row["name"]] = row
    return rows


def read_values(path):
    """Return {row: [(where, value, unit)]} from a run's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no values written")
    values = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append(
                (record["where"], float(record["value"]), record["unit"]))
    return values


def read_pending(path):
    """Return the row names that the pending list holds."""
    names = set()
    for line in Path(path).read_text().splitlines():
        if line.strip():
            names.add(line.split()[0].split(":")[-1])
    return names


def unit_suffix(unit):
    """Return a unit as it follows a number, nothing for a ratio or a pass."""
    return "" if unit in ("", "1", "pass") else f" {unit}"


def limit_text(row):
    """Return the row's limit as the table prints it."""
    low, high = row.get("min"), row.get("max")
    unit = unit_suffix(row.get("unit", ""))
    if low is not None and high is not None:
        if low == -high:
            return f"±{high:g}{unit}"
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"≥ {low:g}{unit}"
    if high is not None:
        return f"≤ {high:g}{unit}"
    return "none"


def figure_text(entries):
    """Return the least and greatest figure of a row with its unit."""
    numbers = [value for _, value, _ in entries]
    unit = unit_suffix(entries[0][2])
    low, high = min(numbers), max(numbers)
    if f"{low:.4g}" == f"{high:.4g}":
        return f"{low:.4g}{unit}"
    return f"{low:.4g} to {high:.4g}{unit}"


def corners_text(entries):
    """Return the process corners that a row ran at, in the run's order."""
    seen = []
    for where, _, _ in entries:
        corner = where.split()[0].rstrip(",")
        if corner not in seen:
            seen.append(corner)
    return ", ".join(seen)


def source_text(row, drawn):
    """Return what a row's figure comes from."""
    about = row.get("about", "")
    if "(model)" in about:
        return "model"
    if "Model against transistors" in about:
        return "model and " + drawn
    return drawn


def table_rows(run, config, drawn, pending):
    """Return the run's rows as (row, limit, figure, corners, from, status), its verdict and other items."""
    run = Path(run)
    report_path = run / "report.json"
    if not report_path.is_file():
        raise TableError(f"{report_path}: no report")
    report = json.loads(report_path.read_text())
    spec = report.get("checks", {}).get("spec")
    if not spec or not spec.get("items"):
        raise TableError(f"{report_path}: no spec section")
    rows = read_config(config)
    values = read_values(run / "spec" / "values.csv")
    entries, others = [], []
    for item in spec["items"]:
        name = item["name"]
        if name not in rows:
            # Keep the run's other spec items, such as its pending checks, for the note below
            others.append(f"{name}: {item['status']}, {item['text']}")
            continue
        if name not in values:
            raise TableError(f"{run}: no values for row {name}")
        row = rows[name]
        status = STATUS.get(item["status"], item["status"])
        if status == "missed" and name in pending:
            status = "missed, pending"
        about = row.get("about", "").replace(" (transistors)", "").replace(" (model)", "")
        entries.append((f"{name}: {about}", limit_text(row), figure_text(values[name]),
                        corners_text(values[name]), source_text(row, drawn), status))
    return entries, report.get("verdict", "none"), others


def verdict_lines(verdict, others):
    """Return the lines under a table: the run's verdict and its other spec items."""
    lines = ["", f"That run's verdict for this configuration: SIGNOFF {verdict}."]
    if others:
        lines += ["Its other spec items:", ""] + [f"- {text}" for text in others]
    return lines


def table(run, config, label, drawn, pending):
    """Return the table's lines as reStructuredText."""
    entries, verdict, others = table_rows(run, config, drawn, pending)
    lines = [
        f".. Generated by doc/electrical.py from the sign-off run of {label}; do not edit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 34 12 20 12 12 10",
        "",
    ]
    for entry in [HEADINGS] + entries:
        lines.append(f"   * - {entry[0]}")
        lines += [f"     - {cell}" for cell in entry[1:]]
    return lines + verdict_lines(verdict, others) + [""]


def markdown(run, config, label, drawn, pending):
    """Return the table's lines as a Markdown table."""
    entries, verdict, others = table_rows(run, config, drawn, pending)
    lines = [f"<!-- Generated by doc/electrical.py from the sign-off run of {label}; do not edit. -->",
             "", "| " + " | ".join(HEADINGS) + " |", "|" + "---|" * len(HEADINGS)]
    lines += ["| " + " | ".join(entry) + " |" for entry in entries]
    return lines + verdict_lines(verdict, others)


def replace_between(path, key, lines):
    """Replace the lines between a file's begin and end markers of key."""
    path = Path(path)
    text = path.read_text().splitlines()
    begin, end = f"<!-- {key} begin -->", f"<!-- {key} end -->"
    if begin not in text or end not in text:
        raise TableError(f"{path}: no {begin} and {end} markers")
    first, last = text.index(begin), text.index(end)
    path.write_text("\n".join(text[:first + 1] + lines + text[last:]) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="sign-off run folder")
    parser.add_argument("--config", required=True, help="configuration of that run")
    parser.add_argument("--label", required=True, help="which run, as the table names it")
    parser.add_argument("--drawn", default="extracted first integrator",
                        help="what the transistor rows ran on")
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    parser.add_argument("--out", help="reStructuredText table file to write")
    parser.add_argument("--markdown-into", help="Markdown file whose results markers take the table")
    parser.add_argument("--key", default="results", help="marker name in the Markdown file")
    arguments = parser.parse_args(argv)
    print(f"progress: reading {arguments.run}")
    if not arguments.out and not arguments.markdown_into:
        print("error: give --out, --markdown-into or both", file=sys.stderr)
        return 1
    pending = read_pending(arguments.pending)
    try:
        if arguments.out:
            lines = table(arguments.run, arguments.config, arguments.label, arguments.drawn, pending)
            Path(arguments.out).write_text("\n".join(lines))
            print(f"progress: wrote {arguments.out}")
        if arguments.markdown_into:
            lines = markdown(arguments.run, arguments.config, arguments.label, arguments.drawn, pending)
            replace_between(arguments.markdown_into, arguments.key, lines)
            print(f"progress: wrote the {arguments.key} table into {arguments.markdown_into}")
    except (TableError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
