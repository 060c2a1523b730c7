#!/usr/bin/env python3
"""Energy bench: the worse of two reads, and each block's share of it."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import gen_benches  # noqa: E402
from easel import bench, measure, ngspice, stimulus, supplies  # noqa: E402
from easel.stimulus import Cycle, spice_time  # noqa: E402

TRIM = 3
TOGGLE_READ = 5
ONES_READ = 7

# The shares are integrated over the same steps as the total, so they add up to it but for rounding.
SUM_TOLERANCE_PJ = 0.01


def cycles():
    """A read of 0x5555 after 0xAAAA toggles every dout, and a read of 0xFFFF after 0xFFFF discharges every BLB on
    a new row."""
    return [Cycle("write", 0, 0x5555), Cycle("write", 1, 0xAAAA), Cycle("write", 2, 0xFFFF),
            Cycle("write", 3, 0xFFFF), *(Cycle("read", word, high=gen_benches.SHORT_HIGH) for word in (1, 0, 2, 3)),
            Cycle("idle")]


def source(group):
    return f"v_{group}"


def windows(times):
    return {"toggle": (times.rises[TOGGLE_READ], times.rises[TOGGLE_READ + 1]),
            "ones": (times.rises[ONES_READ], times.rises[ONES_READ + 1])}


def charge_measures(times):
    """Charge from the macro's supply and from each share's source over each read."""
    lines = []
    for read, (start, end) in windows(times).items():
        lines.append(f".meas tran q_{read} integ i(vmacro) from={spice_time(start)} to={spice_time(end)}")
        lines += [f".meas tran q_{read}_{group} integ i({source(group)}) from={spice_time(start)} to={spice_time(end)}"
                  for group in supplies.supply_order()]
    return lines


def deck(setting, cells):
    """The energy deck on the split copies, with the stimulus and read checks of the macro's other benches."""
    sequence = cycles()
    sources, times = stimulus.waveforms(sequence, "vdd", TRIM)
    order = supplies.supply_order()
    lines = [
        "* energy bench: the worse of two read patterns, each block on its own supply",
        "* Code 3 is held on the trim pins, because the energy of a read hardly depends on the code.",
        *gen_benches.cycle_list(sequence, times),
        f'.include "{setting.header}"',
        f".param vdd={setting.vdd}",
        f".temp {setting.temp}",
        f'.include "{setting.netlist}"',
        f'.include "{bench.BENCH_CELLS}"',
        *(f".include {name}" for name in cells),
        "",
        "* supplies: the macro, fed to each share through its own zero-volt source",
        "vmacro vdd 0 {vdd}",
        *(f"{source(group)} vdd {supplies.supply_net(group)} 0" for group in order),
        "vbench vbench 0 {vdd}",
        "",
        "xdut " + " ".join([*bench.PINS_IN[:23], *bench.DOUT, *bench.PINS_IN[23:],
                            *(supplies.supply_net(group) for group in order)]) + " 0 sram16x16_split",
        "",
        "* output loads",
        *(f"xload{bit} dout{bit} 0 0 vbench vbench dout_load{bit} bench_buf_1" for bit in range(16)),
        "",
        "* inputs through kit buffers",
    ]
    for pin in bench.PINS_IN:
        lines += [f"v_{pin} {pin}_src 0 {sources[pin]}", f"xdrv_{pin} {pin}_src 0 0 vbench vbench {pin} bench_buf_2"]
    lines += ["", gen_benches.save_line(bench.DOUT), f".tran 50p {spice_time(times.end)}", *charge_measures(times)]
    lines += gen_benches.read_checks(sequence, times, "read_errors") + [".end"]
    return "\n".join(lines) + "\n", times


def shares(found, failed, vdd):
    """read_pj, the worse read's name and each share of it in pJ."""
    names = [f"q_{read}" for read in ("toggle", "ones")]
    names += [f"{name}_{group}" for name in list(names) for group in supplies.supply_order()]
    if broken := sorted(set(names) & failed):
        raise measure.MeasureError(f"the measure {broken[0]} failed")
    totals = {read: -measure.need(found, f"q_{read}") * vdd * 1e12 for read in ("toggle", "ones")}
    worse = max(totals, key=totals.get)
    parts = {group: measure.need(found, f"q_{worse}_{group}") * vdd * 1e12 for group in supplies.supply_order()}
    return totals, worse, parts


def check_sum(total, parts):
    gap = sum(parts.values()) - total
    if abs(gap) > SUM_TOLERANCE_PJ:
        raise measure.MeasureError(f"the shares add up to {sum(parts.values()):.4f} pJ, {gap:+.4f} pJ off read_pj "
                                   f"{total:.4f} pJ")


def main():
    setting = bench.Setting.from_environment()

    # Write the split copies of the top level and the control
    control, groups = supplies.split_control(setting.netlist.read_text())
    for group in [*supplies.DRIVEN, supplies.CONTROL_REST]:
        members = sorted(name for name, own in groups.items() if own == group)
        print(f"{group}: {len(members)} instances ({', '.join(members[:4])}{', ...' if len(members) > 4 else ''})",
              flush=True)
    cells = {"sram_control_split.sp": control, "sram16x16_split.sp": supplies.split_top(bench.macro_subcircuit())}
    for name, text in cells.items():
        (setting.folder / name).write_text(text)

    # Run the reads at the corner
    text, _ = deck(setting, cells)
    path = setting.folder / "energy.sp"
    path.write_text(text)
    log = ngspice.run(path, minutes=20)
    ngspice.check_temperature(log, setting.temp, path.name)
    found, failed = measure.values(log)

    # Report the worse read and its shares
    if "read_errors" in failed:
        raise measure.MeasureError("the measure read_errors failed")
    errors = measure.need(found, "read_errors")
    totals, worse, parts = shares(found, failed, setting.vdd)
    print(f"toggling read {totals['toggle']:.4f} pJ, read of ones {totals['ones']:.4f} pJ; the shares are of the "
          f"{'toggling read' if worse == 'toggle' else 'read of ones'}", flush=True)
    print(f"read_pj = {totals[worse]:.4f}")
    print(f"read_errors = {errors:g}")
    for group, value in parts.items():
        print(f"{group}_pj = {value:.4f}")
    check_sum(totals[worse], parts)
    print(f"the shares add up to {sum(parts.values()):.4f} pJ")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, ngspice.SimulationError) as error:
        sys.exit(f"energy: {error}")
