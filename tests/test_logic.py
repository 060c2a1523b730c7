import pytest

from conftest import CASES
from easel import logic


def read(name):
    return (CASES / name).read_text()


def test_trim_failures_passing_run():
    assert logic.trim_failures(read("logic_bench_pass.txt")) == 0


def test_trim_failures_counts_each_failed_check():
    assert logic.trim_failures(read("logic_bench_fail.txt")) == 3


def test_trim_failures_refuses_a_bench_stopped_by_its_cycle_bound():
    with pytest.raises(logic.LogicError, match="error.*did not finish within 20000 cycles"):
        logic.trim_failures(read("logic_bench_timeout.txt"))


def test_trim_failures_refuses_a_run_without_finish():
    text = read("logic_bench_pass.txt").replace("$finish called", "stopped")
    with pytest.raises(logic.LogicError, match=r"\$finish"):
        logic.trim_failures(text)


def test_trim_failures_refuses_a_garbled_count():
    text = read("logic_bench_pass.txt").replace("failures = 0", "failures = none")
    with pytest.raises(logic.LogicError, match="failures as 'none'"):
        logic.trim_failures(text)


def test_trim_failures_refuses_a_missing_count():
    text = read("logic_bench_pass.txt").replace("failures = 0\n", "")
    with pytest.raises(logic.LogicError, match="no failures"):
        logic.trim_failures(text)


def test_trim_failures_refuses_missing_cases():
    text = read("logic_bench_pass.txt").replace("cases = 9", "cases = 8")
    with pytest.raises(logic.LogicError, match="8 cases, not 9"):
        logic.trim_failures(text)


def test_trim_failures_refuses_a_count_that_disagrees_with_its_lines():
    text = read("logic_bench_fail.txt").replace("failures = 3", "failures = 1")
    with pytest.raises(logic.LogicError, match="counted 1 failures but printed 3"):
        logic.trim_failures(text)


def test_reset_unknown_outputs_known_answer():
    assert logic.reset_unknown_outputs(read("logic_reset_unknown.txt")) == 3


def test_reset_unknown_outputs_refuses_zero_beside_named_unknowns():
    text = read("logic_reset_unknown.txt").replace("reset_unknown_outputs = 3", "reset_unknown_outputs = 0")
    with pytest.raises(logic.LogicError, match="named unknown outputs but counted none"):
        logic.reset_unknown_outputs(text)


def test_reset_unknown_outputs_refuses_an_empty_output():
    with pytest.raises(logic.LogicError, match=r"\$finish"):
        logic.reset_unknown_outputs("")


def test_trim_failures_refuses_a_run_time_error_of_the_simulator():
    text = "%load/v error: Net arg not a signal?\n" + read("logic_bench_pass.txt")
    with pytest.raises(logic.LogicError, match="reported an error: %load/v error"):
        logic.trim_failures(text)
    text = read("logic_bench_pass.txt") + "VVP ERROR: %cmp/u operand width mismatch\n"
    with pytest.raises(logic.LogicError, match="reported an error: VVP ERROR"):
        logic.trim_failures(text)
