import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402

HEADER = "corner,vdd,temp,code,access_ns,blb_diff_frac,leak_na_per_bit,read_ok\n"
TT = [{"name": "tt", "vdd": 1.8, "temp": 27}]


def sweep(tmp_path, lines, header=HEADER):
    """A sweep of round test numbers: code 1 on a grid at tt, and every code at 1.8 V and 27 C."""
    path = tmp_path / "sweep.csv"
    path.write_text(header + "".join(line + "\n" for line in lines))
    return path


def tt_lines(grid_code=1):
    lines = [f"tt,{vdd},{temp},{grid_code},{access},0.9,{leak},1"
             for vdd, temp, access, leak in [(1.5, 27, 3.0, 0.5), (1.95, 27, 1.5, 0.7), (1.8, -40, 2.5, 0.01),
                                             (1.8, 105, 1.9, 6.0)]]
    lines += [f"tt,1.8,27,{code},{1.8 + 0.1 * code},{0.1 * code},2.0,{int(code > 0)}" for code in range(8)]
    return lines


def test_known_answer_slices_at_the_corners_own_point(tmp_path):
    curves = plots.corner_curves(plots.read_sweep(sweep(tmp_path, tt_lines())), TT)
    curve = curves["tt"]
    assert curve["searched"] == 1 and [row["code"] for row in curve["codes"]] == list(range(8))
    temp, rows = plots.slice_at(curve, "temp", "vdd")
    assert temp == 27 and [row["vdd"] for row in rows] == [1.5, 1.8, 1.95]
    assert [row["access_ns"] for row in rows] == pytest.approx([3.0, 1.9, 1.5])
    vdd, rows = plots.slice_at(curve, "vdd", "temp")
    assert vdd == 1.8 and [row["leak_na_per_bit"] for row in rows] == pytest.approx([0.01, 2.0, 6.0])
    assert curve["codes"][0]["read_ok"] is False and curve["codes"][3]["blb_diff_frac"] == pytest.approx(0.3)


def test_slice_takes_the_nearest_grid_point_when_the_own_one_is_off_grid(tmp_path):
    lines = [line for line in tt_lines() if not line.startswith(("tt,1.5,27", "tt,1.95,27"))]
    lines += ["tt,1.5,25,1,3.1,0.9,0.4,1", "tt,1.95,25,1,1.6,0.9,0.6,1"]
    curve = plots.corner_curves(plots.read_sweep(sweep(tmp_path, lines)), TT)["tt"]
    temp, rows = plots.slice_at(curve, "temp", "vdd")
    assert temp == 25 and [row["access_ns"] for row in rows] == pytest.approx([3.1, 1.6])


def test_grid_of_two_codes_or_missing_code_fails(tmp_path):
    lines = tt_lines() + ["tt,1.6,27,2,2.6,0.9,0.5,1"]
    with pytest.raises(plots.SweepError, match=r"codes \[1, 2\]"):
        plots.corner_curves(plots.read_sweep(sweep(tmp_path, lines)), TT)
    lines = [line for line in tt_lines() if not line.startswith("tt,1.8,27,5,")]
    with pytest.raises(plots.SweepError, match="not every code"):
        plots.corner_curves(plots.read_sweep(sweep(tmp_path, lines)), TT)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(plots.SweepError, match="corner xx_hot"):
        plots.corner_curves(plots.read_sweep(sweep(tmp_path, tt_lines() + ["xx_hot,1.8,27,1,2,0.9,1,1"])), TT)


def test_garbled_sweep_fails(tmp_path):
    with pytest.raises(plots.SweepError, match="no column read_ok"):
        plots.read_sweep(sweep(tmp_path, ["tt,1.8,27,1,2,0.9,1"], HEADER.replace(",read_ok", "")))
    with pytest.raises(plots.SweepError, match="line 2: access_ns 'fast' is not a number"):
        plots.read_sweep(sweep(tmp_path, ["tt,1.8,27,1,fast,0.9,1,1"]))
    with pytest.raises(plots.SweepError, match="read_ok 'yes'"):
        plots.read_sweep(sweep(tmp_path, ["tt,1.8,27,1,2,0.9,1,yes"]))
    with pytest.raises(plots.SweepError, match="code 8"):
        plots.read_sweep(sweep(tmp_path, ["tt,1.8,27,8,2,0.9,1,1"]))
    with pytest.raises(plots.SweepError, match="no such sweep"):
        plots.read_sweep(tmp_path / "absent.csv")
