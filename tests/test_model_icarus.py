import shutil
import subprocess

import pytest

from conftest import CASES, ROOT

MODEL = ROOT / "model" / "sram16x16_model.sv"
KNOWN = CASES / "model_parameters_known.txt"

CHECK_BENCH = """`timescale 1ns / 1ps
module check;
  logic clk = 0, cs = 0, we = 0;
  logic [3:0] addr = 0;
  logic [15:0] din = 0, dout;
  logic [2:0] trim = 3;
  realtime changed;
  sram16x16_model dut (.*);
  always @(dout) changed = $realtime;
  task automatic access(input logic write, input logic [15:0] data);
    cs = 1; we = write; addr = 4'd15; din = data;
    #5 clk = 1;
    #5 clk = 0;
    cs = 0;
    #10;
  endtask
  initial begin
    dut.load_parameters("@PARAMETERS@");
    $display("access = %.6f", dut.access_ns(1));
    $display("blb = %.6f", dut.blb_diff_frac(1));
    $display("leak = %.7f", dut.leak_na_per_bit(3));
    for (int code = 0; code < 8; code++) $display("ok%0d = %0d", code, dut.read_ok(code));
    access(1, 16'hAAAA);
    access(0, 16'h0000);
    $display("word = %0d", dout);
    $display("delay = %.4f", changed - 30.0);
    trim = 1;
    access(0, 16'h0000);
    $display("weak = %0d", dout);
    dut.vdd = 1.5;
    $display("access_low = %.6f", dut.access_ns(1));
    dut.vdd = 1.8;
    dut.die_read_scale = 0.5;
    for (int code = 0; code < 8; code++) $display("weak%0d = %0d", code, dut.read_ok(code));
    $finish;
  end
endmodule
"""


def run_check(tmp_path, parameters):
    bench = tmp_path / "check.sv"
    bench.write_text(CHECK_BENCH.replace("@PARAMETERS@", str(parameters)))
    build = tmp_path / "check"
    subprocess.run(["iverilog", "-g2012", "-o", str(build), str(MODEL), str(bench)], check=True)
    done = subprocess.run(["vvp", "-n", str(build)], capture_output=True, text=True, timeout=60)
    print(done.stdout)
    return done.stdout + done.stderr


def figures(text):
    return {name.strip(): float(value) for name, _, value in
            (line.partition(" = ") for line in text.splitlines() if " = " in line)}


@pytest.fixture(autouse=True)
def icarus():
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on the path")


def test_the_model_gives_its_equations_on_known_parameters(tmp_path):
    print("model on the hand-written known parameters")
    found = figures(run_check(tmp_path, KNOWN))
    # t_sae0 + t_step - t_rwl + max(t_lat, t_open + t_dout) = 1.5 + 0.1 - 0.3 + max(0.2, 0.1 + 0.4)
    assert found["access"] == pytest.approx(1.8, abs=1e-6)
    # BLB of the 1 in its tail 0.1 ns past the knee, against 1.8 V less the droop of 1e-4 V/ns over 1.3 ns
    assert found["blb"] == pytest.approx((1.8 - 1.3e-4 - 0.54 * 0.6065307) / 1.8, abs=1e-5)
    assert found["leak"] == pytest.approx(38.8 / 256, abs=1e-7)
    assert [found[f"ok{code}"] for code in range(8)] == [0, 0, 1, 1, 1, 1, 1, 1]
    assert found["access_low"] == pytest.approx(1.5 * 1.3498588 + 0.3, abs=1e-5)
    assert [found[f"weak{code}"] for code in range(8)] == [0, 0, 0, 0, 0, 0, 0, 1]


def test_a_read_returns_the_word_after_its_delay(tmp_path):
    found = figures(run_check(tmp_path, KNOWN))
    assert found["word"] == 0xAAAA
    # t_rwl plus the access time at code 3 after the falling clock
    assert found["delay"] == pytest.approx(0.3 + 2.0, abs=1e-3)
    assert found["weak"] == 0


def test_a_late_closing_edge_sets_the_access(tmp_path):
    print("model with the capture closing after dout has moved")
    path = tmp_path / "late_close.txt"
    path.write_text(KNOWN.read_text().replace("t_lat_ln0 -1.60943791243\n", "t_lat_ln0 -0.105360515658\n"))
    found = figures(run_check(tmp_path, path))
    # 1.5 + 0.1 - 0.3 + max(0.9, 0.1 + 0.4)
    assert found["access"] == pytest.approx(2.2, abs=1e-6)
    # the later close lets every code from 0 capture the 1
    assert [found[f"ok{code}"] for code in range(8)] == [1] * 8


def test_a_late_opening_edge_sets_the_access(tmp_path):
    path = tmp_path / "late_open.txt"
    path.write_text(KNOWN.read_text().replace("t_open_ln0 -2.30258509299\n", "t_open_ln0 -0.510825623766\n"))
    found = figures(run_check(tmp_path, path))
    # 1.5 + 0.1 - 0.3 + max(0.2, 0.6 + 0.4), and the closing edge, which decides the capture, is unchanged
    assert found["access"] == pytest.approx(2.3, abs=1e-6)
    assert [found[f"ok{code}"] for code in range(8)] == [0, 0, 1, 1, 1, 1, 1, 1]


@pytest.mark.parametrize("change, message", [
    (("t_step_temp 0\n", "t_step_temp 0x1\n"), "garbled line"),
    (("t_step_temp 0\n", "t_slope_temp 0\n"), "unknown parameter t_slope_temp"),
    (("t_step_temp 0\n", ""), "no value for t_step_temp"),
    (("t_open_inv_v 0\n", ""), "no value for t_open_inv_v"),
    (("t_open_temp 0\n", "t_open_temp zero\n"), "garbled line"),
])
def test_the_model_stops_on_a_bad_parameter_file(tmp_path, change, message):
    path = tmp_path / "bad.txt"
    path.write_text(KNOWN.read_text().replace(*change))
    text = run_check(tmp_path, path)
    assert "FATAL" in text and message in text and "access =" not in text


def test_the_model_stops_on_a_missing_parameter_file(tmp_path):
    text = run_check(tmp_path, tmp_path / "absent.txt")
    assert "FATAL" in text and "no parameter file" in text


def test_the_model_bench_searches_and_marches_on_known_parameters(tmp_path):
    print("trim_search around the model, then the march, on the known parameters")
    build = tmp_path / "model_bench"
    subprocess.run(["iverilog", "-g2012", "-o", str(build), str(ROOT / "rtl" / "trim_search.sv"), str(MODEL),
                    str(ROOT / "model" / "model_bench.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(build), f"+parameters={KNOWN}", "+vdd_mv=1800", "+temp_c=27"],
                          capture_output=True, text=True, timeout=120)
    print(done.stdout)
    found = figures(done.stdout)
    assert found["first_code"] == 2 and found["trim_code"] == 3 and found["search_fail"] == 0
    # t_sae0 falls at 1.95 V, so code 3 no longer waits for the capture there
    assert found["march_bit_errors"] == 0 and found["grid_read_failures"] == 3
    assert "grid 1.95 V, 105 C: the read fails" in done.stdout and "worst_access_ns = nan" in done.stdout
    assert found["access_ns"] == pytest.approx(2.0, abs=1e-4)


def test_the_tt_parameters_of_the_model_bench_load_and_search(tmp_path):
    print("model bench on the generated tt parameters")
    build = tmp_path / "model_bench"
    subprocess.run(["iverilog", "-g2012", "-o", str(build), str(ROOT / "rtl" / "trim_search.sv"), str(MODEL),
                    str(ROOT / "model" / "model_bench.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(build), f"+parameters={CASES / 'model_parameters_tt.txt'}",
                           "+vdd_mv=1800", "+temp_c=27"], capture_output=True, text=True, timeout=120)
    text = done.stdout + done.stderr
    assert "FATAL" not in text, text
    found = figures(done.stdout)
    assert found["trim_code"] == 1 and found["march_bit_errors"] == 0 and found["grid_read_failures"] == 0
    assert 1.5 < found["access_ns"] < 2.5
