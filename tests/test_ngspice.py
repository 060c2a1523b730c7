import pytest

from conftest import CASES
from easel import measure, ngspice


def test_errors_finds_fatal_lines_and_keeps_measures():
    text = "Error: no such vector v(x)\nTimestep too small; time = 1e-9\nmeas tran t1 when v(a)=1 rise=1 failed!\nall fine"
    found = ngspice.errors(text)
    assert len(found) == 2 and "Timestep" in found[1]


def test_a_source_with_a_step_in_its_pwl_is_a_simulation_error():
    text = "Warning : voltage source v_clk has non-increasing PWL time points.\nall fine"
    assert ngspice.errors(text) == ["Warning : voltage source v_clk has non-increasing PWL time points."]


def test_a_measure_out_of_its_interval_is_not_a_simulation_error():
    text = "Error: measure  t_dout0  when(WHEN) : out of interval\n ERROR: fatal error in ngspice, exit(1)"
    assert ngspice.errors(text) == ["ERROR: fatal error in ngspice, exit(1)"]


def test_check_temperature():
    text = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    ngspice.check_temperature(text, 27, "deck")
    with pytest.raises(ngspice.SimulationError, match="not -40"):
        ngspice.check_temperature(text, -40, "deck")
    with pytest.raises(ngspice.SimulationError):
        ngspice.check_temperature("", 27, "deck")


def test_read_table_pairs_of_columns():
    table = ngspice.read_table(CASES / "search_pass.txt", 8)
    assert len(table) == 5 and len(table[0]) == 9
    assert table[2][1] == 1.8 and table[4][0] == pytest.approx(4e-7)


def test_read_table_refuses_garbled_and_short_rows():
    with pytest.raises(measure.MeasureError, match="line 2"):
        ngspice.read_table(CASES / "search_garbled.txt", 4)
    with pytest.raises(measure.MeasureError, match="not 16"):
        ngspice.read_table(CASES / "search_garbled.txt", 8)


def test_read_table_missing_file():
    with pytest.raises(FileNotFoundError):
        ngspice.read_table(CASES / "absent.txt", 8)


def test_node_voltages_of_an_operating_point():
    voltages = ngspice.node_voltages(CASES / "idle_op_raw.txt")
    assert voltages == {"vdd": 1.8, "xdut.rwl_en": pytest.approx(2.0936e-9), "xdut.xctl.xff_rd.a_27_47#": 1.75}


def test_node_voltages_refuse_a_garbled_or_long_file(tmp_path):
    text = (CASES / "idle_op_raw.txt").read_text()
    cases = {"cut.raw": text[:text.index("Values:")], "word.raw": text.replace("1.750000000000000e+00", "n/a"),
             "short.raw": text.replace("\t-4.200000000000000e-06\n", ""),
             "two.raw": text.replace("No. Points: 1", "No. Points: 2")}
    for name, body in cases.items():
        (tmp_path / name).write_text(body)
        with pytest.raises(measure.MeasureError):
            ngspice.node_voltages(tmp_path / name)
