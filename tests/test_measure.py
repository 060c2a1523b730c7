import math

import pytest

from conftest import CASES
from easel import measure


def test_values_reads_figures_and_failed_measures():
    found, failed = measure.values((CASES / "read_log.txt").read_text())
    assert found["t_rwl"] == pytest.approx(100.2e-9)
    assert found["blb3"] == pytest.approx(1.45)
    assert failed == {"t_sae"}


def test_garbled_figure_is_missing_and_need_says_so():
    found, _ = measure.values((CASES / "read_log.txt").read_text())
    with pytest.raises(measure.MeasureError, match="access_ns"):
        measure.need(found, "access_ns")


def test_need_refuses_nan():
    with pytest.raises(measure.MeasureError, match="finite"):
        measure.need({"x": math.nan}, "x")


def test_word_from_levels_bit_zero_first():
    levels = [1.8] + [0.0] * 15
    assert measure.word_from_levels(levels, 1.8) == (0x0001, 0)
    assert measure.word_from_levels(levels[::-1], 1.8) == (0x8000, 0)


def test_word_from_levels_counts_undecided():
    levels = [0.9] + [0.0] * 15
    assert measure.word_from_levels(levels, 1.8) == (0, 1)


def test_bit_errors_known_answers():
    good = [[1.8 if 0x5555 >> bit & 1 else 0.0 for bit in range(16)]]
    assert measure.bit_errors(good, [0x5555], 1.8) == 0
    assert measure.bit_errors(good, [0xAAAA], 1.8) == 16
    one_flip = [list(good[0])]
    one_flip[0][3] = 1.8
    assert measure.bit_errors(one_flip, [0x5555], 1.8) == 1
    two_flips = [list(one_flip[0])]
    two_flips[0][5] = 1.8
    assert measure.bit_errors(two_flips, [0x5555], 1.8) == 2


def test_bit_errors_counts_a_level_between_the_rails_once():
    levels = [[0.9] + [0.0] * 15]
    assert measure.bit_errors(levels, [0x0000], 1.8) == 1
    assert measure.bit_errors(levels, [0x0001], 1.8) == 1


def test_bit_errors_needs_one_sample_per_read():
    with pytest.raises(measure.MeasureError, match="sampled"):
        measure.bit_errors([[0.0] * 16], [0, 0], 1.8)


def rows(path):
    from easel import ngspice
    return ngspice.read_table(path, 8)


def test_search_result_first_pass_and_guard_step():
    result = measure.search_result(rows(CASES / "search_pass.txt"), 1.8)
    assert result == {"tried": [0, 1, 2], "first_code": 2, "trim_code": 3, "search_fail": 0}


def test_search_result_fail_flag():
    table = [[0, 0, 0, 0, 0, 0, 1.8, 1.8, 1.8], [1, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8]]
    result = measure.search_result(table, 1.8)
    assert result["search_fail"] == 1 and result["first_code"] is None and result["trim_code"] == 7


def test_search_result_clamps_at_the_top_code():
    table = [[0, 1.8, 1.8, 1.8, 0, 0, 1.8, 1.8, 1.8], [1, 1.8, 1.8, 1.8, 1.8, 0, 1.8, 1.8, 1.8]]
    assert measure.search_result(table, 1.8)["trim_code"] == 7


def test_search_result_refuses_a_code_that_is_not_first_plus_one():
    table = [[0, 1.8, 0, 0, 0, 0, 0, 0, 0], [1, 1.8, 0, 0, 1.8, 0, 1.8, 0, 0]]
    with pytest.raises(measure.MeasureError, match="returned code 1"):
        measure.search_result(table, 1.8)


def test_search_result_needs_done():
    with pytest.raises(measure.MeasureError, match="done"):
        measure.search_result([[0, 0, 0, 0, 0, 0, 0, 0, 0]], 1.8)
    with pytest.raises(measure.MeasureError, match="no waveform"):
        measure.search_result([], 1.8)


def test_access_time_is_the_later_of_the_slowest_dout_edge_and_the_closing():
    assert measure.access_time(1.0e-9, {0: 3.0e-9, 1: 3.4e-9}, (2.5e-9, 3.1e-9)) == pytest.approx(2.4e-9)
    assert measure.access_time(1.0e-9, {0: 3.4e-9, 1: 3.0e-9}, (2.5e-9, 3.1e-9)) == pytest.approx(2.4e-9)
    assert measure.access_time(0.5e-9, {0: 2.5e-9}, (2.4e-9, 2.9e-9)) == pytest.approx(2.4e-9)
    assert measure.access_time(0.5e-9, {0: 2.9e-9}, (2.4e-9, 2.5e-9)) == pytest.approx(2.4e-9)


def test_access_time_refuses_dout_ahead_of_the_opening():
    with pytest.raises(measure.MeasureError, match="dout1 moved before the capture opened"):
        measure.access_time(1.0e-9, {0: 3.0e-9, 1: 1.5e-9}, (2.5e-9, 3.0e-9))


def test_access_time_refuses_missing_or_swapped_edges():
    with pytest.raises(measure.MeasureError, match="opening and closing"):
        measure.access_time(1.0e-9, {0: 2.0e-9}, None)
    with pytest.raises(measure.MeasureError, match="capture closing edge"):
        measure.access_time(1.0e-9, {0: 2.0e-9}, (1.5e-9, None))
    with pytest.raises(measure.MeasureError, match="before RWL"):
        measure.access_time(5.0e-9, {0: 6.0e-9}, (3.0e-9, 3.5e-9))
    with pytest.raises(measure.MeasureError, match="closed before it opened"):
        measure.access_time(1.0e-9, {0: 3.0e-9}, (2.5e-9, 2.0e-9))
    with pytest.raises(measure.MeasureError, match="no dout"):
        measure.access_time(1.0e-9, {}, (3.0e-9, 3.5e-9))
    with pytest.raises(measure.MeasureError, match="dout0 edge"):
        measure.access_time(1.0e-9, {0: math.nan}, (3.0e-9, 3.5e-9))


def held_levels(word, vdd):
    high = [vdd if word >> bit & 1 else 0.0 for bit in range(16)]
    return list(high), list(high)


def test_glitch_known_answer_on_either_level():
    highest, lowest = held_levels(0xAAAA, 1.8)
    assert measure.glitch(highest, lowest, 0xAAAA, 1.8) == (0.0, 0)
    lowest[1] = 0.9
    assert measure.glitch(highest, lowest, 0xAAAA, 1.8) == (pytest.approx(0.5), 1)
    highest[0] = 0.36
    assert measure.glitch(highest, lowest, 0xAAAA, 1.8) == (pytest.approx(0.5), 2)


def test_glitch_takes_the_largest_move_in_either_order():
    highest, lowest = held_levels(0x0003, 1.8)
    lowest[0], lowest[1] = 1.62, 1.08
    assert measure.glitch(highest, lowest, 0x0003, 1.8) == (pytest.approx(0.4), 1)
    lowest[0], lowest[1] = 1.08, 1.62
    assert measure.glitch(highest, lowest, 0x0003, 1.8) == (pytest.approx(0.4), 1)


def test_glitch_ignores_a_bump_under_a_tenth_of_vdd():
    highest, lowest = held_levels(0xFFFF, 1.8)
    lowest[7] = 1.7
    assert measure.glitch(highest, lowest, 0xFFFF, 1.8)[1] == 0


def test_glitch_refuses_missing_levels():
    highest, lowest = held_levels(0xAAAA, 1.8)
    with pytest.raises(measure.MeasureError, match="16 highs"):
        measure.glitch(highest[:15], lowest, 0xAAAA, 1.8)
    highest[4] = math.nan
    with pytest.raises(measure.MeasureError, match="dout4"):
        measure.glitch(highest, lowest, 0xAAAA, 1.8)


def test_blb_difference_known_answer_and_worst_pair():
    levels = [1.7 if bit % 2 == 0 else 0.5 for bit in range(16)]
    assert measure.blb_difference(levels, 0xAAAA, 1.8) == pytest.approx(1.2 / 1.8)
    levels[0], levels[1] = 1.6, 0.7
    assert measure.blb_difference(levels, 0xAAAA, 1.8) == pytest.approx(0.9 / 1.8)
    levels[0], levels[1], levels[2], levels[3] = 1.7, 0.5, 1.6, 0.7
    assert measure.blb_difference(levels, 0xAAAA, 1.8) == pytest.approx(0.9 / 1.8)


def test_blb_difference_sign_follows_the_data():
    levels = [1.7 if bit % 2 == 0 else 0.5 for bit in range(16)]
    assert measure.blb_difference(levels, 0x5555, 1.8) == pytest.approx(-1.2 / 1.8)


def test_blb_difference_needs_both_kinds_of_column():
    with pytest.raises(measure.MeasureError, match="reading 0 and"):
        measure.blb_difference([1.0] * 16, 0xFFFF, 1.8)
    with pytest.raises(measure.MeasureError, match="16 BLB"):
        measure.blb_difference([1.0] * 15, 0xAAAA, 1.8)


def test_clock_to_output_is_the_later_of_the_slowest_dout_edge_and_the_closing():
    assert measure.clock_to_output(0.6e-9, {0: 3.0e-9, 1: 3.4e-9}, (2.5e-9, 2.9e-9)) == pytest.approx(2.8e-9)
    assert measure.clock_to_output(0.6e-9, {0: 3.4e-9, 1: 3.0e-9}, (2.5e-9, 2.9e-9)) == pytest.approx(2.8e-9)
    assert measure.clock_to_output(0.6e-9, {0: 3.0e-9}, (2.5e-9, 3.4e-9)) == pytest.approx(2.8e-9)


def test_clock_to_output_refuses_a_missing_clock_or_dout_edge():
    with pytest.raises(measure.MeasureError, match="clk edge"):
        measure.clock_to_output(None, {0: 3.0e-9}, (2.5e-9, 2.9e-9))
    with pytest.raises(measure.MeasureError, match="clk edge"):
        measure.clock_to_output(math.nan, {0: 3.0e-9}, (2.5e-9, 2.9e-9))
    with pytest.raises(measure.MeasureError, match="dout3 edge"):
        measure.clock_to_output(0.6e-9, {0: 3.0e-9, 3: math.nan}, (2.5e-9, 2.9e-9))
    with pytest.raises(measure.MeasureError, match="before clk fell"):
        measure.clock_to_output(2.6e-9, {0: 3.0e-9}, (2.5e-9, 2.9e-9))


def test_cycle_time_known_answer():
    assert measure.cycle_time(30.2e-9, 33.7e-9) == pytest.approx(3.5e-9)


def test_cycle_time_refuses_a_clamp_before_the_clock():
    with pytest.raises(measure.MeasureError, match="before clk fell"):
        measure.cycle_time(33.7e-9, 30.2e-9)


def test_cycle_time_needs_both_edges():
    with pytest.raises(measure.MeasureError, match="clamp edge"):
        measure.cycle_time(30.2e-9, math.nan)
    with pytest.raises(measure.MeasureError, match="clk edge"):
        measure.cycle_time(None, 30.2e-9)
