"""Electrical table from a sign-off run."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import electrical  # noqa: E402

CASE = ROOT / "tests" / "cases" / "electrical"


def make_table():
    """Return the table of the test run."""
    pending = electrical.read_pending(CASE / "pending")
    return "\n".join(electrical.table(CASE / "run", CASE / "config.toml", "the test run",
                                      "extracted first integrator", pending))


def test_rows_and_figures():
    text = make_table()
    print("progress: table made")
    assert "power: Active power" in text
    assert "150.1 to 152.9 uW" in text
    assert "missed, pending" in text
    assert "95.7 to 97 dB" in text
    assert "     - model\n" in text
    assert "SIGNOFF OPEN" in text


def test_other_items_listed():
    text = make_table()
    assert "- pending/power: pass" in text


def test_missing_values_fail(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE / "run", run)
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(electrical.TableError):
        electrical.table(run, CASE / "config.toml", "x", "y", set())


def test_row_without_values_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE / "run", run)
    values = run / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines()
                                if not line.startswith("dynamic_range")) + "\n")
    with pytest.raises(electrical.TableError):
        electrical.table(run, CASE / "config.toml", "x", "y", set())


def test_markdown_between_markers(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# Title\n<!-- results begin -->\nold\n<!-- results end -->\nafter\n")
    lines = electrical.markdown(CASE / "run", CASE / "config.toml", "the test run",
                                "extracted first integrator", set())
    electrical.replace_between(readme, "results", lines)
    text = readme.read_text()
    print("progress: README table written")
    assert "old" not in text and "after" in text
    assert "| power: Active power | ≤ 150 uW | 150.1 to 152.9 uW | tt |" in text


def test_markers_missing_fail(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# Title\n")
    with pytest.raises(electrical.TableError):
        electrical.replace_between(readme, "results", ["x"])
