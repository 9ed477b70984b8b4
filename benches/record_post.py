#!/usr/bin/env python3
"""Record file and figures from the record bench."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "loop"))

import spectrum  # noqa: E402

SETUP_KEYS = ("supply_v", "settle_cycles", "total_cycles", "tone_hz", "amplitude_fs", "clock_hz")
FIGURE = re.compile(r"^record_(\w+) = (\S+)\s*$")


def read_setup(log_path):
    """Return the record setup that the deck printed in its log."""
    setup = {}
    for line in Path(log_path).read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in SETUP_KEYS:
            setup[match.group(1)] = float(match.group(2))
    missing = [key for key in SETUP_KEYS if key not in setup]
    if missing:
        raise spectrum.RecordError(f"{log_path}: the deck printed no {', '.join(missing)}")
    return setup


def read_samples(path, rows_needed):
    """Return bs, x1p and x1n on the grid of an eighth of the period."""
    path = Path(path)
    if not path.is_file():
        raise spectrum.RecordError(f"{path}: no samples written")
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 6 or table.shape[0] < rows_needed:
        raise spectrum.RecordError(f"{path}: {table.shape} samples, expected 6 columns and {rows_needed} rows")
    return table[:, 1], table[:, 3], table[:, 5]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print("progress: reading the record samples")
    setup = read_setup(folder / "run.log")
    settle = int(round(setup["settle_cycles"]))
    cycles = int(round(setup["total_cycles"]))
    total = settle + cycles
    bs, x1p, x1n = read_samples(folder / "record_samples.txt", 8 * (total + 1) + 5)

    # Sample each cycle's bit at the next clk rise and x1 across its integrating phase
    # Cycle k's decision follows the clk fall at grid point 8k + 8; bs is read at the clk rise
    # 8k + 12, where phase 2 of cycle k ends, and x1 moves between those two points.
    starts = 8 * np.arange(total) + 8
    ends = starts + 4
    bits = np.where(bs[ends] > setup["supply_v"] / 2, 1.0, -1.0)
    x1 = x1p - x1n
    steps = x1[ends] - x1[starts]

    # Write the record file
    clock_hz = setup["clock_hz"]
    header = {
        "clock_hz": clock_hz,
        "osr": spectrum.OSR,
        "settle_cycles": settle,
        "cycles": cycles,
        "tone_bin": setup["tone_hz"] * cycles / clock_hz,
        "amplitude_fs": setup["amplitude_fs"],
    }
    record = folder / "record.txt"
    spectrum.write_record(record, header, bits, steps)
    print(f"progress: wrote {record}")
    if abs(header["tone_bin"] - round(header["tone_bin"])) > 1e-6:
        print(f"record_stuck_phases = {spectrum.stuck_phases(header, steps)}")
        raise spectrum.SpectrumError(
            f"{cycles} cycles hold {header['tone_bin']:g} tone periods, not a whole number: "
            "the in-band SNDR needs a whole number of tone periods (4096 cycles at 3750 Hz)"
        )
    spectrum.report(record)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spectrum.RecordError, spectrum.SpectrumError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
