"""Tests that the make targets build what they read."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("Makefile", "layout/dsm_int1.tcl", "cells/dsm_int1.spice", "layout/merge_fingers.py", "benches/chop_states.py",
           "model/fit.py", "benches/chop_states_decisions.spice")
SIMULATING = ("main", "bench", "trim", "model", "record", "spectrum", "chop-states", "signoff")


def clean_tree(folder):
    """Copy the sources that the layout step reads into a tree with no build folder."""
    for name in SOURCES:
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, target)
    return folder


def dry_run(folder, target):
    print(f"make -n {target} in a clean tree")
    result = subprocess.run(["make", "-n", target, "PDK_ROOT=/pdk"], cwd=folder,
                            capture_output=True, text=True, check=True)
    return result.stdout.splitlines()


@pytest.mark.parametrize("target", SIMULATING)
def test_target_draws_the_first_integrator_before_it_simulates(tmp_path, target):
    lines = dry_run(clean_tree(tmp_path), target)
    drawing = [k for k, line in enumerate(lines) if line.startswith("magic ") and "layout/dsm_int1.tcl" in line]
    simulating = [k for k, line in enumerate(lines) if line.startswith(("signoff sim", "signoff run", "python3 trim/pick.py"))]
    assert drawing, f"make -n {target} has no layout step"
    assert simulating, f"make -n {target} runs no simulation"
    assert drawing[0] < simulating[0]


def test_drawn_tree_is_not_drawn_again(tmp_path):
    folder = clean_tree(tmp_path)
    for name in ("layout/dsm_int1.gds", "extracted/dsm_int1.spice", "extracted/dsm_int1_merged.spice"):
        built = folder / "build" / name
        built.parent.mkdir(parents=True, exist_ok=True)
        built.write_text("built\n")
    lines = dry_run(folder, "main")
    assert not [line for line in lines if line.startswith(("magic ", "signoff extract"))]
    assert [line for line in lines if line.startswith("signoff sim")]


def test_extraction_follows_the_drawing(tmp_path):
    lines = dry_run(clean_tree(tmp_path), "extracted")
    order = [next(k for k, line in enumerate(lines) if line.startswith(word)) for word in ("magic ", "signoff extract", "python3 layout/merge_fingers.py")]
    assert order == sorted(order)
