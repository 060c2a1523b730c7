import pytest

import energy
from conftest import CASES
from easel import supplies
from easel.measure import MeasureError


def split_case():
    return supplies.split_control((CASES / "control_split.sp").read_text())


def test_control_groups_follow_the_driven_nets():
    _, groups = split_case()
    print("grouping the small control by the nets its instances drive")
    assert groups == {"xclk_buf": "control_rest", "xmp_det": "control_rest", "xmn_det": "control_rest",
                      "xpre_nand": "precharge_driver", "xpre_buf": "precharge_driver",
                      "xclr_and": "clamp_driver", "xclr_buf": "clamp_driver",
                      "xlat_inv": "capture_clock", "xlat_nor": "capture_clock"}


def test_split_control_moves_each_group_onto_its_own_supply():
    text, _ = split_case()
    lines = text.splitlines()
    assert lines[0] == (".subckt sram_control_split clk sae pre_b blb_clr lat vdd_control_rest vss "
                        "vdd_capture_clock vdd_precharge_driver vdd_clamp_driver")
    assert "xlat_nor sae lat_open_b vss vss vdd_capture_clock vdd_capture_clock lat sky130_fd_sc_hd__nor2_8" in lines
    assert "xclr_and det clk_i vss vss vdd_clamp_driver vdd_clamp_driver clr_raw sky130_fd_sc_hd__and2_1" in lines
    assert ("xmp_det det clk_i vdd_control_rest vdd_control_rest sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 "
            "ad=0.1218 as=0.1218 pd=1.42 ps=1.42") in lines
    assert not any(" vdd " in f" {line} " for line in lines)
    assert lines[-1] == ".ends sram_control_split"


def test_split_top_gives_each_block_a_supply_port():
    text = supplies.split_top((CASES / "control_split.sp").read_text())
    lines = text.splitlines()
    assert lines[0] == (".subckt sram16x16_split clk a0 dout0 vdd_columns vdd_decoder vdd_timing vdd_capture_clock "
                        "vdd_precharge_driver vdd_clamp_driver vdd_control_rest vss")
    assert lines[1] == ("xctl clk sae pre_b blb_clr lat vdd_control_rest vss vdd_capture_clock vdd_precharge_driver "
                        "vdd_clamp_driver sram_control_split")
    assert "xcol0 rwl0 pre_b blb_clr lat dout0 vdd_columns vss sram_column" in lines
    assert "xtim rwl_en sae vdd_timing vss sense_timing" in lines


def test_a_missing_driver_stops_the_split():
    with pytest.raises(MeasureError, match="no instance drives blb_clr for the clamp_driver group"):
        supplies.split_control((CASES / "control_split_no_clamp.sp").read_text())


def test_shares_are_those_of_the_worse_read():
    found = {"q_toggle": -5e-12, "q_ones": -6e-12}
    for read, charge in (("toggle", 5e-12), ("ones", 6e-12)):
        groups = supplies.supply_order()
        found |= {f"q_{read}_{group}": charge / len(groups) for group in groups}
    totals, worse, parts = energy.shares(found, set(), 1.8)
    assert worse == "ones"
    assert totals["ones"] == pytest.approx(10.8)
    assert sum(parts.values()) == pytest.approx(10.8)
    energy.check_sum(totals[worse], parts)


def test_shares_that_miss_the_total_fail():
    with pytest.raises(MeasureError, match="off read_pj"):
        energy.check_sum(10.6, {"columns": 6.46, "decoder": 0.73})
