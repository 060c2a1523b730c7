import pytest

import gen_kit_cells
from conftest import ROOT


def test_committed_copies_match_their_generator():
    print("comparing control/kit_cells.sp with its generator")
    assert (ROOT / "control" / "kit_cells.sp").read_text() == gen_kit_cells.netlist()
    print("comparing benches/bench_cells.sp with its generator")
    assert (ROOT / "benches" / "bench_cells.sp").read_text() == gen_kit_cells.bench_netlist()


def test_junctions_of_a_known_device():
    line = gen_kit_cells.with_junctions("X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u")
    assert line == "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88"


def test_junctions_follow_the_width_not_the_length():
    wide = gen_kit_cells.with_junctions("X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u")
    long = gen_kit_cells.with_junctions("X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=1e+06u")
    assert "w=1 l=0.15 ad=0.29 " in wide and "pd=2.58" in wide
    assert "w=0.42 l=1 ad=0.1218 " in long and "pd=1.42" in long


def test_a_line_that_is_not_a_device_is_kept():
    assert gen_kit_cells.with_junctions(".ends") == ".ends"
    assert gen_kit_cells.with_junctions("X0 a b c d sky130_fd_pr__nfet_01v8 w=0.65") == "X0 a b c d sky130_fd_pr__nfet_01v8 w=0.65"


def test_every_device_of_the_copy_has_junctions():
    text = gen_kit_cells.netlist() + gen_kit_cells.bench_netlist()
    devices = [line for line in text.splitlines() if " sky130_fd_pr__" in line]
    assert len(devices) > 200
    assert all(" ad=" in line and " ps=" in line for line in devices)


def test_a_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(gen_kit_cells, "KIT", tmp_path / "nokit" / "sky130_fd_sc_hd.spice")
    with pytest.raises(SystemExit, match="missing"):
        gen_kit_cells.netlist()


def test_a_cell_missing_from_the_kit_fails(monkeypatch):
    monkeypatch.setattr(gen_kit_cells, "BENCH_CELLS", {"sky130_fd_sc_hd__nokit_1": "bench_nokit_1"})
    with pytest.raises(SystemExit, match="nokit_1"):
        gen_kit_cells.bench_netlist()


def test_bench_drivers_are_renamed_and_kept_apart_from_the_control_cells():
    control, drivers = gen_kit_cells.netlist(), gen_kit_cells.bench_netlist()
    assert ".subckt bench_buf_2 A VGND VNB VPB VPWR X" in drivers
    assert ".subckt sky130_fd_sc_hd__buf_6 A VGND VNB VPB VPWR X" in control
    assert ".subckt sky130_fd_sc_hd__" not in drivers
    assert ".subckt bench_" not in control


def test_copies_keep_the_kit_license_notice():
    for text in (gen_kit_cells.netlist(), gen_kit_cells.bench_netlist()):
        head = text.splitlines()[:30]
        assert any("Licensed under the Apache License, Version 2.0" in line for line in head)
        assert head[0].startswith("* sky130_fd_sc_hd cells")


def test_a_kit_netlist_without_its_notice_is_refused():
    with pytest.raises(SystemExit, match="license notice"):
        gen_kit_cells.kit_notice(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n")
