import pytest

from easel import stimulus
from easel.stimulus import Cycle


def test_march_has_every_word_written_and_read_once_in_each_polarity():
    cycles = stimulus.march_cycles()
    writes = [cycle for cycle in cycles if cycle.kind == "write"]
    reads = [cycle for cycle in cycles if cycle.kind == "read"]
    assert len(writes) == 32 and len(reads) == 32
    expected = stimulus.expected_reads(cycles)
    assert expected[:2] == [0x5555, 0xAAAA] and expected[16:18] == [0xAAAA, 0x5555]
    for word in range(16):
        assert [cycle.word for cycle in cycles[:16]].count(word) == 1
        assert sum(1 for cycle in reads if cycle.word == word) == 2
    assert all(cycle.kind == "read" for cycle in cycles[16:32] + cycles[48:])


def test_reads_hold_the_clock_high_for_20_ns():
    cycles = [Cycle("write", 0, 1), Cycle("read", 0)]
    times = stimulus.timeline(cycles)
    assert times.falls[1] - times.rises[1] == pytest.approx(20e-9)
    assert times.falls[0] - times.rises[0] == pytest.approx(stimulus.WRITE_HIGH)


def test_samples_fall_just_before_the_next_rise():
    cycles = [Cycle("write", 0, 1), Cycle("read", 0), Cycle("read", 0)]
    times = stimulus.timeline(cycles)
    assert [index for index, _ in times.samples] == [1, 2]
    assert times.samples[0][1] == pytest.approx(times.rises[2] - stimulus.SAMPLE_BEFORE)
    assert times.samples[1][1] == pytest.approx(times.end - stimulus.SAMPLE_BEFORE)
    assert times.samples[0][1] > times.falls[1]


def test_a_long_low_phase_stops_the_clock():
    times = stimulus.timeline([Cycle("idle", low=20e-6), Cycle("idle")])
    assert times.rises[1] - times.falls[0] == pytest.approx(20e-6)


def test_inputs_change_after_the_previous_fall_and_before_the_rise():
    cycles = [Cycle("write", 5, 0x0001), Cycle("read", 5)]
    sources, times = stimulus.waveforms(cycles, 1.8, 3)
    change = times.falls[0] + stimulus.INPUT_DELAY
    assert f"{stimulus.spice_time(change)} 1.8 {stimulus.spice_time(change + stimulus.EDGE)} 0" in sources["we"]
    assert change < times.rises[1]
    assert sources["a0"] == "pwl(0 1.8)" and sources["a1"] == "pwl(0 0)"
    assert sources["trim0"] == "pwl(0 1.8)" and sources["trim2"] == "pwl(0 0)"


def test_symbolic_supply():
    sources, _ = stimulus.waveforms([Cycle("read", 0)], "vdd", 0)
    assert "{vdd}" in sources["clk"] and "1.8" not in sources["clk"]


def test_expected_reads_refuses_a_read_before_its_write():
    with pytest.raises(ValueError, match="before it is written"):
        stimulus.expected_reads([Cycle("read", 3)])


def test_cycles_refuse_bad_fields():
    with pytest.raises(ValueError):
        Cycle("erase")
    with pytest.raises(ValueError):
        Cycle("write", 16, 0)
    with pytest.raises(ValueError):
        Cycle("write", 0, 0x10000)


def test_expected_reads_start_from_the_preload():
    cycles = [Cycle("read", 2), Cycle("write", 2, 0x1234), Cycle("read", 2)]
    assert stimulus.expected_reads(cycles, {2: 0xBEEF}) == [0xBEEF, 0x1234]


def test_preload_sets_q_to_the_bit_and_qb_to_its_complement():
    levels = stimulus.preload_levels({3: 0x0001}, 1.8)
    assert levels["xdut.xcol0.xcell3.q"] == 1.8 and levels["xdut.xcol0.xcell3.qb"] == 0
    assert levels["xdut.xcol1.xcell3.q"] == 0 and levels["xdut.xcol1.xcell3.qb"] == 1.8
    assert len(levels) == 32


def test_a_short_high_phase_moves_the_fall_and_the_sample():
    times = stimulus.timeline([Cycle("read", 1, high=5e-9), Cycle("read", 2)])
    assert times.falls[0] - times.rises[0] == pytest.approx(5e-9)
    assert times.rises[1] - times.rises[0] == pytest.approx(15e-9)


def _pwl_times(text):
    words = text[len("pwl("):-1].split()
    return [float(word[:-1]) * 1e-9 if word.endswith("n") else float(word) for word in words[::2]]


def test_edges_after_a_20_us_hold_keep_their_width():
    # Times printed to five digits collapsed every edge after a 20 us hold into a step
    # at one time point, which ngspice warns of as non-increasing PWL time points.
    cycles = [Cycle("write", 3, 0x00FF), Cycle("idle", low=20e-6), Cycle("read", 3, high=5e-9), Cycle("read", 4)]
    sources, times = stimulus.waveforms(cycles, "vdd", 7)
    for name, text in sources.items():
        points = _pwl_times(text)
        assert all(later > earlier for earlier, later in zip(points, points[1:])), name
    clock = _pwl_times(sources["clk"])
    assert clock[-1] - clock[-2] == pytest.approx(stimulus.EDGE, rel=1e-6)
    assert clock[-2] == pytest.approx(times.falls[-1], abs=1e-15)
