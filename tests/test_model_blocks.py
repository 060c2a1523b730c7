import pytest

from easel import blocks
from easel.measure import MeasureError, values

NETLIST = """* cells
.subckt sram_column bl blb lat vdd vss
Cw1 lat vss 1.5e-15
Cw2 blb lat 2.0e-15
Cw3 blb vss 9.0e-15
.ends
"""


def test_the_lat_wire_sums_every_capacitor_on_lat():
    assert blocks.net_capacitance(NETLIST, "sram_column", "lat") == pytest.approx(3.5e-15)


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


def timing_log(sae0, sae7):
    lines = []
    for index in range(5):
        for code in (blocks.CODES if index == 0 else (0, 7)):
            sae = sae0 + (sae7 - sae0) * code / 7
            lines += [f"en_p{index}c{code} = 2.0e-9", f"sae_p{index}c{code} = {2.0e-9 + sae:.6e}",
                      f"lat_p{index}c{code} = {2.0e-9 + sae + 0.2e-9:.6e}"]
    return "\n".join(lines)


def test_the_timing_results_measure_from_rwl_en():
    found, _ = values(timing_log(1.5e-9, 2.2e-9))
    results = blocks.timing_results(found, 0)
    assert results[0].sae[0] == pytest.approx(1.5e-9) and results[0].sae[7] == pytest.approx(2.2e-9)
    assert results[3].lat == pytest.approx(0.2e-9)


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


def test_an_empty_column_log_fails():
    with pytest.raises(MeasureError, match="first_one_p0"):
        blocks.column_results({}, {0: 1.8})
