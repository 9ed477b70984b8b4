#!/usr/bin/env python3
"""Trim history run: quiescent current after other codes against fresh readings."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "trim"))
from pick import TrimError, simulator_reader  # noqa: E402

HISTORY_DECK = ROOT / "benches" / "iq_history.sp"
FIGURE = re.compile(r"^\s*(history_\w+)\s*=\s*(\S+)\s*$")


def deck_codes(path=HISTORY_DECK):
    """Return the three codes that the history deck reads, in its order."""
    text = Path(path).read_text()
    codes = []
    for name in ("first_code", "second_code", "third_code"):
        found = re.search(rf"^\.param\s+{name}\s*=\s*(\d+)\s*$", text, re.M)
        if not found:
            raise TrimError(f"{path}: no '.param {name} = number' line")
        codes.append(int(found.group(1)))
    return codes


def parse_history(text, source):
    """Return the figures that the history deck printed, as a dict of floats."""
    figures = {}
    for match in filter(None, map(FIGURE.match, text.splitlines())):
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise TrimError(f"{source}: {match.group(1)} is not a number: {match.group(2)!r}") from None
    for name in ("history_codes", "history_first_ua", "history_second_ua", "history_third_ua"):
        if name not in figures:
            raise TrimError(f"{source}: no '{name} = number' line")
    for name in ("history_first_ua", "history_second_ua", "history_third_ua"):
        if not figures[name] > 0.0:
            raise TrimError(f"{source}: {name} must be a positive current, got {figures[name]}")
    return figures


def run_history(directory, header, netlist):
    """Simulate the history deck through signoff's files and return its figures."""
    body = HISTORY_DECK.read_text()
    body = re.sub(r"^\.include\s+(\S+)", lambda m: f".include {ROOT / m.group(1)}", body, flags=re.M)
    title, rest = body.split("\n", 1)
    deck = Path(directory) / "history.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{rest}")
    log = deck.with_suffix(".log")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=directory)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TrimError(f"ngspice failed on the history deck (exit {result.returncode}); see {log}")
    errors = [line for line in result.stdout.splitlines() if re.match(r"\s*error\s*:", line, re.I)]
    if errors:
        raise TrimError(f"ngspice reported '{errors[0]}' on the history deck; see {log}")
    return parse_history(result.stdout, str(log))


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    try:
        if not (directory and header and netlist):
            raise TrimError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        codes = deck_codes()
        print(f"trim history at corner {os.environ.get('SIGNOFF_CORNER')}: codes {codes} in one run", flush=True)

        # Read the three codes in one run
        history = run_history(directory, header, netlist)
        expected = codes[0] * 256 + codes[1] * 16 + codes[2]
        if round(history["history_codes"]) != expected:
            raise TrimError(f"history deck read codes {history['history_codes']}, expected {expected}")
        currents = [history["history_first_ua"], history["history_second_ua"], history["history_third_ua"]]
        for code, value in zip(codes, currents):
            print(f"history code {code:2d}: {value:.3f} uA", flush=True)

        # Read the later codes afresh and compare
        read = simulator_reader(directory, header, netlist)
        largest = 0.0
        for code, value in zip(codes[1:], currents[1:]):
            fresh = read(code)
            difference = 100.0 * (value - fresh) / fresh
            print(f"fresh code {code:2d}: {fresh:.3f} uA, history differs by {difference:+.3f}%", flush=True)
            print(f"history_{code}_ua = {value:.4f}")
            print(f"fresh_{code}_ua = {fresh:.4f}")
            print(f"difference_{code}_pct = {difference:.4f}")
            largest = max(largest, abs(difference))
        print(f"history_{codes[0]}_ua = {currents[0]:.4f}")
        print(f"difference_pct = {largest:.4f}")
    except (TrimError, OSError) as error:
        print(f"trim history error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
