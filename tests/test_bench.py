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
