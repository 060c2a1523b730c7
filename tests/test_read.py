import re

import pytest

import read
from easel import stimulus


def seconds(word):
    assert word.endswith("n"), f"{word} is not a time in nanoseconds"
    return float(word[:-1]) * 1e-9


def test_clock_measure_takes_the_fall_that_starts_the_toggling_read():
    times = stimulus.timeline(read.cycles())
    line, _ = read.clock_measures(times, 1.8)
    found = re.fullmatch(r"meas tran t_clk when v\(clk\)=(\S+) fall=1 td=(\S+)", line)
    assert found and float(found[1]) == pytest.approx(0.9)
    assert times.falls[0] < seconds(found[2]) < times.falls[1]
    assert times.falls[1] == pytest.approx(30e-9)


def test_clamp_measure_takes_the_return_after_the_toggling_read():
    times = stimulus.timeline(read.cycles())
    _, line = read.clock_measures(times, 1.8)
    found = re.fullmatch(r"meas tran t_clamp when v\(xdut\.blb_clr\)=(\S+) rise=1 td=(\S+)", line)
    assert found and float(found[1]) == pytest.approx(0.9)
    assert seconds(found[2]) == pytest.approx(times.falls[1])
