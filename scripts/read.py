#!/usr/bin/env python3
"""Read bench: the trim search, then the target word read after its inverse and read again."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from easel import bench, measure, ngspice, stimulus  # noqa: E402
from easel.stimulus import spice_time  # noqa: E402

TARGET = 15
PATTERN = 0xAAAA

# The march holds the 20 ns precharge; here a short high phase only shortens the run.
READ_HIGH = 5e-9


def preload():
    """The target holds the pattern and the other 15 words its inverse, so every column's other cells oppose it."""
    return {word: PATTERN if word == TARGET else PATTERN ^ 0xFFFF for word in range(16)}


def cycles():
    """The word before the target, the target, then the target again, which must leave dout still."""
    return [stimulus.Cycle("read", TARGET - 1, high=READ_HIGH), stimulus.Cycle("read", TARGET, high=READ_HIGH),
            stimulus.Cycle("read", TARGET, high=READ_HIGH)]


def access_measures(times, vdd):
    """Edges of the read that toggles every bit, the second cycle."""
    start = times.falls[1]
    half = vdd / 2
    lines = [f"meas tran t_rwl when v(xdut.rwl{TARGET})={half} rise=1 td={spice_time(start)}",
             f"meas tran t_sae when v(xdut.sae)={half} rise=1 td={spice_time(start)}",
             f"meas tran t_lat_open when v(xdut.lat)={half} rise=1 td={spice_time(start)}",
             f"meas tran t_lat when v(xdut.lat)={half} fall=1 td={spice_time(start)}"]
    lines += [f"meas tran t_dout{bit} when v(dout{bit})={half} cross=1 td={spice_time(start)}" for bit in range(16)]
    lines += [f"meas tran blb{bit} find v(xdut.blb{bit}) when v(xdut.sae)={half} rise=1 td={spice_time(start)}" for bit in range(16)]
    return lines


def capture_window(found):
    """Opening and closing edges of the output latch at sae, from access_measures."""
    return measure.need(found, "t_lat_open"), measure.need(found, "t_lat")


def edge_measures(times, vdd):
    """Edges of the read that toggles every bit, and the extremes of dout over the repeated read."""
    repeat_from, repeat_to = times.rises[2], times.samples[2][1]
    lines = access_measures(times, vdd)
    for bit in range(16):
        lines += [f"meas tran high{bit} max v(dout{bit}) from={spice_time(repeat_from)} to={spice_time(repeat_to)}",
                  f"meas tran low{bit} min v(dout{bit}) from={spice_time(repeat_from)} to={spice_time(repeat_to)}"]
    return lines


def clock_measures(times, vdd):
    """The macro's clk pin, behind its bench buffer, falling at the start of the read that toggles every bit, and the
    clamp's return at the end of that read."""
    return [f"meas tran t_clk when v(clk)={vdd / 2} fall=1 td={spice_time(times.rises[1])}",
            f"meas tran t_clamp when v(xdut.blb_clr)={vdd / 2} rise=1 td={spice_time(times.falls[1])}"]


def main():
    setting = bench.Setting.from_environment()
    result = bench.search(setting, minutes=40)

    # Read the target after its inverse and again, at the corner's supply and temperature
    sequence = cycles()
    lines = bench.frame(setting, setting.vdd, setting.temp, "read")
    stimulus_lines, times = bench.stimulus_lines(sequence, setting.vdd, result["trim_code"])
    lines += stimulus_lines

    # Start from the idle operating point with the array preloaded
    start = bench.preloaded_start(setting, lines, stimulus.preload_levels(preload(), setting.vdd), minutes=10)
    lines += ["", "* idle operating point with the array preloaded, so the run starts at the reads", *start]
    saves = ["v(clk)", "v(xdut.blb_clr)", f"v(xdut.rwl{TARGET})", "v(xdut.sae)", "v(xdut.lat)",
             *(f"v(xdut.blb{bit})" for bit in range(16))]
    measures = bench.sample_measures(times) + edge_measures(times, setting.vdd) + clock_measures(times, setting.vdd)
    lines += bench.transient(sequence, times, saves, measures, bench.EDGE_STEP, start="uic")
    deck = setting.folder / "read.sp"
    deck.write_text("\n".join(lines) + "\n")
    text = ngspice.run(deck, minutes=30)
    ngspice.check_temperature(text, setting.temp, deck.name)
    found, failed = measure.values(text)

    reads = bench.sampled_reads(found, times)
    errors = measure.bit_errors(reads, stimulus.expected_reads(sequence, preload()), setting.vdd)
    access = clock_to_dout = cycle = blb = glitch = glitch_bits = math.nan
    if errors == 0 and not failed:
        edges = {bit: measure.need(found, f"t_dout{bit}") for bit in range(16)}
        capture = capture_window(found)
        try:
            access = measure.access_time(measure.need(found, "t_rwl"), edges, capture)
        except measure.MeasureError as error:
            print(f"no access time stands: {error}")
        try:
            clock_to_dout = measure.clock_to_output(measure.need(found, "t_clk"), edges, capture)
        except measure.MeasureError as error:
            print(f"no clock-to-output time stands: {error}")
        cycle = measure.cycle_time(measure.need(found, "t_clk"), measure.need(found, "t_clamp"))
        levels = [measure.need(found, f"blb{bit}") for bit in range(16)]
        blb = measure.blb_difference(levels, PATTERN, setting.vdd)
        highest = [measure.need(found, f"high{bit}") for bit in range(16)]
        lowest = [measure.need(found, f"low{bit}") for bit in range(16)]
        glitch, glitch_bits = measure.glitch(highest, lowest, PATTERN, setting.vdd)
    else:
        print(f"the reads returned {errors} wrong bits (failed measures: {sorted(failed)}), so no access time stands")

    print(f"access_ns = {access * 1e9:.4f}" if math.isfinite(access) else "access_ns = nan")
    print(f"clk_to_dout_ns = {clock_to_dout * 1e9:.4f}" if math.isfinite(clock_to_dout) else "clk_to_dout_ns = nan")
    print(f"cycle_ns = {cycle * 1e9:.4f}" if math.isfinite(cycle) else "cycle_ns = nan")
    print(f"blb_diff_frac = {blb:.4f}" if math.isfinite(blb) else "blb_diff_frac = nan")
    print(f"dout_glitch_frac = {glitch:.4f}" if math.isfinite(glitch) else "dout_glitch_frac = nan")
    print(f"dout_glitch_bits = {glitch_bits}" if math.isfinite(glitch_bits) else "dout_glitch_bits = nan")
    print(f"read_errors = {errors}")
    print(f"trim_code = {result['trim_code']}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, ngspice.SimulationError) as error:
        sys.exit(f"read: {error}")
