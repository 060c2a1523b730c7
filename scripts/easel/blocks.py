"""Block runs of the model bench: the sense timing, a column pair behind the row decoder, and the idle currents."""

import dataclasses
import math
import re

from .bench import BENCH_CELLS, ROOT
from .measure import MeasureError, need
from .stimulus import spice_time

# Supply and temperature of the block runs: the search condition and the four ends of the ranges
POINTS = [(1.8, 27.0), (1.5, -40.0), (1.5, 105.0), (1.95, -40.0), (1.95, 105.0)]
CODES = range(8)
KNEE_FRACTION = 0.3
PULSE_HEIGHT = 0.9
CROSSINGS = (0.9, 0.7, 0.5, 0.3, 0.1)

# Sources of the extracted column and the control's copy
SENSE_NETLIST = ROOT / "column" / "blb_sense.sp"
CONTROL_NETLIST = ROOT / "control" / "sram_control.sp"
# Magic names a net inside the sense instance after the instance
LAT_B_NET = "xsense_lat_b"
# The control's gates from sae to lat, and the nets that they share with the copy
PULSE_GATES = ("xdone", "xdone_inv", "xlat_and", "xlat_late", "xlat_ended", "xlat_end")
PULSE_NETS = ("sae", "done", "clk_b", "done_b", "lat", "lat_late", "lat_ended", "lat_end_b")

# Column pair stimulus (seconds): a read of word 14, then word 15 with sae rising at a chosen time
CLAMP_OFF = [0.5e-9, 12.0e-9]
PRECHARGE_END = [4.5e-9, 16.0e-9]
RWL_ON = [5.0e-9, 16.5e-9]
FIRST_SENSE = 4.0e-9
NOMINAL_SENSE = 5.0e-9
SENSE_HIGH = 1.0e-9
COLUMN_CLEAR = [(0.0, 0.5e-9), (10.5e-9, 12.5e-9)]
DROOP_SAMPLES = (0.5e-9, 4.0e-9)
SETTLE = 2.0e-9
CAPTURE_STEPS = 6
CAPTURE_LEAD = 1.0e-9
CAPTURE_MARGIN = 0.5e-9

# Capture run (seconds): BLB starts precharged, and the first read only sets dout to 0, so neither read needs the
# clamp or a full precharge. The done state is cleared 2 ns ahead of the second read, the earliest sae that the
# bisection tries.
CAPTURE_PRECHARGE = [(0.0, 1.0e-9), (7.0e-9, 8.0e-9)]
CAPTURE_RWL_ON = [2.0e-9, 11.0e-9]
CAPTURE_FIRST_SENSE = 3.0e-9
CAPTURE_CLEAR = [(0.0, 0.5e-9), (6.5e-9, 9.0e-9)]
PROBE_END = CAPTURE_RWL_ON[1] + NOMINAL_SENSE + SETTLE
STEP = "50p"

# Idle currents: the state is set by one clock pulse, then held. At -40 C the currents of a short hold are those of
# its settling, which has time constants of seconds, so the idle run is made at 27 C and 105 C only.
IDLE_END = 0.1e-6
IDLE_FROM = 0.08e-6
IDLE_POINTS = [point for point in POINTS if point[1] > 0]


def analysis_temperatures(text):
    return [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)]


def check_steps(text, temperatures, deck):
    """Every analysis of a stepped deck ran, in order, at the temperature that it asked for."""
    used = analysis_temperatures(text)
    if len(used) != len(temperatures) or any(not math.isclose(a, b) for a, b in zip(used, temperatures)):
        raise MeasureError(f"{deck} ran {len(used)} analyses at {sorted(set(used))} C, not {len(temperatures)} "
                           f"at {sorted(set(temperatures))} C in order")


def timing_temperatures(own):
    return [temp for index, (_, temp) in enumerate(POINTS) for _ in (CODES if index == own else (0, 7))]


def column_temperatures(points):
    return [temp for _, temp in points]


def capture_temperatures(points):
    return [temp for _, temp in points for _ in range(1 + CAPTURE_STEPS)]


def idle_temperatures(points):
    return [temp for _, temp in points]


def point_label(index):
    return f"p{index}"


def own_point(vdd, temp):
    """Index of the corner's own supply and temperature among POINTS."""
    for index, (point_vdd, point_temp) in enumerate(POINTS):
        if math.isclose(point_vdd, vdd) and math.isclose(point_temp, temp):
            return index
    raise MeasureError(f"{vdd} V, {temp} C is not one of the block-run points")


def subcircuit(netlist_text, cell, source="the netlist"):
    found = re.search(rf"(?ims)^\.subckt {cell}\b.*?^\.ends\b", netlist_text)
    if not found:
        raise MeasureError(f"{source} has no .subckt {cell}")
    return found[0]


def net_capacitance(netlist_text, cell, net, to=None):
    """Sum of the extracted capacitors on one net of a cell in the netlist, in farads, or of those between it and
    the net to, which may be none."""
    total, count = 0.0, 0
    for line in subcircuit(netlist_text, cell).splitlines():
        words = line.split()
        if len(words) < 4 or words[0][0] not in "cC" or net not in (words[1], words[2]):
            continue
        if to is not None and to not in (words[1], words[2]):
            continue
        try:
            total += float(words[3])
        except ValueError:
            raise MeasureError(f"capacitor {words[0]} of {cell} has no plain value") from None
        count += 1
    if not count and to is None:
        raise MeasureError(f"{cell} has no extracted capacitor on {net}")
    return total


@dataclasses.dataclass
class LatWires:
    lat: float  # lat to every net but lat_b (F)
    lat_b: float  # lat_b to every net but lat (F)
    between: float  # lat to lat_b (F)


def lat_wires(netlist_text):
    """Extracted wires of lat and of its local inverse in one column."""
    between = net_capacitance(netlist_text, "sram_column", "lat", to=LAT_B_NET)
    return LatWires(net_capacitance(netlist_text, "sram_column", "lat") - between,
                    net_capacitance(netlist_text, "sram_column", LAT_B_NET) - between, between)


def lat_gates(sense_text):
    """The devices of blb_sense with lat or lat_b on the gate, their other nodes put on their bulk.

    lat_b's own inverter keeps its output, so the copy makes lat_b as the column does. The other channels sit on
    their bulk, which gives each gate its full channel charge once it turns on.
    """
    kept = {"lat", "lat_b", "vdd", "vss"}
    gates, driven = [], False
    for line in subcircuit(sense_text, "blb_sense", str(SENSE_NETLIST.name)).splitlines():
        words = line.split("$", 1)[0].split()
        if len(words) < 6 or words[0][0] not in "xX" or not words[5].startswith("sky130_fd_pr__"):
            continue
        drain, gate, source, bulk = words[1:5]
        if gate not in ("lat", "lat_b"):
            continue
        driven |= "lat_b" in (drain, source)
        drain, source = (node if node in kept else bulk for node in (drain, source))
        gates.append((gate, " ".join([words[0], drain, gate, source, bulk, *words[5:]])))
    for net in ("lat", "lat_b"):
        if not any(gate == net for gate, _ in gates):
            raise MeasureError(f"blb_sense has no device with its gate on {net}")
    if not driven:
        raise MeasureError("no device of blb_sense on lat drives lat_b")
    return [line for _, line in gates]


def lat_load(wires, sense_text=None):
    """The lat input of one column: its extracted wires and the gates that blb_sense hangs on lat and lat_b."""
    if sense_text is None:
        sense_text = SENSE_NETLIST.read_text()
    return [
        "* lat input of one column: extracted wires and the capture's gates at their schematic sizes",
        ".subckt column_lat_load lat vdd vss",
        f"cw_lat lat vss {wires.lat:.5g}",
        f"cw_lat_b lat_b vss {wires.lat_b:.5g}",
        f"cw_between lat lat_b {wires.between:.5g}",
        *lat_gates(sense_text),
        ".ends",
    ]


def pulse_gates(supply, control_text=None):
    """The control's gates from sae to lat, and the other gates on done and done_b as loads, as bench cells.

    The loads' other inputs are tied high, as rd_q, clk_b and pre_b are while a read evaluates.
    """
    if control_text is None:
        control_text = CONTROL_NETLIST.read_text()
    bench_cells = BENCH_CELLS.read_text()
    instances = {}
    for line in subcircuit(control_text, "sram_control", str(CONTROL_NETLIST.name)).splitlines():
        words = line.split()
        if len(words) >= 7 and words[0][0] in "xX" and words[-1].startswith("sky130_fd_sc_hd__"):
            instances[words[0]] = words
    lines = []
    for name, words in instances.items():
        inputs, output, cell = words[1:-6], words[-2], words[-1]
        if name not in PULSE_GATES and not {"done", "done_b"} & set(inputs):
            continue
        if name in PULSE_GATES:
            nodes = [node if node in PULSE_NETS else supply for node in inputs] + [output]
            if output not in PULSE_NETS:
                raise MeasureError(f"{name} of sram_control drives {output}, not a net of the lat pulse")
        else:
            nodes = [node if node in ("done", "done_b") else supply for node in inputs] + [f"{name}_out"]
        own = cell.replace("sky130_fd_sc_hd__", "bench_")
        if not re.search(rf"(?m)^\.subckt {own}\b", bench_cells):
            raise MeasureError(f"{BENCH_CELLS.name} has no {own}: add {cell} to BENCH_CELLS in "
                               "scripts/gen_kit_cells.py")
        lines.append(" ".join([name, *nodes[:-1], "0 0", supply, supply, nodes[-1], own]))
    missing = [name for name in PULSE_GATES if name not in instances]
    if missing:
        raise MeasureError(f"sram_control has no {missing[0]}")
    return lines


def clear_source(windows):
    """clk_b source: high but low over each window, in which the done state and the pulse's own clear."""
    points = [(0, 0 if windows[0][0] <= 0 else "{vdd}")]
    for start, end in windows:
        if start > 0:
            points += edge(start, "{vdd}", 0)
        points += edge(end, 0, "{vdd}")
    return f"vclkb clkb_src 0 {pwl(points)}"


def sense_source(first, second):
    """sae source: a pulse for the first read, then high from the parameter tsae after the second read's start."""
    points = [(0, 0), *edge(first, 0, "{vdd}"), *edge(first + SENSE_HIGH, "{vdd}", 0)]
    at = spice_time(second)
    return (f"vsae sae_src 0 pwl({' '.join(f'{spice_time(t)} {v}' for t, v in points)} "
            f"{{{at}+tsae}} 0 {{{at}+tsae+1e-10}} {{vdd}})")


def header(setting, title):
    return [
        f"* {title}",
        f'.include "{setting.header}"',
        ".options klu bypass=1",
        f'.include "{setting.netlist}"',
        f'.include "{BENCH_CELLS}"',
    ]


def step_point(vdd, temp):
    """Control lines that move the next analysis to a supply and temperature."""
    return [f"alterparam vdd={vdd}", "reset", f"option temp={temp}"]


def pwl(points):
    return "pwl(" + " ".join(f"{spice_time(time)} {level}" for time, level in points) + ")"


def edge(time, start, end):
    """A 0.1 ns edge from start to end at time, as PWL points."""
    return [(time, start), (time + 0.1e-9, end)]


# Sense timing

def timing_deck(setting, wires, own):
    """sense_timing driven like the macro drives it: every code at the corner's point, codes 0 and 7 elsewhere.

    It runs at 20 ps steps, because at 50 ps the trim steps came out 4% long.
    """
    lines = header(setting, "sense timing block run")
    lines += lat_load(wires)
    lines += [
        "",
        "* supplies",
        "vtim vtim 0 {vdd}",
        "vbench vbench 0 {vdd}",
        ".param c0=0 c1=0 c2=0",
        "",
        "* rwl_en and the static trim code through kit buffers",
        "vrwl rwl_src 0 pwl(0 0 1n 0 1.1n {vdd})",
        "xdrv_rwl rwl_src 0 0 vbench vbench rwl_en bench_buf_2",
        "vtrim0 trim0_src 0 {c0*vdd}",
        "vtrim1 trim1_src 0 {c1*vdd}",
        "vtrim2 trim2_src 0 {c2*vdd}",
        "xdrv_trim0 trim0_src 0 0 vbench vbench trim0 bench_buf_2",
        "xdrv_trim1 trim1_src 0 0 vbench vbench trim1 bench_buf_2",
        "xdrv_trim2 trim2_src 0 0 vbench vbench trim2 bench_buf_2",
        "xtim rwl_en trim0 trim1 trim2 sae vtim 0 sense_timing",
        "",
        "* lat pulse of the control, loaded like 16 columns",
        "* clk_b is low for the first 0.5 ns only, to clear the done state and the pulse's own: both gates hold",
        "* themselves, so the operating point could start a run with either one high.",
        clear_source([(0.0, 0.5e-9)]),
        "xdrv_clkb clkb_src 0 0 vbench vbench clk_b bench_buf_2",
        *pulse_gates("vtim"),
        *(f"xlat_load{column} lat vtim 0 column_lat_load" for column in range(16)),
        "",
        ".control",
        "save v(rwl_en) v(sae) v(lat)",
    ]
    for index, (vdd, temp) in enumerate(POINTS):
        codes = CODES if index == own else (0, 7)
        for code in codes:
            name = f"{point_label(index)}c{code}"
            lines += [f"alterparam c0={code & 1}", f"alterparam c1={code >> 1 & 1}", f"alterparam c2={code >> 2 & 1}"]
            lines += step_point(vdd, temp)
            lines += [
                "tran 20p 10n",
                f"meas tran en_{name} when v(rwl_en)={vdd / 2} rise=1",
                f"meas tran sae_{name} when v(sae)={vdd / 2} rise=1",
                f"meas tran peak_{name} max v(lat)",
                f"meas tran open_{name} when v(lat)={vdd / 2} rise=1",
                f"meas tran lat_{name} when v(lat)={vdd / 2} fall=1",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclasses.dataclass
class TimingPoint:
    sae: dict  # code: rwl_en at 50% to sae at 50% (s)
    open: float  # sae at 50% to lat rising at 50%, the mean over the codes run (s)
    lat: float  # sae at 50% to lat falling at 50%, the mean over the codes run (s)


def runt_pulses(found, own):
    """The lowest peak of lat at each point where a pulse fell short of PULSE_HEIGHT, as text."""
    runts = []
    for index, (vdd, temp) in enumerate(POINTS):
        peaks = {code: need(found, f"peak_{point_label(index)}c{code}") for code in (CODES if index == own else (0, 7))}
        code = min(peaks, key=peaks.get)
        if peaks[code] < PULSE_HEIGHT * vdd:
            runts.append(f"{peaks[code]:.3f} V at {vdd} V, {temp:.0f} C (code {code})")
    return runts


def timing_results(found, own):
    runts = runt_pulses(found, own)
    if runts:
        raise MeasureError(f"lat peaked short of {PULSE_HEIGHT:.0%} of VDD after sae: " + ", ".join(runts))
    results = []
    for index, _ in enumerate(POINTS):
        codes = CODES if index == own else (0, 7)
        sae, opening, closing = {}, [], []
        for code in codes:
            name = f"{point_label(index)}c{code}"
            sense = need(found, f"sae_{name}")
            sae[code] = sense - need(found, f"en_{name}")
            opening.append(need(found, f"open_{name}") - sense)
            closing.append(need(found, f"lat_{name}") - sense)
            if sae[code] <= 0 or opening[-1] <= 0:
                raise MeasureError(f"sae or the rise of lat of code {code} came before its cause at point {index}")
            if closing[-1] <= opening[-1]:
                raise MeasureError(f"lat of code {code} fell before it rose at point {index}")
        results.append(TimingPoint(sae, sum(opening) / len(opening), sum(closing) / len(closing)))
    return results


# Column pair behind the row decoder

def column_stimulus():
    """PWL sources of the column pair run; the rise of sae in the second read is the parameter tsae after RWL_ON.

    The clamp returns 2 ns after the first sae, which leaves the capture shut by then at every point.
    """
    first, second = RWL_ON
    clamp = [(0, "{vdd}"), *edge(CLAMP_OFF[0], "{vdd}", 0), *edge(first + FIRST_SENSE + 2e-9, 0, "{vdd}"),
             *edge(CLAMP_OFF[1], "{vdd}", 0)]
    precharge = [(0, "{vdd}")]
    for start, end in zip(CLAMP_OFF, PRECHARGE_END):
        precharge += [*edge(start, "{vdd}", 0), *edge(end, 0, "{vdd}")]
    enable = [(0, 0), *edge(first, 0, "{vdd}"), *edge(first + FIRST_SENSE + 0.5e-9, "{vdd}", 0),
              *edge(second, 0, "{vdd}")]
    address0 = [(0, 0), *edge(first + FIRST_SENSE + 1e-9, 0, "{vdd}")]
    return [
        f"vclr clr_src 0 {pwl(clamp)}",
        f"vpre pre_src 0 {pwl(precharge)}",
        f"ven en_src 0 {pwl(enable)}",
        f"va0 a0_src 0 {pwl(address0)}",
        sense_source(first + FIRST_SENSE, second),
        clear_source(COLUMN_CLEAR),
    ]


def column_common(wires, columns, stimulus):
    """Supplies, stimulus and lat of the column runs; lat is loaded like 16 columns, the given ones included."""
    return [
        *lat_load(wires),
        "",
        "* supplies, each column on its own",
        "vcol_one vdd_one 0 {vdd}",
        "vcol_zero vdd_zero 0 {vdd}",
        "vperiph vdd 0 {vdd}",
        "vbench vbench 0 {vdd}",
        f".param tsae={spice_time(NOMINAL_SENSE)}",
        "",
        "* stimulus through kit buffers",
        *stimulus,
        "xdrv_clr clr_src 0 0 vbench vbench blb_clr bench_buf_2",
        "xdrv_pre pre_src 0 0 vbench vbench pre_b bench_buf_2",
        "xdrv_en en_src 0 0 vbench vbench rwl_en bench_buf_2",
        "xdrv_a0 a0_src 0 0 vbench vbench a0 bench_buf_2",
        "xtie_a vbench 0 0 vbench vbench a_hi bench_buf_2",
        "xdrv_sae sae_src 0 0 vbench vbench sae bench_buf_2",
        "xdrv_clkb clkb_src 0 0 vbench vbench clk_b bench_buf_2",
        "",
        "* lat pulse of the control",
        *pulse_gates("vdd"),
        *(f"xlat_load{column} lat vdd 0 column_lat_load" for column in range(16 - columns)),
        "",
        f"* the other {16 - columns} columns on RWL15: the cell's wordline gates and 2.62 fF of wire each",
        *(f"xrwl_load{column} 0 rwl15 vdd 0 sram7t_replica" for column in range(16 - columns)),
        *(f"cw_rwl{column} rwl15 0 2.62f" for column in range(16 - columns)),
    ]


def column_cells(names):
    """.ic lines: the column reading 1 holds 1 in row 15 and 0 elsewhere, the column reading 0 the inverse."""
    lines = []
    for row in range(16):
        one = 1 if row == 15 else 0
        for column, bit in (("one", one), ("zero", 1 - one)):
            if column in names:
                lines += [f".ic v(x{column}.xcell{row}_q)={{{bit}*vdd}}",
                          f".ic v(x{column}.xcell{row}_qb)={{{1 - bit}*vdd}}"]
    return lines


ROWS = " ".join(f"wwl{row}" for row in range(16)) + " " + " ".join(f"rwl{row}" for row in range(16))


def column_deck(setting, wires, points):
    """Two extracted columns on word 15 of the row decoder, one reading 1 and one reading 0, with their BLBs
    precharged and then floating and dout into kit buffers. Word 14 is read first, so every dout toggles. sae of
    the second read comes NOMINAL_SENSE after rwl_en, long after BLB has settled."""
    lines = header(setting, "column pair block run")
    second = RWL_ON[1]
    lines += column_common(wires, 2, column_stimulus())
    lines += [
        "",
        "* row decoder on word 14, then word 15",
        "xdec a0 a_hi a_hi a_hi rwl_en 0 " + " ".join(f"rwl{row}" for row in range(16)) + " "
        + " ".join(f"wwl{row}" for row in range(16)) + " wl_far vdd 0 row_decoder",
        "",
        "* columns",
        f"xone bl_one blb_one {ROWS} pre_b blb_clr lat 0 0 dout_one vdd_one 0 sram_column",
        f"xzero bl_zero blb_zero {ROWS} pre_b blb_clr lat 0 0 dout_zero vdd_zero 0 sram_column",
        "xload_one dout_one 0 0 vbench vbench dout_load_one bench_buf_1",
        "xload_zero dout_zero 0 0 vbench vbench dout_load_zero bench_buf_1",
        *column_cells(("one", "zero")),
    ]
    lines += ["", ".control", "save v(rwl_en) v(rwl15) v(lat) v(blb_one) v(blb_zero) v(dout_one) v(dout_zero)"
              " i(vcol_one) i(vcol_zero)"]
    end = second + NOMINAL_SENSE + SETTLE
    precharge_from, precharge_to = spice_time(CLAMP_OFF[0]), spice_time(PRECHARGE_END[0])
    for vdd, temp in points:
        name = point_label(POINTS.index((vdd, temp)))
        half = vdd / 2
        lines += [*step_point(vdd, temp), f"tran {STEP} {spice_time(end)}"]
        lines += [
            f"meas tran qone_{name} integ i(vcol_one) from={precharge_from} to={precharge_to}",
            f"meas tran qzero_{name} integ i(vcol_zero) from={precharge_from} to={precharge_to}",
            f"meas tran first_one_{name} find v(dout_one) at={spice_time(second - 1e-9)}",
            f"meas tran first_zero_{name} find v(dout_zero) at={spice_time(second - 1e-9)}",
            f"meas tran en_{name} when v(rwl_en)={half} rise=1 td={spice_time(second - 1e-9)}",
            f"meas tran rwl_{name} when v(rwl15)={half} rise=1 td={spice_time(second - 1e-9)}",
            f"meas tran open_{name} when v(lat)={half} rise=1 td={spice_time(second)}",
            f"meas tran dout_one_{name} when v(dout_one)={half} rise=1 td={spice_time(second)}",
            f"meas tran dout_zero_{name} when v(dout_zero)={half} fall=1 td={spice_time(second)}",
            f"meas tran last_one_{name} find v(dout_one) at={spice_time(end - 0.1e-9)}",
            f"meas tran last_zero_{name} find v(dout_zero) at={spice_time(end - 0.1e-9)}",
        ]
        lines += [f"meas tran blb{round(fraction * 100)}_{name} when v(blb_one)={fraction * vdd:.5g} fall=1 "
                  f"td={spice_time(second)}" for fraction in CROSSINGS]
        lines += [f"meas tran droop{sample}_{name} find v(blb_zero) at={spice_time(second + delay)}"
                  for sample, delay in enumerate(DROOP_SAMPLES)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def capture_stimulus():
    """PWL sources of the capture run; rwl_en holds word 14's wordline, a0 word 15's, and the sae source the
    second read's lat pulse."""
    first, second = CAPTURE_RWL_ON
    precharge = [(0, 0)]
    for index, (start, end) in enumerate(CAPTURE_PRECHARGE):
        precharge += ([] if index == 0 else edge(start, "{vdd}", 0)) + edge(end, 0, "{vdd}")
    enable = [(0, 0), *edge(first, 0, "{vdd}"), *edge(first + CAPTURE_FIRST_SENSE + 0.5e-9, "{vdd}", 0)]
    return [
        "vclr clr_src 0 0",
        f"vpre pre_src 0 {pwl(precharge)}",
        f"ven en_src 0 {pwl(enable)}",
        f"va0 a0_src 0 {pwl([(0, 0), *edge(second, 0, '{vdd}')])}",
        sense_source(first + CAPTURE_FIRST_SENSE, second),
        clear_source(CAPTURE_CLEAR),
    ]


def capture_deck(setting, wires, points):
    """The column reading 1 alone, its rows 14 and 15 driven by wordline drivers of the row decoder, and the
    earliest lat fall that still captures its 1. The bisection moves sae from CAPTURE_LEAD ahead of RWL at 50% to
    CAPTURE_MARGIN after BLB at 10%, and lat falls where the pulse gates take it."""
    lines = header(setting, "output capture block run")
    second = CAPTURE_RWL_ON[1]
    lines += column_common(wires, 1, capture_stimulus())
    lines += [
        "",
        "* wordline drivers of rows 14 and 15, enabled in turn",
        "xwl14 a_hi a_hi rwl_en rwl14 vdd 0 row_decoder_wl_drv",
        "xwl15 a_hi a_hi a0 rwl15 vdd 0 row_decoder_wl_drv",
        "",
        "* column, its BLB precharged at the start",
        "xone bl_one blb_one " + " ".join("0" for _ in range(16)) + " "
        + " ".join(f"rwl{row}" if row >= 14 else "0" for row in range(16))
        + " pre_b blb_clr lat 0 0 dout_one vdd_one 0 sram_column",
        "xload_one dout_one 0 0 vbench vbench dout_load_one bench_buf_1",
        *column_cells(("one",)),
        ".ic v(blb_one)={vdd}",
    ]
    lines += ["", ".control", "save v(rwl15) v(lat) v(blb_one) v(dout_one)"]
    for vdd, temp in points:
        name = point_label(POINTS.index((vdd, temp)))
        half = vdd / 2
        lines += [f"alterparam tsae={spice_time(NOMINAL_SENSE)}", *step_point(vdd, temp),
                  f"tran {STEP} {spice_time(PROBE_END)}",
                  f"meas tran bracket_rwl_{name} when v(rwl15)={half} rise=1 td={spice_time(second - 1e-9)}",
                  f"meas tran bracket_blb_{name} when v(blb_one)={0.1 * vdd:.5g} fall=1 td={spice_time(second)}",
                  f"meas tran bracket_dout_{name} find v(dout_one) "
                  f"at={spice_time(PROBE_END - 0.1e-9)}",
                  f"meas tran bracket_first_{name} find v(dout_one) at={spice_time(second - 0.5e-9)}"]

        # bisect the sae edge of the second read, in absolute time
        lines += [
            f"let lo_start = bracket_rwl_{name} - {spice_time(CAPTURE_LEAD)}",
            'set lo = "$&lo_start"',
            f"let hi_start = bracket_blb_{name} + {spice_time(CAPTURE_MARGIN)}",
            'set hi = "$&hi_start"',
            f"repeat {CAPTURE_STEPS}",
            "  let mid = ($lo + $hi) / 2",
            '  set mid_at = "$&mid"',
            f"  let sense = mid - {spice_time(second)}",
            '  set sense_at = "$&sense"',
            "  alterparam tsae=$sense_at",
            *("  " + line for line in step_point(vdd, temp)),
            f"  tran {STEP} {spice_time(PROBE_END)}",
            f"  meas tran probe_rwl when v(rwl15)={half} rise=1 td={spice_time(second - 1e-9)}",
            f"  meas tran probe_lat when v(lat)={half} fall=1 td={spice_time(CAPTURE_CLEAR[1][1])}",
            f"  meas tran probe_dout find v(dout_one) at={spice_time(PROBE_END - 0.1e-9)}",
            "  let probe_at = probe_lat - probe_rwl",
            f"  if probe_dout > {0.7 * vdd:.4g}",
            f'    echo "capture_{name} pass $&probe_at"',
            '    set hi = "$mid_at"',
            "  else",
            f'    echo "capture_{name} fail $&probe_at"',
            '    set lo = "$mid_at"',
            "  end",
            "end",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


CAPTURE = re.compile(r"^capture_(p\d+) (pass|fail) (\S+)\s*$", re.M)


def capture_probes(text):
    """{point label: [(lat fall after RWL in s, captured)]} from the bisection's echo lines."""
    probes = {}
    for label, verdict, value in CAPTURE.findall(text):
        try:
            probes.setdefault(label, []).append((float(value), verdict == "pass"))
        except ValueError:
            raise MeasureError(f"capture probe of {label} has no number: {value}") from None
    return probes


def earliest_capture(probes):
    """The earliest passing lat fall, which must follow every failing one."""
    passing = [at for at, captured in probes if captured]
    failing = [at for at, captured in probes if not captured]
    if not passing:
        raise MeasureError("no lat fall of the bisection captured the 1")
    if not failing:
        raise MeasureError("every lat fall of the bisection captured the 1, so the bracket holds no edge")
    earliest = min(passing)
    if max(failing) >= earliest:
        raise MeasureError(f"a lat fall at {max(failing) * 1e9:.3f} ns failed after one at {earliest * 1e9:.3f} ns "
                           "passed, so capture is not monotonic")
    return earliest


@dataclasses.dataclass
class ColumnPoint:
    rwl: float  # rwl_en at 50% to RWL15 at 50% (s)
    dout: float  # lat rising at 50% to the later dout at 50%, BLB settled (s)
    crossings: dict  # fraction of VDD: BLB of the column reading 1 after RWL at 50% (s)
    c_blb: float  # precharge charge over VDD (F)
    droop: tuple  # (time after RWL, BLB of the column reading 0 in V), two samples
    capture: float = None  # earliest lat fall after RWL at 50% that captures a 1 (s), from the capture run


def column_results(found, vdd_of_point):
    results = {}
    for index, vdd in vdd_of_point.items():
        name = point_label(index)
        for column, first, last in (("one", 0, 1), ("zero", 1, 0)):
            levels = (need(found, f"first_{column}_{name}"), need(found, f"last_{column}_{name}"))
            for level, bit, when in ((levels[0], first, "after word 14"), (levels[1], last, "after word 15")):
                if (level > 0.7 * vdd) != bool(bit) or 0.3 * vdd <= level <= 0.7 * vdd:
                    raise MeasureError(f"dout of the column reading {column} stood at {level:.3f} V {when} "
                                       f"at point {index}")
        rwl_at = need(found, f"rwl_{name}")
        rwl = rwl_at - need(found, f"en_{name}")
        opening = need(found, f"open_{name}")
        edges = (need(found, f"dout_one_{name}"), need(found, f"dout_zero_{name}"))
        if min(edges) <= opening:
            raise MeasureError(f"dout moved before lat rose at point {index}")
        dout = max(edges) - opening
        crossings = {fraction: need(found, f"blb{round(fraction * 100)}_{name}") - rwl_at for fraction in CROSSINGS}
        charge = -(need(found, f"qone_{name}") + need(found, f"qzero_{name}")) / 2
        droop = tuple((RWL_ON[1] + delay - rwl_at, need(found, f"droop{sample}_{name}"))
                      for sample, delay in enumerate(DROOP_SAMPLES))
        if rwl <= 0 or charge <= 0:
            raise MeasureError(f"RWL or the precharge charge is not positive at point {index}")
        results[index] = ColumnPoint(rwl, dout, crossings, charge / vdd, droop)
    return results


def capture_results(found, text, vdd_of_point):
    """{point: earliest lat fall after RWL at 50% that captures a 1 (s)}."""
    probes = capture_probes(text)
    results = {}
    for index, vdd in vdd_of_point.items():
        name = point_label(index)
        if need(found, f"bracket_first_{name}") > 0.3 * vdd:
            raise MeasureError(f"the first read of the capture run left dout high at point {index}")
        if need(found, f"bracket_dout_{name}") < 0.7 * vdd:
            raise MeasureError(f"the late lat fall of the capture run did not capture the 1 at point {index}")
        if name not in probes:
            raise MeasureError(f"the capture bisection printed nothing at point {index}")
        results[index] = earliest_capture(probes[name])
    return results


# Idle currents

IDLE_SUPPLIES = ("vperiph", "vtim0", "vtim7", "vcol0", "vcol1")


def idle_deck(setting, points):
    """The control, row decoder and sense timing idle, and two extracted columns in hold, one storing 0 and one
    storing 1, each on its own supply. One clock pulse sets the control's state; the currents are averaged once
    it has settled."""
    lines = header(setting, "idle current block run")
    lines += [
        ".option gmin=1e-18",
        "",
        "* supplies",
        "vperiph vdd 0 {vdd}",
        "vtim0 vdd_tim0 0 {vdd}",
        "vtim7 vdd_tim7 0 {vdd}",
        "vcol0 vdd_col0 0 {vdd}",
        "vcol1 vdd_col1 0 {vdd}",
        "vbench vbench 0 {vdd}",
        "",
        "* inputs through kit buffers: one idle clock pulse, then the clock stopped low",
        "vclk clk_src 0 pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0)",
        "xdrv_clk clk_src 0 0 vbench vbench clk bench_buf_2",
        "xtie_lo 0 0 0 vbench vbench lo bench_buf_2",
        "xtie_hi vbench 0 0 vbench vbench hi bench_buf_2",
        "",
        "* periphery as in the macro, the timing at code 0 on the control and a copy at code 7",
        "xctl clk lo lo lo lo lo lo " + " ".join(["lo"] * 16) + " sae wl_far a_q0 a_q1 a_q2 a_q3 "
        + " ".join(f"wdata{bit}" for bit in range(16)) + " rwl_en wwl_en pre_b blb_clr lat wen vdd 0 sram_control",
        "xdec a_q0 a_q1 a_q2 a_q3 rwl_en wwl_en " + " ".join(f"rwl{row}" for row in range(16)) + " "
        + " ".join(f"wwl{row}" for row in range(16)) + " wl_far vdd 0 row_decoder",
        "xtim0 rwl_en lo lo lo sae vdd_tim0 0 sense_timing",
        "xtim7 rwl_en hi hi hi sae7 vdd_tim7 0 sense_timing",
        "",
        "* columns in hold",
    ]
    rows = " ".join(f"wwl{row}" for row in range(16)) + " " + " ".join(f"rwl{row}" for row in range(16))
    lines += [
        f"xcol0 bl0 blb0 {rows} pre_b blb_clr lat wen wdata0 dout0 vdd_col0 0 sram_column",
        f"xcol1 bl1 blb1 {rows} pre_b blb_clr lat wen wdata1 dout1 vdd_col1 0 sram_column",
    ]
    for row in range(16):
        lines += [f".ic v(xcol0.xcell{row}_q)=0", f".ic v(xcol0.xcell{row}_qb)={{vdd}}",
                  f".ic v(xcol1.xcell{row}_q)={{vdd}}", f".ic v(xcol1.xcell{row}_qb)=0"]
    lines += ["", ".options method=gear", ".control", "save " + " ".join(f"i({name})" for name in IDLE_SUPPLIES)
              + " v(xcol0.xcell0_q) v(xcol1.xcell0_q)"]
    for index, (vdd, temp) in enumerate(points):
        name = point_label(POINTS.index((vdd, temp)))
        lines += [*step_point(vdd, temp), f"tran 1n {spice_time(IDLE_END)}"]
        lines += [f"meas tran {supply}_{name} avg i({supply}) from={spice_time(IDLE_FROM)} to={spice_time(IDLE_END)}"
                  for supply in IDLE_SUPPLIES]
        lines += [f"meas tran q0_{name} find v(xcol0.xcell0_q) at={spice_time(IDLE_END)}",
                  f"meas tran q1_{name} find v(xcol1.xcell0_q) at={spice_time(IDLE_END)}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def idle_results(found, vdd_of_point):
    """{point: {supply: current drawn in A}}, after checking that both columns kept their data."""
    results = {}
    for index, vdd in vdd_of_point.items():
        name = point_label(index)
        if need(found, f"q0_{name}") > 0.3 * vdd or need(found, f"q1_{name}") < 0.7 * vdd:
            raise MeasureError(f"a column in hold lost its data at point {index}")
        currents = {supply: -need(found, f"{supply}_{name}") for supply in IDLE_SUPPLIES}
        drawn = (currents["vcol0"], currents["vcol1"], currents["vperiph"] + currents["vtim0"])
        if any(current <= 0 for current in drawn):
            raise MeasureError(f"an idle current is not drawn from its supply at point {index}: {currents}")
        results[index] = currents
    return results
