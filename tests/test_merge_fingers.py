"""Tests of the finger merge for extracted netlists."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "fingers.spice"


def test_swapped_fingers_merge_with_their_junctions():
    lines, before, after = merge_fingers.merge(CASE.read_text().splitlines())
    assert (before, after) == (3, 2)
    merged = [line for line in lines if "nf=2" in line]
    assert merged == ["X0 a g mid vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0.4 ps=3 w=4 l=0.15 nf=2"]


def test_other_lines_pass_unchanged():
    lines, _, _ = merge_fingers.merge(CASE.read_text().splitlines())
    assert "C0 a vss 1.5f" in lines
    assert "X3 a b sky130_fd_pr__cap_mim_m3_1 l=7.07 w=7.07" in lines
    assert lines[-1] == ".ends pair"


def test_device_without_junctions_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge([".subckt x a g vss", "X0 a g a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15", ".ends x"])


def test_netlist_without_subcircuit_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(["X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.15"])
