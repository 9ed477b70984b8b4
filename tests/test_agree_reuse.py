# Agree bench reuse of the dc bench's runs and of the shared fit
from pathlib import Path

import pytest

import bench

HEADER = "* run at tt, 1.8 V, 27 C\n.temp 27\n.param vdd=1.8\n"
NETLIST = ".subckt dsm_top a b\n.ends dsm_top\n"


def dc_run(spec, value, log_end=bench.DC_FINISHED, cells=NETLIST, header=HEADER):
    """Write a dc run folder as signoff leaves it, beside an agree run folder, and return both."""
    folder = spec / "dc" / f"tt_vin_{value:g}"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"{header}.param vin={value:g}\n.include cells.spice\n")
    (folder / "cells.spice").write_text(cells)
    (folder / "agree_samples.txt").write_text("0 0\n")
    (folder / "run.log").write_text(f"ones = 40\n{log_end}\n")
    here = spec / "agree" / "tt"
    here.mkdir(parents=True, exist_ok=True)
    return folder, here


@pytest.fixture
def files(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "netlist.spice"
    header.write_text(HEADER)
    netlist.write_text(NETLIST)
    return header, netlist


def use(monkeypatch, here):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_DIR", str(here))


def test_finished_dc_run_is_found(tmp_path, files, monkeypatch):
    folder, here = dc_run(tmp_path / "spec", -0.5)
    use(monkeypatch, here)
    assert bench.finished_dc_run(-0.5, *files) == folder
    assert bench.finished_dc_run(0.5, *files) is None


def test_unfinished_dc_run_is_not_read(tmp_path, files, monkeypatch):
    _, here = dc_run(tmp_path / "spec", 0.5, log_end="checking common mode")
    use(monkeypatch, here)
    assert bench.finished_dc_run(0.5, *files) is None


def test_dc_run_of_another_netlist_is_not_read(tmp_path, files, monkeypatch):
    _, here = dc_run(tmp_path / "spec", 0.5, cells=NETLIST.replace("a b", "a b c"))
    use(monkeypatch, here)
    assert bench.finished_dc_run(0.5, *files) is None


def test_dc_run_at_another_corner_is_not_read(tmp_path, files, monkeypatch):
    _, here = dc_run(tmp_path / "spec", 0.5, header=HEADER.replace("27", "70"))
    use(monkeypatch, here)
    assert bench.finished_dc_run(0.5, *files) is None


def test_fit_digest_follows_header_and_netlist(tmp_path, files):
    header, netlist = files
    first = bench.fit_digest(header, netlist)
    assert bench.fit_digest(header, netlist) == first
    netlist.write_text(NETLIST.replace("a b", "a c"))
    assert bench.fit_digest(header, netlist) != first


def test_fit_digest_ignores_the_header_comment(tmp_path, files):
    header, netlist = files
    first = bench.fit_digest(header, netlist)
    header.write_text("* agree at tt\n" + HEADER)
    assert bench.fit_digest(header, netlist) == first


def test_dc_run_with_its_own_comments_is_read(tmp_path, files, monkeypatch):
    folder, here = dc_run(tmp_path / "spec", 0.5, cells="* The cells of bench dc\n" + NETLIST)
    use(monkeypatch, here)
    assert bench.finished_dc_run(0.5, *files) == folder
