# Chop-states bench: forced decisions, block check and reading of its log
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import chop_states  # noqa: E402
import fit  # noqa: E402

# Gain 0.2494 with 0.28% between the chop states, and a leak that differs by 800 ppm
GAIN, HALF_DIFFERENCE = 0.2494, 0.00035
LEAK, HALF_LEAK_DIFFERENCE = 1.0e-3, -4.0e-4


def synthetic_log(readings=None, drop=None, held=None):
    """Return a run log of the deck from the step law, with chop high at the first step's end.

    With held, chop holds through the cycle that ends at that reading and toggles on from there.
    """
    decisions = fit.decision_pattern(chop_states.STEPS, chop_states.SEED, chop_states.INPUT_FS,
                                     band_fs=chop_states.BAND_FS)
    chops = np.array([(k + 1 + (held is not None and k >= held)) % 2 for k in range(chop_states.STEPS + 1)],
                     dtype=float)
    levels = [0.0]
    for k, v in enumerate(decisions):
        s = 2 * chops[k + 1] - 1
        step = -(GAIN + s * HALF_DIFFERENCE) * v - (LEAK + s * HALF_LEAK_DIFFERENCE) * levels[-1]
        levels.append(levels[-1] + step)
    lines = ["progress: chop_states running the transient"]
    for k in range(chop_states.STEPS + 1):
        if k == drop:
            continue
        decp = 1.8 if k < chop_states.STEPS and decisions[k] > 0 else 0.0
        decn = 1.8 if k < chop_states.STEPS and decisions[k] < 0 else 0.0
        lines.append(f"reading {k} {levels[k]:.9e} {1.8 * chops[k]:.4e} {decp:.4e} {decn:.4e} {1.8 * chops[k]:.4e}")
    lines += ["supply_v = 1.8", "full_scale_v = 1.0", "input_v = 0"]
    return "\n".join(lines if readings is None else readings(lines)) + "\n"


def figures_of(rows):
    return {name: value for name, value, _ in rows}


def test_decisions_keep_x1_in_the_band_and_hold_the_last():
    decisions = fit.decision_pattern(chop_states.STEPS, chop_states.SEED, chop_states.INPUT_FS,
                                     band_fs=chop_states.BAND_FS)
    assert np.max(np.abs(np.cumsum(-0.25 * decisions))) <= chop_states.BAND_FS
    text = chop_states.decision_lines([1, 1, -1, 1])
    decp, decn = text.split("vdecn_force")
    assert decp.count("+ edge} {vdd}") == 2 and decn.count("+ edge} {vdd}") == 1
    # decp rises at decision 0, falls at 2 and rises again at 3, where it holds
    assert "{decision_start + 0*clk_period} 0 {decision_start + 0*clk_period + edge} {vdd}" in decp
    assert "{decision_start + 3*clk_period} 0 {decision_start + 3*clk_period + edge} {vdd})" in decp


def test_committed_decisions_are_the_seeded_ones(tmp_path):
    written = tmp_path / "decisions.spice"
    chop_states.write_decisions(written)
    assert written.read_text() == chop_states.DECISIONS.read_text()


def test_deck_blocks_are_the_macro_instance_lines():
    chop_states.check_blocks()


def test_log_gives_both_chop_states():
    found = figures_of(chop_states.measure(synthetic_log()))
    assert found["gain_chop_high"] == pytest.approx(GAIN + HALF_DIFFERENCE, abs=1e-8)
    assert found["gain_chop_low"] == pytest.approx(GAIN - HALF_DIFFERENCE, abs=1e-8)
    assert found["chop_decision_uv"] == pytest.approx(-HALF_DIFFERENCE * 1e6, abs=0.01)
    assert found["chop_x1_uv_per_v"] == pytest.approx(-HALF_LEAK_DIFFERENCE * 1e6, abs=0.1)
    assert found["leak_chop_high_ppm"] == pytest.approx((LEAK + HALF_LEAK_DIFFERENCE) * 1e6, abs=0.1)
    assert found["steps_fitted"] == chop_states.STEPS - 2


def test_missing_reading_fails():
    with pytest.raises(chop_states.BenchError, match="150 readings, expected 151"):
        chop_states.measure(synthetic_log(drop=40))


def test_unparsed_reading_fails():
    def garble(lines):
        return [line.replace("reading 7 ", "reading 7 nan ", 1) if line.startswith("reading 7 ") else line
                for line in lines]
    with pytest.raises(chop_states.BenchError, match="unparsed|not finite"):
        chop_states.measure(synthetic_log(garble))


def test_missing_full_scale_fails():
    with pytest.raises(chop_states.BenchError, match="no full_scale_v"):
        chop_states.measure(synthetic_log(lambda lines: [line for line in lines if "full_scale_v" not in line]))


def test_other_decisions_fail():
    def swap(lines):
        out = []
        for line in lines:
            if line.startswith("reading 10 "):
                parts = line.split()
                parts[4], parts[5] = parts[5], parts[4]
                line = " ".join(parts)
            out.append(line)
        return out
    with pytest.raises(chop_states.BenchError, match="differ from the seeded pattern"):
        chop_states.measure(synthetic_log(swap))


def test_held_chop_is_counted_and_fitted():
    found = figures_of(chop_states.measure(synthetic_log(held=53)))
    assert found["chop_held_cycles"] == 1
    assert found["gain_chop_high"] == pytest.approx(GAIN + HALF_DIFFERENCE, abs=1e-8)


def test_chop_change_inside_phase_2_fails():
    def move(lines):
        out = []
        for line in lines:
            if line.startswith("reading 20 "):
                head, middle = line.rsplit(" ", 1)
                line = f"{head} {1.8 - float(middle):.4e}"
            out.append(line)
        return out
    with pytest.raises(chop_states.BenchError, match="inside the phase 2 that ends at reading 20"):
        chop_states.measure(synthetic_log(move))
