# Tolerance of the benches that wake the bias loosely
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "dsm.toml"

# Each deck wakes the bias at the configuration's reltol and tightens it for its counted cycles.
TIGHTENED = {"model_int1.sp": "1e-4"}


def config_reltol():
    """Return the reltol of the configuration's [spice] options."""
    found = re.search(r"^options\s*=\s*\".*\breltol=([0-9.eE+-]+)", CONFIG.read_text(), re.M)
    assert found, f"{CONFIG}: no reltol in the [spice] options"
    return float(found.group(1))


def control_lines(text):
    """Return the stripped lines of a deck's control block."""
    block = text.split(".control", 1)[1].split(".endc", 1)[0]
    return [line.strip() for line in block.splitlines() if line.strip() and not line.strip().startswith("*")]


@pytest.mark.parametrize("deck, tight", sorted(TIGHTENED.items()))
def test_deck_wakes_at_the_configuration_reltol(deck, tight):
    text = (ROOT / "benches" / deck).read_text()
    print(f"checking the wake-up tolerance of {deck}")
    options = re.findall(r"^\.option\s.*\breltol=([0-9.eE+-]+)", text, re.M)
    assert options, f"{deck}: no .option reltol"
    assert all(float(value) <= config_reltol() for value in options)


@pytest.mark.parametrize("deck, tight", sorted(TIGHTENED.items()))
def test_deck_tightens_before_the_counted_cycles(deck, tight):
    text = (ROOT / "benches" / deck).read_text()
    print(f"checking the tightening of {deck}")
    lines = control_lines(text)
    order = ["stop when v(mark_tighten) > 0.5", "run", "delete all", f"option reltol={tight}", "resume"]
    found = [lines.index(line) for line in order]
    assert found == sorted(found), f"{deck}: control block runs {order} out of order"
    assert lines.count("run") == 1
    mark = re.search(r"^\.param tighten_at = \{start - (\d+)\*period\}", text, re.M)
    assert mark and int(mark.group(1)) >= 1, f"{deck}: the tightening mark is not before the counted cycles"
    assert re.search(r"^vmark_tighten mark_tighten 0 PWL\(0 0 \{tighten_at\}", text, re.M)
    assert re.search(r"^\.save .*v\(mark_tighten\)", text, re.M)
