import shutil

import pytest

from conftest import CASES
from easel import bench, measure, ngspice


def fake_run(deck, minutes):
    shutil.copy(CASES / "idle_op_raw.txt", deck.parent / "idle.raw")
    return ""


def test_preloaded_start_keeps_the_operating_point_and_overrides_the_cells(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", fake_run)
    setting = bench.Setting(tmp_path, tmp_path / "h", tmp_path / "n", 1.8, 27.0, "tt")
    lines = bench.preloaded_start(setting, ["* deck"], {"xdut.rwl_en": 1.8}, minutes=1)
    assert "op" in (tmp_path / "idle.sp").read_text().splitlines()
    assert ".ic v(xdut.rwl_en)=1.8" in lines and ".ic v(vdd)=1.8" in lines
    assert ".ic v(xdut.xctl.xff_rd.a_27_47#)=1.75" in lines and len(lines) == 3


def test_preloaded_start_refuses_a_cell_that_the_deck_lacks(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", fake_run)
    setting = bench.Setting(tmp_path, tmp_path / "h", tmp_path / "n", 1.8, 27.0, "tt")
    with pytest.raises(measure.MeasureError, match="xcell9"):
        bench.preloaded_start(setting, ["* deck"], {"xdut.xcol0.xcell9.q": 0}, minutes=1)


def search_setting(folder, netlist_text):
    folder.mkdir()
    (folder / "h").write_text("* tt\n")
    (folder / "n").write_text(netlist_text)
    return bench.Setting(folder, folder / "h", folder / "n", 1.8, 27.0, "tt")


def recorded_searches(monkeypatch):
    """Stand in for ngspice with a run that writes a passing search; returns the list of decks it was given."""
    runs = []

    def fake_search(deck, minutes):
        runs.append(deck)
        shutil.copy(CASES / "search_pass.txt", deck.parent / "search.txt")
        return "Doing analysis at TEMP = 27.000000"

    monkeypatch.setattr(ngspice, "run", fake_search)
    return runs


def test_each_bench_runs_its_own_search(tmp_path, monkeypatch):
    runs = recorded_searches(monkeypatch)
    first = bench.search(search_setting(tmp_path / "march", "* cells\n"), 1)
    second = bench.search(search_setting(tmp_path / "read", "* cells\n"), 1)
    assert runs == [tmp_path / "march" / "search.sp", tmp_path / "read" / "search.sp"] and first == second


def test_search_refuses_a_garbled_table(tmp_path, monkeypatch):
    def garbled(deck, minutes):
        (deck.parent / "search.txt").write_text("1e-9 0.0 done\n")
        return "Doing analysis at TEMP = 27.000000"

    monkeypatch.setattr(ngspice, "run", garbled)
    with pytest.raises(measure.MeasureError, match="not a row of numbers"):
        bench.search(search_setting(tmp_path / "read", "* cells\n"), 1)
