# -----------------------------------------------------------------------------
# test_model_bench.py : deck order, supply and log scan of the model bench
# -----------------------------------------------------------------------------
import shutil
import subprocess

import pytest

from model import bench

CASE = bench.ROOT / "tests" / "cases" / "model"


def test_netlist_first_and_supply_last(tmp_path):
    includes = [tmp_path / "header.spice", tmp_path / "cells.spice", *bench.LANE]
    deck = bench.write_deck(tmp_path, "ac", "title line", includes, 3.135)
    lines = deck.read_text().splitlines()
    assert lines[0] == "title line"
    assert lines[1:1 + len(includes)] == [f".include {path.resolve()}" for path in includes]
    assert lines[-2:] == [".param vdd=3.135", ".end"]
    assert sum(line.startswith(".param vdd") for line in lines) == 1


@pytest.mark.parametrize("name", ["ac", "dc", "steps", "eye"])
def test_deck_bodies_set_no_supply_and_no_cells(name):
    body = (bench.DECKS / f"{name}.sp").read_text().lower()
    assert ".param vdd" not in body
    assert ".include" not in body.replace(".include eye_source.spice", "")
    assert ".subckt" not in body


def test_lane_fixture_leaves_the_core_to_the_netlist():
    for path in bench.LANE:
        text = path.read_text().lower()
        assert "core.spice" not in text
        assert ".subckt core " not in text


def test_redefinition_fails_and_the_last_supply_wins(tmp_path):
    shutil.copy(CASE / "redefinition.sp", tmp_path)
    done = subprocess.run(["ngspice", "-b", "redefinition.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0
    assert bench.read_supply(tmp_path / "supply_redefinition.txt") == pytest.approx(3.135)
    with pytest.raises(bench.BenchError, match="redefinition"):
        bench.check_log(done.stdout + done.stderr, tmp_path / "redefinition.log")


def test_clean_log_passes():
    bench.check_log("Circuit: blodrive lane at tt, ac\nNo. of Data Rows : 501\n", "ac.log")


def test_error_line_fails():
    with pytest.raises(bench.BenchError, match="unknown subckt"):
        bench.check_log("Error: unknown subckt: xdut vcc 0 blodrive\n", "ac.log")


def test_garbled_supply_fails(tmp_path):
    (tmp_path / "supply_ac.txt").write_text("supply 3.3e\n")
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.read_supply(tmp_path / "supply_ac.txt")
    (tmp_path / "supply_ac.txt").write_text("3.3\n")
    with pytest.raises(bench.BenchError, match="expected"):
        bench.read_supply(tmp_path / "supply_ac.txt")


def test_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(bench.BenchError, match="SIGNOFF_HEADER"):
        bench.environment()
