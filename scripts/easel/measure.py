"""Figures of the command benches, computed from what ngspice printed."""

import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")
FAILED = re.compile(r"^\s*(?:Error: measure\s+(\w+)|\.?meas\w*\s+\w+\s+(\w+).*failed!)", re.I)


class MeasureError(Exception):
    """A figure that can't be computed from the run."""


def values(text):
    """{name in lower case: last value} of the 'name = number' lines, and the set of failed measures."""
    found, failed = {}, set()
    for line in text.splitlines():
        if match := FAILED.match(line):
            failed.add((match[1] or match[2]).lower())
        elif match := VALUE.match(line):
            found[match[1].lower()] = float(match[2])
    return found, failed


def need(found, name):
    if name not in found:
        raise MeasureError(f"the run printed no value for {name}")
    value = found[name]
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number")
    return value


def word_from_levels(levels, vdd):
    """The 16-bit word read from 16 output voltages (bit 0 first), and the number of undecided bits."""
    if len(levels) != 16:
        raise MeasureError(f"a word needs 16 levels, not {len(levels)}")
    word, undecided = 0, 0
    for bit, level in enumerate(levels):
        if level > 0.7 * vdd:
            word |= 1 << bit
        elif level >= 0.3 * vdd:
            undecided += 1
    return word, undecided


def bit_errors(sampled, expected, vdd):
    """Bits that differ from the expected words; a bit between 30% and 70% of VDD counts as wrong."""
    if len(sampled) != len(expected):
        raise MeasureError(f"{len(sampled)} reads were sampled for {len(expected)} expected")
    errors = 0
    for levels, want in zip(sampled, expected):
        word, undecided = word_from_levels(levels, vdd)
        errors += bin((word ^ want) & 0xFFFF).count("1")
        for bit, level in enumerate(levels):
            if 0.3 * vdd <= level <= 0.7 * vdd and not (word ^ want) >> bit & 1:
                errors += 1
    return errors


def search_result(table, vdd):
    """Codes tried, first passing code, returned code and fail flag from the search's sampled waveforms.

    table holds rows (time, trim0, trim1, trim2, done, fail, code0, code1, code2), in volts.
    """
    if not table:
        raise MeasureError("the search run wrote no waveform")
    half = vdd / 2

    def bits(row, first):
        return sum(int(row[first + bit] > half) << bit for bit in range(3))

    done_at = next((index for index, row in enumerate(table) if row[4] > half), None)
    if done_at is None:
        raise MeasureError("the search never raised done")
    tried = []
    for row in table[:done_at]:
        code = bits(row, 1)
        if not tried or tried[-1] != code:
            tried.append(code)
    last = table[-1]
    failed = last[5] > half
    code = bits(last, 6)
    first = None if failed else tried[-1]
    if not failed and code != min(first + 1, 7):
        raise MeasureError(f"the search returned code {code} after a first pass at {first}")
    return {"tried": tried, "first_code": first, "trim_code": code, "search_fail": int(failed)}


def latched_after(start, start_name, start_event, dout_edges, capture):
    """The later of the slowest dout edge and the capture's closing edge, less start.

    capture is (opening, closing), the output latch's open window at sae. Every dout edge must follow the opening,
    which must follow start, and the closing must follow the opening.
    """
    if not dout_edges:
        raise MeasureError("no dout edge was measured")
    if capture is None or len(capture) != 2:
        raise MeasureError("the capture needs its opening and closing edges")
    opening, closing = capture
    named = [(start_name, start), ("capture opening", opening), ("capture closing", closing),
             *((f"dout{bit}", edge) for bit, edge in dout_edges.items())]
    for name, time in named:
        if time is None or not math.isfinite(time):
            raise MeasureError(f"the {name} edge was not found")
    if opening <= start:
        raise MeasureError(f"the capture opened before {start_event}")
    if closing <= opening:
        raise MeasureError("the capture closed before it opened")
    early = sorted(bit for bit, time in dout_edges.items() if time < opening)
    if early:
        raise MeasureError(f"dout{early[0]} moved before the capture opened")
    return max(max(dout_edges.values()), closing) - start


def access_time(rwl_rise, dout_edges, capture):
    """RWL at 50% to latched data: the later of the slowest dout edge and the capture's closing edge."""
    return latched_after(rwl_rise, "rwl", "RWL rose", dout_edges, capture)


def clock_to_output(clock_fall, dout_edges, capture):
    """Falling clk pin at 50% to latched data, over the same dout edges and capture as access_time."""
    return latched_after(clock_fall, "clk", "clk fell", dout_edges, capture)


def cycle_time(clock_fall, clamp_rise):
    """Falling clk pin to the return of the bitline clamp, which ends an access: the shortest low phase of the clock."""
    for name, time in (("clk", clock_fall), ("clamp", clamp_rise)):
        if time is None or not math.isfinite(time):
            raise MeasureError(f"the {name} edge was not found")
    if clamp_rise <= clock_fall:
        raise MeasureError("the clamp returned before clk fell")
    return clamp_rise - clock_fall


def glitch(highest, lowest, held, vdd):
    """Largest move of any dout bit away from its held level, as a fraction of VDD, and the bits that moved
    more than a tenth of VDD.

    highest and lowest hold each bit's extremes over a read of the word already on dout, and held is that word.
    """
    if len(highest) != 16 or len(lowest) != 16:
        raise MeasureError(f"a glitch check needs 16 highs and 16 lows, not {len(highest)} and {len(lowest)}")
    moves = []
    for bit in range(16):
        for level in (highest[bit], lowest[bit]):
            if level is None or not math.isfinite(level):
                raise MeasureError(f"dout{bit} has no extreme level")
        moves.append((vdd - lowest[bit] if held >> bit & 1 else highest[bit]) / vdd)
    return max(moves), sum(move > 0.1 for move in moves)


def blb_difference(blb_at_sense, read_word, vdd):
    """Smallest BLB of the columns reading 0 less the largest of those reading 1, as a fraction of VDD."""
    if len(blb_at_sense) != 16:
        raise MeasureError(f"16 BLB levels are needed, not {len(blb_at_sense)}")
    zeros = [level for bit, level in enumerate(blb_at_sense) if not read_word >> bit & 1]
    ones = [level for bit, level in enumerate(blb_at_sense) if read_word >> bit & 1]
    if not zeros or not ones:
        raise MeasureError("the word read needs columns reading 0 and columns reading 1")
    return (min(zeros) - max(ones)) / vdd
