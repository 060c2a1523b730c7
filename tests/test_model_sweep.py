import pytest

import model_sweep
from easel.measure import MeasureError


def line(vdd, temp, code, access, blb, ok=1):
    return f"sweep {vdd:.2f} {temp:.1f} {code} {access:.4f} {blb:.4f} 0.0500 {ok}"


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_points_are_picked_in_either_order(order):
    text = "\n".join([line(1.5, -40, 1, 3.9, 0.95), line(1.8, 27, 1, 1.9, 0.91), line(1.95, 105, 1, 1.5, 0.97),
                      line(1.5, -40, 4, 9.9, 0.10)][::order])
    slowest, narrowest, failures = model_sweep.worst(model_sweep.sweep_rows(text, "tt"), 1)
    assert slowest["access_ns"] == 3.9 and (slowest["vdd"], slowest["temp"]) == (1.5, -40)
    assert narrowest["blb_diff_frac"] == 0.91 and not failures


def test_a_failing_read_is_listed():
    text = "\n".join([line(1.5, -40, 2, 3.9, 0.95), line(1.95, 105, 2, 1.5, 0.4, ok=0)])
    _, _, failures = model_sweep.worst(model_sweep.sweep_rows(text, "ff_hot"), 2)
    assert [(row["vdd"], row["temp"]) for row in failures] == [(1.95, 105)]


@pytest.mark.parametrize("text, message", [
    ("sweep 1.50 -40.0 1 3.9 0.95 0.05", "not 7"),
    ("sweep 1.50 -40.0 1 3.9 nope 0.05 1", "not a number"),
    ("sweep 1.50 -40.0 1 3.9 0.95 0.05 0.5", "not an integer"),
    ("trim_code = 1", "no sweep"),
])
def test_a_garbled_sweep_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        model_sweep.sweep_rows(text, "tt")


def test_the_searched_code_must_be_printed():
    assert model_sweep.searched_code("x\ntrim_code = 3\n") == 3
    with pytest.raises(MeasureError, match="no trim_code"):
        model_sweep.searched_code("x\n")
