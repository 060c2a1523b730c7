import pytest

from easel import blocks
from easel.measure import MeasureError, values

NETLIST = """* cells
.subckt sram_column bl blb lat vdd vss
Cw1 lat vss 1.5e-15
Cw2 blb lat 2.0e-15
Cw3 blb vss 9.0e-15
Cw4 lat xsense_lat_b 0.4e-15
Cw5 xsense_lat_b vdd 1.1e-15
Cw6 vss xsense_lat_b 0.3e-15
.ends
"""

SENSE = """* capture of a test column
.subckt blb_sense blb pre_b blb_clr lat dout vdd vss
xm_latb_n lat_b lat vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_latb_p lat_b lat vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_pass_n x lat sense_out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a pass gate
xm_pass_p x lat_b sense_out vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_out dout x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
"""


def test_the_lat_wire_sums_every_capacitor_on_lat():
    print("summing the capacitors of lat in a small netlist")
    assert blocks.net_capacitance(NETLIST, "sram_column", "lat") == pytest.approx(3.9e-15)
    assert blocks.net_capacitance(NETLIST, "sram_column", "lat", to="xsense_lat_b") == pytest.approx(0.4e-15)
    assert blocks.net_capacitance(NETLIST, "sram_column", "lat", to="dout") == 0


def test_the_lat_wires_keep_the_coupling_apart():
    wires = blocks.lat_wires(NETLIST)
    assert wires.lat == pytest.approx(3.5e-15)
    assert wires.lat_b == pytest.approx(1.4e-15)
    assert wires.between == pytest.approx(0.4e-15)


def test_a_column_without_lat_b_fails():
    with pytest.raises(MeasureError, match="no extracted capacitor on xsense_lat_b"):
        blocks.lat_wires(NETLIST.replace("xsense_lat_b", "lat_b"))


def test_the_lat_load_copies_the_gates_of_the_drawn_sense():
    print("lat load from column/blb_sense.sp")
    lines = blocks.lat_load(blocks.LatWires(2.0e-15, 1.4e-15, 0.45e-15))
    devices = {line.split()[0]: line.split() for line in lines if line.startswith("xm_")}
    assert sorted(devices) == ["xm_fwd_nc", "xm_fwd_pc", "xm_keep_nc", "xm_keep_pc", "xm_latb_n", "xm_latb_p"]
    assert devices["xm_latb_n"][1:5] == ["lat_b", "lat", "vss", "vss"]
    assert devices["xm_latb_p"][1:5] == ["lat_b", "lat", "vdd", "vdd"]
    assert devices["xm_fwd_nc"][1:5] == ["vss", "lat", "vss", "vss"]
    assert devices["xm_keep_pc"][1:5] == ["vdd", "lat", "vdd", "vdd"]
    assert devices["xm_fwd_pc"][1:5] == ["vdd", "lat_b", "vdd", "vdd"]
    assert devices["xm_keep_nc"][1:5] == ["vss", "lat_b", "vss", "vss"]
    assert "w=0.84" in devices["xm_fwd_pc"] and "w=0.42" in devices["xm_keep_pc"]
    assert "cw_lat lat vss 2e-15" in lines and "cw_lat_b lat_b vss 1.4e-15" in lines
    assert "cw_between lat lat_b 4.5e-16" in lines


def test_the_lat_load_follows_the_sense_text():
    lines = blocks.lat_load(blocks.LatWires(1e-15, 1e-15, 0), SENSE)
    devices = [line for line in lines if line.startswith("xm_")]
    assert [line.split()[0] for line in devices] == ["xm_latb_n", "xm_latb_p", "xm_pass_n", "xm_pass_p"]
    assert devices[2].endswith("ps=1.42") and "$" not in devices[2]
    assert devices[3].split()[1:5] == ["vdd", "lat_b", "vdd", "vdd"]


@pytest.mark.parametrize("changes, message", [
    ([("lat_b sense_out vdd", "vss sense_out vdd")], "gate on lat_b"),
    ([("xm_latb_n lat_b", "xm_latb_n nb"), ("xm_latb_p lat_b", "xm_latb_p pb")], "drives lat_b"),
    ([("blb_sense", "other_sense")], "no .subckt blb_sense"),
])
def test_a_sense_without_its_lat_gates_fails(changes, message):
    text = SENSE
    for change in changes:
        text = text.replace(*change)
    with pytest.raises(MeasureError, match=message):
        blocks.lat_gates(text)


def test_the_pulse_gates_copy_the_control():
    print("lat pulse gates from control/sram_control.sp")
    lines = blocks.pulse_gates("vp")
    gates = {line.split()[0]: line.split() for line in lines}
    assert list(gates) == ["xdone", "xdone_inv", "xrd_busy", "xrd_go", "xlat_and", "xlat_late", "xlat_ended",
                           "xlat_end"]
    assert gates["xdone"] == "xdone sae done clk_b 0 0 vp vp done bench_o21a_1".split()
    assert gates["xdone_inv"] == "xdone_inv done 0 0 vp vp done_b bench_inv_1".split()
    assert gates["xlat_and"] == "xlat_and sae lat_end_b 0 0 vp vp lat bench_and2_4".split()
    assert gates["xlat_late"] == "xlat_late lat 0 0 vp vp lat_late bench_buf_1".split()
    assert gates["xlat_ended"] == "xlat_ended lat_late lat_ended clk_b 0 0 vp vp lat_ended bench_o21a_1".split()
    assert gates["xlat_end"] == "xlat_end lat_ended 0 0 vp vp lat_end_b bench_inv_1".split()
    assert gates["xrd_go"] == "xrd_go vp vp done_b vp 0 0 vp vp xrd_go_out bench_and4_1".split()


CONTROL = """.subckt sram_control sae lat vdd vss
xdone sae done clk_b vss vss vdd vdd done sky130_fd_sc_hd__o21a_1
xdone_inv done vss vss vdd vdd done_b sky130_fd_sc_hd__inv_1
xlat_and sae lat_end_b vss vss vdd vdd lat sky130_fd_sc_hd__and2_4
xlat_late lat vss vss vdd vdd lat_late sky130_fd_sc_hd__buf_1
xlat_ended lat_late lat_ended clk_b vss vss vdd vdd lat_ended sky130_fd_sc_hd__o21a_1
xlat_end lat_ended vss vss vdd vdd lat_end_b sky130_fd_sc_hd__inv_1
.ends
"""


@pytest.mark.parametrize("change, message", [
    (("and2_4", "and2_8"), "no bench_and2_8: add sky130_fd_sc_hd__and2_8"),
    (("xlat_end lat_ended", "xlat_hold lat_ended"), "no xlat_end"),
    (("vdd lat sky130", "vdd lat_raw sky130"), "drives lat_raw"),
])
def test_a_control_that_the_copy_cannot_follow_fails(change, message):
    assert len(blocks.pulse_gates("vdd", CONTROL)) == 6
    with pytest.raises(MeasureError, match=message):
        blocks.pulse_gates("vdd", CONTROL.replace(*change))


def test_the_done_state_clears_in_each_window():
    line = blocks.clear_source([(0.0, 0.5e-9), (6.5e-9, 9.0e-9)])
    assert line == ("vclkb clkb_src 0 pwl(0.0000n 0 0.5000n 0 0.6000n {vdd} 6.5000n {vdd} 6.6000n 0 "
                    "9.0000n 0 9.1000n {vdd})")


def test_the_sense_source_pulses_then_waits_for_tsae():
    line = blocks.sense_source(9e-9, 16.5e-9)
    assert line.startswith("vsae sae_src 0 pwl(0.0000n 0 9.0000n 0 9.1000n {vdd} 10.0000n {vdd} 10.1000n 0 ")
    assert line.endswith("{16.5000n+tsae} 0 {16.5000n+tsae+1e-10} {vdd})")


def test_a_netlist_without_the_column_fails():
    with pytest.raises(MeasureError, match="no .subckt sram_column"):
        blocks.net_capacitance("* empty\n", "sram_column", "lat")


def test_a_net_without_capacitors_fails():
    with pytest.raises(MeasureError, match="no extracted capacitor on dout"):
        blocks.net_capacitance(NETLIST, "sram_column", "dout")


def test_the_corner_point_is_found_and_a_stranger_refused():
    assert blocks.own_point(1.5, -40) == 1 and blocks.own_point(1.95, 105) == 4
    with pytest.raises(MeasureError, match="not one of"):
        blocks.own_point(1.6, 0)


def test_the_stepped_temperatures_must_match_in_order():
    text = "Doing analysis at TEMP = 27.000000\nDoing analysis at TEMP = -40.000000\n"
    blocks.check_steps(text, [27, -40], "deck")
    with pytest.raises(MeasureError, match="in order"):
        blocks.check_steps(text, [-40, 27], "deck")
    with pytest.raises(MeasureError, match="1 analyses"):
        blocks.check_steps(text.splitlines()[0], [27, -40], "deck")


@pytest.mark.parametrize("order", [1, -1])
def test_the_earliest_capture_in_either_order(order):
    probes = [(1.2e-9, True), (0.8e-9, False), (1.0e-9, True), (0.9e-9, False), (0.95e-9, True)][::order]
    assert blocks.earliest_capture(probes) == pytest.approx(0.95e-9)


def test_a_capture_that_passes_before_it_fails_is_refused():
    with pytest.raises(MeasureError, match="not monotonic"):
        blocks.earliest_capture([(1.0e-9, True), (1.1e-9, False)])


def test_a_bracket_without_a_failure_is_refused():
    with pytest.raises(MeasureError, match="bracket holds no edge"):
        blocks.earliest_capture([(1.0e-9, True), (1.1e-9, True)])


def test_the_capture_probes_are_read_from_the_log():
    text = "capture_p0 pass 1.18009E-09\nnoise\ncapture_p0 fail 7.6716E-10\ncapture_p3 pass 2.5E-09\n"
    assert blocks.capture_probes(text) == {"p0": [(1.18009e-9, True), (0.76716e-9, False)], "p3": [(2.5e-9, True)]}


def timing_log(sae0, sae7, opening=0.1e-9, closing=0.4e-9):
    lines = []
    for index in range(5):
        for code in (blocks.CODES if index == 0 else (0, 7)):
            sae = sae0 + (sae7 - sae0) * code / 7
            lines += [f"en_p{index}c{code} = 2.0e-9", f"sae_p{index}c{code} = {2.0e-9 + sae:.6e}",
                      f"peak_p{index}c{code} = {blocks.POINTS[index][0]:.3f}",
                      f"open_p{index}c{code} = {2.0e-9 + sae + opening:.6e}",
                      f"lat_p{index}c{code} = {2.0e-9 + sae + closing:.6e}"]
    return "\n".join(lines)


def test_the_timing_results_measure_from_rwl_en():
    found, _ = values(timing_log(1.5e-9, 2.2e-9))
    results = blocks.timing_results(found, 0)
    assert results[0].sae[0] == pytest.approx(1.5e-9) and results[0].sae[7] == pytest.approx(2.2e-9)
    assert results[3].open == pytest.approx(0.1e-9)
    assert results[3].lat == pytest.approx(0.4e-9)


def test_a_lat_that_falls_before_it_rises_fails():
    found, _ = values(timing_log(1.5e-9, 2.2e-9, opening=0.4e-9, closing=0.1e-9))
    with pytest.raises(MeasureError, match="fell before it rose"):
        blocks.timing_results(found, 0)


def test_a_lat_that_rises_before_sae_fails():
    found, _ = values(timing_log(1.5e-9, 2.2e-9, opening=-0.05e-9))
    with pytest.raises(MeasureError, match="rise of lat"):
        blocks.timing_results(found, 0)


def test_a_runt_pulse_of_lat_fails():
    text = timing_log(1.5e-9, 2.2e-9).replace("peak_p1c7 = 1.500", "peak_p1c7 = 0.880")
    text = text.replace("peak_p3c0 = 1.950", "peak_p3c0 = 1.700")
    found, _ = values(text)
    with pytest.raises(MeasureError, match=r"VDD after sae: 0.880 V at 1.5 V, -40 C \(code 7\), "
                                           r"1.700 V at 1.95 V, -40 C \(code 0\)$"):
        blocks.timing_results(found, 0)


def test_a_timing_log_without_the_rise_of_lat_fails():
    found, _ = values(timing_log(1.5e-9, 2.2e-9).replace("open_p4c7", "other"))
    with pytest.raises(MeasureError, match="open_p4c7"):
        blocks.timing_results(found, 0)


def test_a_timing_log_that_lacks_a_code_fails():
    found, _ = values(timing_log(1.5e-9, 2.2e-9).replace("sae_p2c7", "other"))
    with pytest.raises(MeasureError, match="sae_p2c7"):
        blocks.timing_results(found, 0)


def test_idle_currents_are_drawn_and_the_data_kept():
    text = "\n".join(f"{supply}_p0 = -2e-9" for supply in blocks.IDLE_SUPPLIES) + "\nq0_p0 = 0.001\nq1_p0 = 1.79\n"
    found, _ = values(text)
    assert blocks.idle_results(found, {0: 1.8})[0]["vcol1"] == pytest.approx(2e-9)
    found["q0_p0"] = 1.2
    with pytest.raises(MeasureError, match="lost its data"):
        blocks.idle_results(found, {0: 1.8})


def test_a_capture_log_without_its_bisection_fails():
    text = "bracket_dout_p0 = 1.8\nbracket_first_p0 = 0.01\n"
    found, _ = values(text)
    with pytest.raises(MeasureError, match="bisection printed nothing"):
        blocks.capture_results(found, text, {0: 1.8})


def test_a_capture_probe_without_a_number_fails():
    with pytest.raises(MeasureError, match="no number"):
        blocks.capture_probes("capture_p0 pass 1.2.3E-9\n")


def column_log(dout_one, dout_zero):
    text = ["first_one_p0 = 0.01", "first_zero_p0 = 1.79", "last_one_p0 = 1.79", "last_zero_p0 = 0.01",
            "en_p0 = 16.6e-9", "rwl_p0 = 17.0e-9", "open_p0 = 21.6e-9", f"dout_one_p0 = {dout_one}",
            f"dout_zero_p0 = {dout_zero}", "qone_p0 = -50e-15", "qzero_p0 = -40e-15", "droop0_p0 = 1.79",
            "droop1_p0 = 1.78"]
    text += [f"blb{round(fraction * 100)}_p0 = {17.2e-9 + fraction * 1e-9}" for fraction in blocks.CROSSINGS]
    return values("\n".join(text))[0]


@pytest.mark.parametrize("order", [1, -1])
def test_dout_is_timed_from_the_rise_of_lat_to_the_later_edge(order):
    edges = (21.75e-9, 21.9e-9)[::order]
    point = blocks.column_results(column_log(*edges), {0: 1.8})[0]
    assert point.dout == pytest.approx(0.3e-9)
    assert point.rwl == pytest.approx(0.4e-9)


def test_dout_that_moves_before_lat_rises_fails():
    with pytest.raises(MeasureError, match="before lat rose"):
        blocks.column_results(column_log(21.5e-9, 21.9e-9), {0: 1.8})


def test_an_empty_column_log_fails():
    with pytest.raises(MeasureError, match="first_one_p0"):
        blocks.column_results({}, {0: 1.8})
