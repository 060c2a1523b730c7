import re
from pathlib import Path

import pytest

import gen_benches
from conftest import ROOT
import energy
from easel import bench, blocks, stimulus, supplies
from easel.stimulus import Cycle

KIT_CELLS = ROOT / "control" / "kit_cells.sp"
BENCH_CELLS = ROOT / "benches" / "bench_cells.sp"
HAND_DECKS = ["hold", "write_margin", "column_read"]
TIME = re.compile(r"\b(?:at|td|from|to)=(\S+)")
WIRES = blocks.LatWires(2.0e-15, 1.4e-15, 0.45e-15)


def subcircuit_names(path):
    return re.findall(r"(?im)^\.subckt (\S+)", Path(path).read_text())


def shared_cells():
    """Cells that a deck must define exactly once: the kit's copies and the bench drivers."""
    return set(subcircuit_names(KIT_CELLS)) | set(subcircuit_names(BENCH_CELLS))


def resolved(text, folder, seen=()):
    """The deck's lines with every .include read in its place, relative to the including file."""
    lines = []
    for line in text.splitlines():
        found = re.match(r'(?i)^\.include\s+"?([^"\s]+)"?', line)
        if not found:
            lines.append(line)
            continue
        path = (folder / found[1]).resolve()
        assert path.is_file(), f"{path} is included but missing"
        assert path not in seen, f"{path} includes itself"
        lines += resolved(path.read_text(), path.parent, (*seen, path))
    return lines


def check_cells_once(lines, deck):
    """Every kit or bench cell is defined at most once, and every one instantiated is defined."""
    cells = shared_cells()
    defined = [match[1] for line in lines if (match := re.match(r"(?i)^\.subckt (\S+)", line))]
    twice = sorted({name for name in defined if name in cells and defined.count(name) > 1})
    assert not twice, f"{deck} defines {twice[0]} and {len(twice) - 1} other kit cells twice"
    used = {line.split()[-1] for line in lines if re.match(r"(?i)^x\S+ ", line) and "=" not in line.split()[-1]}
    missing = sorted(name for name in used & cells if name not in defined)
    assert not missing, f"{deck} instantiates {missing[0]} with no source of it"


@pytest.fixture
def setting(tmp_path):
    """A run folder whose netlist holds the control's schematic, as signoff's does."""
    (tmp_path / "header.spice").write_text("* models\n")
    (tmp_path / "cells.spice").write_text(f'.include "{ROOT / "control" / "sram_control.sp"}"\n')
    return bench.Setting(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8, 27.0, "tt")


def test_the_search_deck_defines_every_kit_cell_once(setting):
    print("checking the kit cells of the trim search deck")
    check_cells_once(resolved(bench.search_deck(setting), setting.folder), "the search deck")


def test_the_read_and_march_frame_defines_every_kit_cell_once(setting):
    print("checking the kit cells of the read and march frame")
    lines = bench.frame(setting, 1.8, 27.0, "read")
    lines += bench.stimulus_lines([Cycle("write", 0, 1), Cycle("read", 0)], 1.8, 3)[0]
    check_cells_once(resolved("\n".join(lines), setting.folder), "the frame")


def test_the_block_decks_define_every_kit_cell_once(setting):
    own = blocks.own_point(1.8, 27.0)
    decks = {"timing": blocks.timing_deck(setting, WIRES, own),
             "column": blocks.column_deck(setting, WIRES, blocks.POINTS),
             "capture": blocks.capture_deck(setting, WIRES, blocks.POINTS),
             "idle": blocks.idle_deck(setting, blocks.IDLE_POINTS)}
    for name, text in decks.items():
        print(f"checking the kit cells of the {name} block deck")
        check_cells_once(resolved(text, setting.folder), f"the {name} block deck")


def test_the_energy_deck_defines_every_kit_cell_once(setting):
    print("checking the kit cells of the energy deck on its split copies")
    setting.netlist.write_text("\n".join(resolved(setting.netlist.read_text(), setting.folder)) + "\n")
    control, _ = supplies.split_control(setting.netlist.read_text())
    cells = {"sram_control_split.sp": control, "sram16x16_split.sp": supplies.split_top(bench.macro_subcircuit())}
    for name, text in cells.items():
        (setting.folder / name).write_text(text)
    text, _ = energy.deck(setting, cells)
    check_cells_once(resolved(text, setting.folder), "the energy deck")
    for word in TIME.findall(text):
        seconds(word)


def test_the_generated_benches_define_every_kit_cell_once():
    for name, lines in gen_benches.benches().items():
        print(f"checking the kit cells of benches/{name}.sp")
        check_cells_once(resolved("\n".join(lines), ROOT / "benches"), f"benches/{name}.sp")


def test_the_written_benches_define_every_kit_cell_once():
    for name in HAND_DECKS:
        print(f"checking the kit cells of benches/{name}.sp")
        path = ROOT / "benches" / f"{name}.sp"
        check_cells_once(resolved(path.read_text(), path.parent), f"benches/{name}.sp")


def test_a_second_include_of_the_kit_cells_is_caught(setting):
    lines = bench.frame(setting, 1.8, 27.0, "read") + [f'.include "{KIT_CELLS}"']
    with pytest.raises(AssertionError, match="twice"):
        check_cells_once(resolved("\n".join(lines), setting.folder), "the frame")


def test_a_deck_without_the_bench_drivers_is_caught(setting):
    lines = [line for line in bench.frame(setting, 1.8, 27.0, "read") if "bench_cells" not in line]
    with pytest.raises(AssertionError, match="no source"):
        check_cells_once(resolved("\n".join(lines), setting.folder), "the frame")


# Times after a long hold

def seconds(word):
    assert re.fullmatch(r"-?\d+\.\d{4}n", word), f"{word} is not a time in nanoseconds to 0.1 ps"
    return float(word[:-1]) * 1e-9


def pwl_times(source):
    words = re.search(r"pwl\((.*)\)", source)[1].split()
    return [seconds(word) for word in words[2::2]]


def test_an_edge_after_a_long_hold_keeps_its_own_time():
    hold = 20e-6 + 12.3e-9
    assert stimulus.spice_time(hold) == "20012.3000n"
    assert stimulus.spice_time(hold + stimulus.EDGE) == "20012.4000n"


def test_the_clock_after_a_20_us_hold_has_distinct_rising_times():
    cycles = [Cycle("write", 0, 0x1234), Cycle("idle", low=20e-6), Cycle("read", 0), Cycle("read", 0)]
    sources, times = stimulus.waveforms(cycles, 1.8, 3)
    for pin in ("clk", "cs", "we"):
        points = pwl_times(sources[pin])
        print(f"{pin}: {len(points)} pwl times, last {points[-1] * 1e9:.4f} ns")
        assert all(later > earlier for earlier, later in zip(points, points[1:]))
    clock = pwl_times(sources["clk"])
    for rise in times.rises[2:]:
        assert any(abs(point - rise) < 1e-15 for point in clock)
        assert any(abs(point - rise - stimulus.EDGE) < 1e-15 for point in clock)


def test_the_leakage_bench_samples_each_read_at_its_own_time():
    lines = gen_benches.leakage_bench()
    samples = [seconds(TIME.search(line)[1]) for line in lines if re.match(r"\.meas tran s\d+b0 ", line)]
    print(f"{len(samples)} reads sampled after the hold, from {samples[0] * 1e9:.4f} ns")
    assert len(samples) == 16 and samples[0] > 20e-6
    assert all(later > earlier for earlier, later in zip(samples, samples[1:]))
    cycles = [Cycle("write", word, data) for word, data in enumerate(gen_benches.hold_pattern())]
    cycles += [Cycle("idle", low=gen_benches.HOLD)]
    cycles += [Cycle("read", word, high=gen_benches.SHORT_HIGH) for word in range(16)] + [Cycle("idle")]
    wanted = [time for _, time in stimulus.timeline(cycles).samples]
    assert all(abs(sample - want) < 0.06e-12 for sample, want in zip(samples, wanted))


def test_the_read_measures_after_a_long_hold_keep_their_edges():
    cycles = [Cycle("write", 0, 1), Cycle("idle", low=20e-6), Cycle("read", 0), Cycle("read", 0)]
    times = stimulus.timeline(cycles)
    found = [seconds(TIME.search(line)[1]) for line in bench.sample_measures(times)[::16]]
    assert found == sorted(set(found)) and len(found) == 2
    assert all(abs(sample - want) < 0.06e-12 for sample, (_, want) in zip(found, times.samples))


def test_no_deck_writer_prints_a_time_in_exponent_form(setting):
    decks = {name: "\n".join(lines) for name, lines in gen_benches.benches().items()}
    decks["search"] = bench.search_deck(setting)
    decks["column"] = blocks.column_deck(setting, WIRES, blocks.POINTS)
    decks["capture"] = blocks.capture_deck(setting, WIRES, blocks.POINTS)
    decks["idle"] = blocks.idle_deck(setting, blocks.IDLE_POINTS)
    for name, text in decks.items():
        print(f"checking the times of the {name} deck")
        for line in text.splitlines():
            for word in TIME.findall(line):
                seconds(word)
            if re.match(r"\.?tran ", line):
                seconds(line.split()[2])
