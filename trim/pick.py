#!/usr/bin/env python3
"""Trim code search on the quiescent supply current."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
READING_DECK = ROOT / "benches" / "iq.sp"
CODES = range(16)
UNTRIMMED_CODE = 8


def deck_target(path=READING_DECK):
    """Return the target current in uA, kept once as target_ua in the reading deck."""
    found = re.search(r"^\.param\s+target_ua\s*=\s*([0-9.]+)\s*$", Path(path).read_text(), re.M)
    if not found:
        raise SystemExit(f"{path}: no '.param target_ua = number' line")
    return float(found.group(1))


TARGET_UA = deck_target()
CODES_FILE = ROOT / "trim" / "codes.spice"
PROCESS_NAMES = {0: "tt", 1: "ss", 2: "ff"}
READING = re.compile(r"^\s*idd_ua\s*=\s*(\S+)\s*$")


class TrimError(Exception):
    """A reading or a table that the search cannot use."""


def parse_reading(text, source="reading"):
    """Return the one idd_ua value printed in a simulator log, in uA."""
    values = [match.group(1) for match in map(READING.match, text.splitlines()) if match]
    if not values:
        raise TrimError(f"{source}: no 'idd_ua = number' line")
    if len(values) > 1:
        raise TrimError(f"{source}: {len(values)} idd_ua lines, expected one")
    try:
        value = float(values[0])
    except ValueError:
        raise TrimError(f"{source}: idd_ua is not a number: {values[0]!r}") from None
    if not math.isfinite(value) or value <= 0.0:
        raise TrimError(f"{source}: idd_ua must be a positive current, got {values[0]}")
    return value


def search(read, target=TARGET_UA, log=print):
    """Pick the code whose current is nearest the target, by a walk from the untrimmed code.

    read(code) returns the current at one code. The walk steps one code at a time towards the
    target until two neighbouring codes lie on either side of it, then reads one code more past
    that pair, away from the start, so that the table's slope is checked beyond the pair. The table
    must rise with the code, so every new reading is checked against all earlier ones; a falling or
    flat pair means a reversed or non-monotonic table. A walk that reaches an end code picks it.
    Returns the picked code and a dict of the codes read.
    """
    table = {}

    def reading(code):
        value = read(code)
        table[code] = value
        log(f"code {code:2d}: {value:.3f} uA")
        codes = sorted(table)
        for lower, upper in zip(codes, codes[1:]):
            if table[upper] <= table[lower]:
                raise TrimError(
                    f"code {upper} reads {table[upper]:.3f} uA, not above code {lower} "
                    f"({table[lower]:.3f} uA): the table is reversed or not monotonic"
                )
        return value

    # Walk towards the target from the untrimmed code
    code = UNTRIMMED_CODE
    direction = 1 if reading(code) < target else -1
    while True:
        following = code + direction
        if following not in CODES:
            log(f"target {target} uA lies beyond code {code}: picking the end")
            return code, table
        crossed = (reading(following) >= target) if direction > 0 else (reading(following) < target)
        if crossed:
            break
        code = following
    below, above = sorted((code, following))

    # Check the slope one code past the pair
    beyond = following + direction
    if beyond in CODES:
        reading(beyond)
    code = below if target - table[below] <= table[above] - target else above
    return code, table


def read_table(path):
    """Read a file of 'code current_uA' lines into a dict."""
    table = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2:
            raise TrimError(f"{path}:{number}: expected 'code current_uA', got {line!r}")
        try:
            code, value = int(fields[0]), float(fields[1])
        except ValueError:
            raise TrimError(f"{path}:{number}: garbled reading {line!r}") from None
        if code not in CODES or code in table:
            raise TrimError(f"{path}:{number}: code {code} is out of range or repeated")
        if not math.isfinite(value) or value <= 0.0:
            raise TrimError(f"{path}:{number}: current must be positive, got {fields[1]}")
        table[code] = value
    return table


def table_reader(table):
    """Return a read function over a fixed table that fails on a code it lacks."""

    def read(code):
        if code not in table:
            raise TrimError(f"no reading for code {code}")
        return table[code]

    return read


def table_codes(path=CODES_FILE):
    """Return the code of each process_id in the generated trim table."""
    text = Path(path).read_text()
    pairs = re.findall(r"process_id\s*==\s*(\d+)\s*\?\s*(\d+)", text)
    if not pairs:
        raise TrimError(f"{path}: no trim_code expression")
    return {int(process): int(code) for process, code in pairs}


def write_codes(codes, readings, path=CODES_FILE):
    """Write the trim table that every bench includes."""
    lines = [
        "* Trim code table",
        "* Generated by trim/pick.py (make trim) from the trim bench at 27 C and 1.8 V; rerun it, do not edit.",
    ]
    for process in sorted(codes):
        reading = readings.get(process)
        found = f"{reading:.3f} uA against {TARGET_UA} uA" if reading else "not searched yet"
        lines.append(f"* process_id {process} ({PROCESS_NAMES[process]}): code {codes[process]}, {found}")
    expression = str(codes[0])
    for process in sorted(codes, reverse=True):
        expression = f"(process_id == {process} ? {codes[process]} : {expression})"
    lines.append(f".param trim_code = {{{expression[1:-1]}}}")
    Path(path).write_text("\n".join(lines) + "\n")


def simulator_reader(directory, header, netlist):
    """Return a read function that simulates the macro at one code through signoff's files."""
    body = READING_DECK.read_text()
    body = re.sub(r"^\.include\s+(\S+)", lambda m: f".include {ROOT / m.group(1)}", body, flags=re.M)
    title, rest = body.split("\n", 1)

    def read(code):
        deck = Path(directory) / f"code_{code:02d}.sp"
        deck.write_text(
            f"{title} at code {code}\n.include {header}\n.include {netlist}\n"
            f".param trim_code = {code}\n{rest}"
        )
        log = deck.with_suffix(".log")
        result = subprocess.run(
            ["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=directory
        )
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise TrimError(f"ngspice failed at code {code} (exit {result.returncode}); see {log}")
        errors = [line for line in result.stdout.splitlines() if re.match(r"\s*error\s*:", line, re.I)]
        if errors:
            raise TrimError(f"ngspice reported '{errors[0]}' at code {code}; see {log}")
        return parse_reading(result.stdout, str(log))

    return read


def run_bench(arguments):
    """Search on the simulated macro and print the trim figures."""
    directory = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    process = os.environ.get("SIGNOFF_PROCESS_ID")
    if not (directory and header and netlist and process):
        raise TrimError("SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_PROCESS_ID must be set")
    process = int(float(process))
    print(f"trim search at corner {os.environ.get('SIGNOFF_CORNER')}, seed {os.environ.get('SIGNOFF_SEED') or 'none'}")

    # Search from the untrimmed code, which is always read
    read = simulator_reader(directory, header, netlist)
    code, table = search(read, arguments.target)

    # Compare with the table that the benches use
    listed = table_codes(arguments.codes)
    if process not in listed:
        raise TrimError(f"{arguments.codes}: no code for process_id {process}")
    print(f"picked_code = {code}")
    print(f"picked_ua = {table[code]:.4f}")
    print(f"iq_error_pct = {100.0 * (table[code] - arguments.target) / arguments.target:.4f}")
    print(f"untrimmed_error_pct = {100.0 * (table[UNTRIMMED_CODE] - arguments.target) / arguments.target:.4f}")
    print(f"table_offset_lsb = {code - listed[process]}")


def run_table(arguments):
    """Search a table file and print the code."""
    code, _ = search(table_reader(read_table(arguments.file)), arguments.target)
    print(f"picked_code = {code}")


def run_corners(arguments):
    """Search at each process corner through signoff and write the trim table."""
    codes, readings = {}, {}
    for process, corner in PROCESS_NAMES.items():
        print(f"searching at {corner}", flush=True)
        command = ["signoff", "sim", arguments.config, "trim", "--corner", corner, "--samples", "0"]
        result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
        print(result.stdout + result.stderr, end="")
        code = re.search(r"picked_code=(\d+)", result.stdout)
        value = re.search(r"picked_ua=([0-9.eE+-]+)", result.stdout)
        # Take the picked code even where the table row misses; a failed search prints none.
        if not code or not value:
            raise TrimError(f"no picked code from '{' '.join(command)}'")
        codes[process], readings[process] = int(code.group(1)), float(value.group(1))
    write_codes(codes, readings, arguments.codes)
    print(f"wrote {arguments.codes}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--target", type=float, default=TARGET_UA, help="target current in uA")
    parser.add_argument("--codes", default=str(CODES_FILE), help="trim table file")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="search on the macro inside a signoff command bench")
    table = commands.add_parser("table", help="search a file of 'code current_uA' lines")
    table.add_argument("file")
    corners = commands.add_parser("corners", help="search at every process corner and write the table")
    corners.add_argument("--config", default="signoff/dsm.toml")
    arguments = parser.parse_args(argv)

    try:
        {"bench": run_bench, "table": run_table, "corners": run_corners}[arguments.command](arguments)
    except (TrimError, OSError) as error:
        print(f"trim error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
