"""Whole-macro decks of the march and read benches, and the trim search that both start with."""

import dataclasses
import os
import re
from pathlib import Path

from . import ngspice, stimulus
from .stimulus import spice_time
from .measure import MeasureError, search_result

ROOT = Path(__file__).resolve().parents[2]
# The netlist that signoff gives already holds the control's kit cells, so a deck adds only the bench drivers
BENCH_CELLS = ROOT / "benches" / "bench_cells.sp"
PINS_IN = ["clk", "cs", "we", "a0", "a1", "a2", "a3", *[f"din{bit}" for bit in range(16)], "trim0", "trim1", "trim2"]
DOUT = [f"dout{bit}" for bit in range(16)]
SEARCH_VDD = 1.8
SEARCH_TEMP = 27
SEARCH_PERIOD = 10e-9
SEARCH_CYCLES = 90

# Largest time steps: runs judged on logic levels only, and runs that time an edge
LOGIC_STEP = "1n"
EDGE_STEP = "50p"

# Runs with 1 ns steps integrate with Gear: with the trapezoidal rule at 0.5 ns and 1 ns steps the write timing
# chain collapsed at 1.5 V and -40 C, and a written 1 was lost.
LOGIC_OPTIONS = ".options method=gear"


@dataclasses.dataclass
class Setting:
    """Where signoff put this run, and the corner it asks for."""

    folder: Path
    header: Path
    netlist: Path
    vdd: float
    temp: float
    corner: str

    @classmethod
    def from_environment(cls):
        try:
            return cls(Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                       Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]),
                       float(os.environ["SIGNOFF_TEMP"]), os.environ["SIGNOFF_CORNER"])
        except KeyError as missing:
            raise SystemExit(f"{missing} is not set: run this bench through signoff") from None


def macro_subcircuit():
    """The top level alone; its blocks come from the netlist that signoff gives."""
    text = (ROOT / "macro" / "sram16x16.sp").read_text()
    found = re.search(r"(?ims)^\.subckt sram16x16\b.*?^\.ends\b[^\n]*", text)
    if not found:
        raise MeasureError("macro/sram16x16.sp has no .subckt sram16x16")
    return found[0]


def frame(setting, vdd, temp, title):
    """Models, cells, supplies, the macro and its output loads."""
    (setting.folder / "sram16x16_top.sp").write_text(macro_subcircuit() + "\n")
    lines = [
        f"* {title}",
        f'.include "{setting.header}"',
        f".param vdd={vdd}",
        f".temp {temp}",
        # Device bypass skips the model evaluation of a device whose voltages moved less than the tolerances since
        # its last one. On the read bench at tt it cut the run from 97 s to 79 s and moved its edges by 2.5 ps at most.
        ".options klu bypass=1",
        f'.include "{setting.netlist}"',
        f'.include "{BENCH_CELLS}"',
        ".include sram16x16_top.sp",
        "",
        "* supplies: the macro apart from its drivers and loads",
        "vmacro vdd 0 {vdd}",
        "vbench vbench 0 {vdd}",
        "",
        "xdut " + " ".join(["clk", "cs", "we", "a0", "a1", "a2", "a3", *[f"din{bit}" for bit in range(16)], *DOUT,
                            "trim0", "trim1", "trim2"]) + " vdd 0 sram16x16",
        "",
        "* output loads",
    ]
    lines += [f"xload{bit} dout{bit} 0 0 vbench vbench dout_load{bit} bench_buf_1" for bit in range(16)]
    return lines


def drivers(sources):
    """A kit buffer between each bench source and its macro pin, always in the order of PINS_IN.

    The search and the measurement are two runs of one die: with mismatch on, both must read every device in the same
    order to draw the same sample.
    """
    return [f"xdrv_{pin} {sources[pin]} 0 0 vbench vbench {pin} bench_buf_2" for pin in PINS_IN]


def search_deck(setting):
    """The trim search's RTL in d_cosim, driving the macro through kit buffers, at 1.8 V and 27 C."""
    ins = ["clk", "rst_n", "start", *[f"dout{bit}" for bit in range(15, -1, -1)]]
    outs = ["cs", "we", *[f"a{bit}" for bit in range(3, -1, -1)], *[f"din{bit}" for bit in range(15, -1, -1)],
            *[f"trim{bit}" for bit in range(2, -1, -1)], *[f"code{bit}" for bit in range(2, -1, -1)], "done", "fail"]
    half = SEARCH_PERIOD / 2
    lines = frame(setting, SEARCH_VDD, SEARCH_TEMP, "trim search")
    (setting.folder / "trim_search").unlink(missing_ok=True)
    (setting.folder / "trim_search").symlink_to(ROOT / "build" / "trim_search")
    lines += [
        "",
        "* macro clock; the controller runs on the opposite phase",
        f"vclk clk_src 0 pulse(0 {{vdd}} {spice_time(half)} 100p 100p {spice_time(half - 100e-12)} "
        f"{spice_time(SEARCH_PERIOD)})",
        f"vctl ctl_clk 0 pulse(0 {{vdd}} {spice_time(SEARCH_PERIOD)} 100p 100p {spice_time(half - 100e-12)} "
        f"{spice_time(SEARCH_PERIOD)})",
        f"vrst rst_n 0 pwl(0 0 {spice_time(1.5 * SEARCH_PERIOD)} 0 {spice_time(1.5 * SEARCH_PERIOD + 1e-10)} {{vdd}})",
        f"vstart start 0 pwl(0 0 {spice_time(2.5 * SEARCH_PERIOD)} 0 {spice_time(2.5 * SEARCH_PERIOD + 1e-10)} "
        "{vdd})",
        "",
        "* controller",
        "aadc [ctl_clk rst_n start " + " ".join(f"dout_load{bit}" for bit in range(15, -1, -1)) + "] ["
        + " ".join(f"d_{name}" for name in ins) + "] to_logic",
        ".model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)",
        "asearch [" + " ".join(f"d_{name}" for name in ins) + "] [" + " ".join(f"q_{name}" for name in outs) + "] search",
        '.model search d_cosim simulation="ivlng" sim_args=["./trim_search"] delay=100p',
        "adac [" + " ".join(f"q_{name}" for name in outs) + "] [" + " ".join(f"s_{name}" for name in outs) + "] to_analog",
        ".model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)",
    ]
    lines += drivers({pin: "clk_src" if pin == "clk" else f"s_{pin}" for pin in PINS_IN})
    lines += [f"rflag_{name} s_{name} 0 1meg" for name in ("code2", "code1", "code0", "done", "fail")]
    saved = ["s_trim0", "s_trim1", "s_trim2", "s_done", "s_fail", "s_code0", "s_code1", "s_code2"]
    lines += [
        "",
        LOGIC_OPTIONS,
        ".control",
        "save " + " ".join(f"v({name})" for name in saved),
        "* ngspice lowers trtol from 7 to 1 when A devices are present, which made this run 2.7 times slower",
        "set xtrtol=7",
        "stop when v(s_done) > {}".format(SEARCH_VDD / 2),
        f"tran {LOGIC_STEP} {spice_time(SEARCH_CYCLES * SEARCH_PERIOD)}",
        "wrdata search.txt " + " ".join(f"v({name})" for name in saved),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def search(setting, minutes):
    """Run the search at the corner's process, 1.8 V and 27 C, in this bench's folder; return its result."""
    deck = setting.folder / "search.sp"
    deck.write_text(search_deck(setting))
    text = ngspice.run(deck, minutes)
    ngspice.check_temperature(text, SEARCH_TEMP, deck.name)
    waveforms = setting.folder / "search.txt"
    table = ngspice.read_table(waveforms, 8)
    result = search_result([[row[0], *row[1:9]] for row in table], SEARCH_VDD)
    print(f"search at {setting.corner} process, {SEARCH_VDD} V, {SEARCH_TEMP} C: tried {result['tried']}, "
          f"returned {result['trim_code']}, fail {result['search_fail']}", flush=True)
    return result


def stimulus_lines(cycles, vdd, trim):
    sources, times = stimulus.waveforms(cycles, vdd, trim)
    lines = ["", "* stimulus"]
    lines += [f"v_{pin} {pin}_src 0 {sources[pin]}" for pin in PINS_IN]
    lines += drivers({pin: f"{pin}_src" for pin in PINS_IN})
    return lines, times


def transient(cycles, times, extra_saves, measures, step, start=""):
    lines = [""]
    if step == LOGIC_STEP:
        lines.append(LOGIC_OPTIONS)
    lines += [".control", "save " + " ".join([*(f"v({pin})" for pin in DOUT), *extra_saves])]
    lines.append(f"tran {step} {spice_time(times.end)} {start}".rstrip())
    lines += measures
    lines += [".endc", ".end"]
    return lines


def sampled_reads(found, times):
    """The 16 dout levels of every read, from the measures named s<read>b<bit>."""
    reads = []
    for read, _ in enumerate(times.samples):
        try:
            reads.append([found[f"s{read}b{bit}"] for bit in range(16)])
        except KeyError as missing:
            raise MeasureError(f"the run printed no sample {missing}") from None
    return reads


def sample_measures(times):
    return [f"meas tran s{read}b{bit} find v(dout{bit}) at={spice_time(time)}"
            for read, (_, time) in enumerate(times.samples) for bit in range(16)]


def extracted_name(node, voltages):
    """The node as the operating point names it: a flat extracted column turns xcell3.q into xcell3_q."""
    if node in voltages:
        return node
    path, _, net = node.rpartition(".")
    flat = f"{path}_{net}"
    return flat if path and flat in voltages else node


def preloaded_start(setting, lines, cells, minutes):
    """.ic lines for every node: the idle operating point of the deck in lines, with the cells in cells overriding it.

    A transient that starts from these with uic skips its own operating point. With the array preloaded by .ic,
    that operating point took up to 14 minutes at sf_cold, and the idle one takes seconds.
    """
    deck = setting.folder / "idle.sp"
    raw = setting.folder / "idle.raw"
    raw.unlink(missing_ok=True)
    deck.write_text("\n".join([*lines, "", ".control", "op", "set filetype=ascii", f"write {raw.name}", ".endc",
                               ".end"]) + "\n")
    ngspice.run(deck, minutes)
    voltages = ngspice.node_voltages(raw)
    cells = {extracted_name(node, voltages): value for node, value in cells.items()}
    missing = sorted(set(cells) - set(voltages))
    if missing:
        raise MeasureError(f"the operating point has no node {missing[0]}")
    voltages.update(cells)
    return [f".ic v({node})={value:.6g}" for node, value in voltages.items()]
