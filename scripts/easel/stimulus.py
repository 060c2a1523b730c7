"""Cycle-level stimulus of the macro as PWL sources."""

import dataclasses

EDGE = 0.1e-9
INPUT_DELAY = 1.0e-9
SAMPLE_BEFORE = 0.2e-9

# Clock phases of the march (seconds)
READ_HIGH = 20e-9
READ_LOW = 10e-9
WRITE_HIGH = 5e-9
WRITE_LOW = 10e-9
IDLE_HIGH = 5e-9
IDLE_LOW = 5e-9
LEAD_IN = 10e-9


@dataclasses.dataclass(frozen=True)
class Cycle:
    kind: str  # "read", "write" or "idle"
    word: int = 0
    data: int = 0
    low: float = None  # a longer low phase, for a clock stopped low
    high: float = None  # a shorter high phase, where a bench needs no 20 ns precharge

    def __post_init__(self):
        if self.kind not in ("read", "write", "idle"):
            raise ValueError(f"unknown cycle kind {self.kind!r}")
        if not 0 <= self.word < 16:
            raise ValueError(f"word {self.word} is outside 0 to 15")
        if not 0 <= self.data < 1 << 16:
            raise ValueError(f"data {self.data:#x} is wider than 16 bits")


@dataclasses.dataclass
class Timeline:
    """Clock rise and fall of every cycle, and the time each read's dout is sampled."""

    rises: list
    falls: list
    end: float
    samples: list  # (cycle index, time) for each read


def phases(cycle):
    high, low = {"read": (READ_HIGH, READ_LOW), "write": (WRITE_HIGH, WRITE_LOW), "idle": (IDLE_HIGH, IDLE_LOW)}[cycle.kind]
    return (high if cycle.high is None else cycle.high), (low if cycle.low is None else cycle.low)


def timeline(cycles):
    rises, falls, time = [], [], LEAD_IN
    for cycle in cycles:
        high, low = phases(cycle)
        rises.append(time)
        falls.append(time + high)
        time += high + low
    samples = [(index, (rises[index + 1] if index + 1 < len(cycles) else time) - SAMPLE_BEFORE)
               for index, cycle in enumerate(cycles) if cycle.kind == "read"]
    return Timeline(rises, falls, time, samples)


def spice_time(seconds):
    """A time in nanoseconds to 0.1 ps, so that an edge of EDGE stays an edge after a hold of any length."""
    return f"{seconds * 1e9:.4f}n"


def _pwl(points, vdd):
    """PWL text for a list of (time, level 0 or 1), with edges of EDGE; vdd is volts or a parameter's name."""

    def volts(level):
        if isinstance(vdd, str):
            return f"{{{vdd}}}" if level else "0"
        return f"{vdd * level:g}"

    words, last = [f"0 {volts(points[0][1])}"], points[0][1]
    for time, level in points[1:]:
        if level != last:
            words.append(f"{spice_time(time)} {volts(last)} {spice_time(time + EDGE)} {volts(level)}")
            last = level
    return "pwl(" + " ".join(words) + ")"


def waveforms(cycles, vdd, trim):
    """{pin: PWL text} for clk, cs, we, a0..a3, din0..din15 and trim0..trim2."""
    times = timeline(cycles)
    clock = [(0.0, 0)]
    for rise, fall in zip(times.rises, times.falls):
        clock += [(rise, 1), (fall, 0)]
    signals = {"clk": clock}
    levels = {"cs": [], "we": []} | {f"a{bit}": [] for bit in range(4)} | {f"din{bit}": [] for bit in range(16)}
    for index, cycle in enumerate(cycles):
        # Inputs change one INPUT_DELAY after the previous clock fall, well ahead of their rising edge
        change = (times.falls[index - 1] if index else 0.0) + INPUT_DELAY
        levels["cs"].append((change, int(cycle.kind != "idle")))
        levels["we"].append((change, int(cycle.kind == "write")))
        for bit in range(4):
            levels[f"a{bit}"].append((change, cycle.word >> bit & 1))
        for bit in range(16):
            levels[f"din{bit}"].append((change, cycle.data >> bit & 1 if cycle.kind == "write" else 0))
    for name, points in levels.items():
        signals[name] = [(0.0, points[0][1])] + points
    for bit in range(3):
        signals[f"trim{bit}"] = [(0.0, trim >> bit & 1)]
    return {name: _pwl(points, vdd) for name, points in signals.items()}, times


def checkerboard(word):
    """0x5555 on even words and 0xAAAA on odd ones, so neighbours differ in every bit."""
    return 0x5555 if word % 2 == 0 else 0xAAAA


def march_cycles():
    """Checkerboard then its inverse on all 16 words, every word read once in each polarity."""
    cycles = []
    for invert in (0, 0xFFFF):
        cycles += [Cycle("write", word, checkerboard(word) ^ invert) for word in range(16)]
        cycles += [Cycle("read", word) for word in range(16)]
    return cycles


def expected_reads(cycles, preload=None):
    """The data each read must return, from the preloaded words and the writes before it."""
    memory, expected = dict(preload or {}), []
    for cycle in cycles:
        if cycle.kind == "write":
            memory[cycle.word] = cycle.data
        elif cycle.kind == "read":
            if cycle.word not in memory:
                raise ValueError(f"word {cycle.word} is read before it is written")
            expected.append(memory[cycle.word])
    return expected


def preload_levels(words, vdd, prefix="xdut"):
    """Node levels of an array holding {word: data}; Q is the stored bit and QB its complement."""
    levels = {}
    for word, data in sorted(words.items()):
        for bit in range(16):
            cell = f"{prefix}.xcol{bit}.xcell{word}"
            high = data >> bit & 1
            levels[f"{cell}.q"] = vdd if high else 0
            levels[f"{cell}.qb"] = 0 if high else vdd
    return levels
