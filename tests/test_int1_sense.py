# First-integrator amplifier copies
# The benches read the amplifier's currents and margins from copies of its devices
# (benches/int1_sense.spice), so each copy must keep the schematic's model and size.
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def devices(path, pattern):
    """Map each device name matching pattern to its model and W, L and nf."""
    found = {}
    text = path.read_text().replace("\n+", " ")
    for line in text.splitlines():
        match = re.match(pattern, line)
        if not match:
            continue
        words = line.split("$")[0].split()
        sizes = tuple(re.search(rf"\b{key}=([0-9.]+)", line).group(1) for key in ("W", "L", "nf"))
        found[match.group(1)] = (words[5], sizes)
    return found


def test_copies_match_the_schematic():
    copies = devices(ROOT / "benches" / "int1_sense.spice", r"x(m\w+) ")
    drawn = devices(ROOT / "cells" / "dsm_int1.spice", r"X(M\w+)_p ")
    assert copies, "no copies found"
    for name, copy in copies.items():
        twin = "M" + name[1:]
        assert twin in drawn, f"{name} copies no device of the schematic"
        assert copy == drawn[twin], f"{name} is {copy}, the schematic's {twin} is {drawn[twin]}"
