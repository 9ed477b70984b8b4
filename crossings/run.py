#!/usr/bin/env python3
"""Crossing runs of each block's shortest bench."""

import argparse
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
OUT = ROOT / "build" / "crossings"

# Shortest bench of each block
BENCHES = [
    ("bias generator and trim reading", "iq"),
    ("clock generator and quantizer", "clkq"),
    ("decision path", "decide"),
    ("first integrator", "settle"),
    ("second integrator and feedforward sum", "step2"),
    ("power-down", "pd"),
    ("whole modulator at +-0.5 FS", "dc"),
]

# Input common mode at the ends of its range, typical corner
INPUT_COMMON_MODES = [0.775, 0.825]


def crossing_corners():
    """Return the crossing corners, in file order, as (name, vdd, temp)."""
    config = tomllib.loads((ROOT / CONFIG).read_text())
    return [(corner["name"], corner["vdd"], corner["temp"]) for corner in config["corner"]]


def cases():
    """List every run as (case name, bench, block, signoff sim arguments)."""
    runs = []
    for corner, vdd, temp in crossing_corners():
        for block, bench in BENCHES:
            arguments = ["--corner", corner, "--at", f"temp={temp}", "--at", f"vdd={vdd}"]
            if bench == "dc":
                arguments += ["--at", "vin=-0.5,0.5"]
            runs.append((f"{bench}.{corner}", bench, block, arguments))
    for common_mode in INPUT_COMMON_MODES:
        arguments = ["--corner", "tt", "--at", "vin=-0.5,0.5", "--at", f"vin_cm={common_mode}"]
        runs.append((f"dc.tt.cm{common_mode}", "dc", "whole modulator, input common mode", arguments))
    return runs


def run_case(case):
    """Run one case in its own folder and return its printed figures and rows."""
    name, bench, block, arguments = case
    out = OUT / name
    command = ["signoff", "sim", CONFIG, bench, "--samples", "0", "-j", "2", "--out", str(out.relative_to(ROOT))]
    command += arguments
    print(f"crossings: start {name}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{name}.log").write_text(result.stdout + result.stderr)
    lines = result.stdout.splitlines()
    figures = [line for line in lines if line.startswith(f"{bench} ")]
    rows = [line for line in lines if line.startswith("row ")]
    # A missed row still ran: signoff sim exits 1 for it, and only a missing figure line means
    # that a simulation did not run.
    expected = 2 if "vin=-0.5,0.5" in arguments else 1
    ran = len(figures) >= expected and not any("exited with" in line or line.lower().startswith("error") for line in lines)
    missed = [line for line in rows if line.startswith("row ") and ", missed " in line]
    state = "ran" if ran else "FAILED TO RUN"
    print(f"crossings: done {name} ({state}, {len(missed)} rows missed)", flush=True)
    return name, block, " ".join(command), ran, figures, rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3, help="cases at once, two cores each")
    parser.add_argument("--only", nargs="*", help="bench names to run")
    options = parser.parse_args()

    # Run the cases
    OUT.mkdir(parents=True, exist_ok=True)
    selected = [case for case in cases() if not options.only or case[1] in options.only]
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        results = list(pool.map(run_case, selected))

    # Write the summary
    report = ["# Crossing runs", ""]
    failed = 0
    for name, block, command, ran, figures, rows in results:
        report.append(f"## {name}: {block}")
        report.append(f"    {command}")
        if not ran:
            failed += 1
            report.append("    did not run: see its log")
        report += [f"    {line}" for line in figures + rows]
        report.append("")
    summary = OUT / "summary.md"
    summary.write_text("\n".join(report))
    print("\n".join(report))
    print(f"crossings: {len(results) - failed} of {len(results)} cases ran; summary in {summary}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
