#!/usr/bin/env python3
"""Model bench: block runs, the fit of the real-number model, the model in Icarus, and one transistor read."""

import concurrent.futures
import math
import os
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import read  # noqa: E402
from easel import bench, blocks, fit, measure, ngspice, stimulus  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCES = [ROOT / "rtl" / "trim_search.sv", ROOT / "model" / "sram16x16_model.sv",
                 ROOT / "model" / "model_bench.sv"]
# Block runs at once. Sign-off counts this bench as one job of one core and about 3 GB, and the idle run alone is near
# a whole macro in memory, so they run one after another unless MODEL_BLOCK_JOBS allows more.
BLOCK_JOBS = int(os.environ.get("MODEL_BLOCK_JOBS", "1"))
INTEGER_FIGURES = {"trim_code", "first_code", "search_fail", "march_bit_errors", "grid_read_failures"}
MODEL_FIGURES = ["trim_code", "first_code", "search_fail", "march_bit_errors", "access_ns", "blb_diff_frac",
                 "leak_na_per_bit", "grid_read_failures", "worst_access_ns", "worst_blb_diff_frac"]


def run_block(setting, name, deck_text, temperatures, minutes):
    deck = setting.folder / f"block_{name}.sp"
    deck.write_text(deck_text)
    text = ngspice.run(deck, minutes)
    blocks.check_steps(text, temperatures, deck.name)
    return text


def block_runs(setting):
    """The four block runs at the corner's process and the five points, BLOCK_JOBS at a time."""
    wires = blocks.lat_wires(setting.netlist.read_text())
    print(f"lat wire of a column: {wires.lat * 1e15:.3f} fF, lat_b {wires.lat_b * 1e15:.3f} fF, "
          f"{wires.between * 1e15:.3f} fF between them", flush=True)
    own = blocks.own_point(setting.vdd, setting.temp)
    points = blocks.POINTS
    decks = {
        "timing": (blocks.timing_deck(setting, wires, own), blocks.timing_temperatures(own)),
        "column": (blocks.column_deck(setting, wires, points), blocks.column_temperatures(points)),
        "capture": (blocks.capture_deck(setting, wires, points), blocks.capture_temperatures(points)),
        "idle": (blocks.idle_deck(setting, blocks.IDLE_POINTS), blocks.idle_temperatures(blocks.IDLE_POINTS)),
    }
    with concurrent.futures.ThreadPoolExecutor(BLOCK_JOBS) as pool:
        futures = {name: pool.submit(run_block, setting, name, text, temperatures, 30)
                   for name, (text, temperatures) in decks.items()}

        # Check the lat pulse before the runs that depend on it
        try:
            timing = blocks.timing_results(measure.values(futures["timing"].result())[0], own)
        except (measure.MeasureError, ngspice.SimulationError):
            for future in futures.values():
                future.cancel()
            raise
        texts = {name: future.result() for name, future in futures.items()}
    vdd_of_point = {index: vdd for index, (vdd, _) in enumerate(points)}
    columns = blocks.column_results(measure.values(texts["column"])[0], vdd_of_point)
    captures = blocks.capture_results(measure.values(texts["capture"])[0], texts["capture"], vdd_of_point)
    for index, capture in captures.items():
        columns[index].capture = capture
    idle = blocks.idle_results(measure.values(texts["idle"])[0],
                               {points.index(point): point[0] for point in blocks.IDLE_POINTS})
    return own, timing, columns, idle


def print_fit(own, timing, values, residuals):
    first, step, departure = fit.code_line(timing[own].sae)
    print(f"trim line at the corner's point: {first * 1e9:.4f} ns at code 0, {step * 1e9:.4f} ns a code, "
          f"largest departure of a code {departure * 1e12:.1f} ps")
    for index, (vdd, temp) in enumerate(blocks.POINTS):
        _, mean_step, _ = fit.code_line(timing[index].sae)
        print(f"mean trim step at {vdd} V, {temp:.0f} C: {mean_step * 1e9:.4f} ns (codes 0 and 7)")
    for quantity, residual in residuals.items():
        unit = fit.LOG_QUANTITIES.get(quantity) or fit.LINEAR_QUANTITIES[quantity]
        shown = " ".join(f"{value:.4g}" for value in values[quantity])
        if quantity in fit.IDLE_QUANTITIES:
            print(f"fit {quantity} ({unit}) at 27 C and 105 C: {shown}; three points, three terms")
            continue
        if quantity in fit.LOG_QUANTITIES:
            spread = " ".join(f"{value * 100:+.2f}%" for value in residual)
        else:
            spread = " ".join(f"{value:+.3g}" for value in residual)
        print(f"fit {quantity} ({unit}) at the five points: {shown}; residuals {spread}")
    worst = max(abs(value) for quantity in fit.LOG_QUANTITIES for value in residuals[quantity]
                if quantity not in fit.IDLE_QUANTITIES)
    print(f"fit_worst_residual_pct = {worst * 100:.3f}")


def run_model(setting, parameters):
    """trim_search around the model at 1.8 V and 27 C, the march at the corner, and the grid."""
    build = setting.folder / "model_bench"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(build), *map(str, MODEL_SOURCES)], capture_output=True,
                          text=True)
    if done.returncode != 0:
        raise measure.MeasureError(f"iverilog failed: {done.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(build), f"+parameters={parameters}",
                           f"+vdd_mv={round(setting.vdd * 1000)}", f"+temp_c={round(setting.temp)}"],
                          capture_output=True, text=True, timeout=600)
    text = done.stdout + done.stderr
    (setting.folder / "model_bench.log").write_text(text)
    if done.returncode != 0 or "FATAL" in text.upper() or "$finish" not in text:
        raise measure.MeasureError(f"the model bench failed (see {setting.folder / 'model_bench.log'})")
    found = {}
    for line in text.splitlines():
        if " = " in line:
            name, _, value = line.partition(" = ")
            try:
                found[name.strip()] = float(value)
            except ValueError:
                raise measure.MeasureError(f"the model bench printed {line.strip()!r}, not a number") from None
        elif line.strip():
            print(f"model: {line.strip()}")
    missing = [name for name in MODEL_FIGURES if name not in found]
    if missing:
        raise measure.MeasureError(f"the model bench printed no {missing[0]}")
    return found


def transistor_read(setting, code):
    """The read bench's first two cycles on the whole macro at the corner, with the model's code.

    The read bench's third cycle, a repeated read for the glitch row, adds nothing to the access time, so it is left out.
    """
    sequence = read.cycles()[:2]
    lines = bench.frame(setting, setting.vdd, setting.temp, "read at the model's code")
    stimulus_lines, times = bench.stimulus_lines(sequence, setting.vdd, code)
    lines += stimulus_lines
    start = bench.preloaded_start(setting, lines, stimulus.preload_levels(read.preload(), setting.vdd), minutes=10)
    lines += ["", "* idle operating point with the array preloaded, so the run starts at the reads", *start]
    saves = [f"v(xdut.rwl{read.TARGET})", "v(xdut.sae)", "v(xdut.lat)",
             *(f"v(xdut.blb{bit})" for bit in range(16))]
    lines += bench.transient(sequence, times, saves,
                             bench.sample_measures(times) + read.access_measures(times, setting.vdd), bench.EDGE_STEP,
                             start="uic")
    deck = setting.folder / "read.sp"
    deck.write_text("\n".join(lines) + "\n")
    text = ngspice.run(deck, minutes=30)
    ngspice.check_temperature(text, setting.temp, deck.name)
    found, failed = measure.values(text)
    errors = measure.bit_errors(bench.sampled_reads(found, times), stimulus.expected_reads(sequence, read.preload()),
                                setting.vdd)
    if errors or failed:
        raise measure.MeasureError(f"the transistor read returned {errors} wrong bits (failed measures: "
                                   f"{sorted(failed)})")
    edges = {bit: measure.need(found, f"t_dout{bit}") for bit in range(16)}
    return measure.access_time(measure.need(found, "t_rwl"), edges, read.capture_window(found))


def main():
    setting = bench.Setting.from_environment()
    started = time.monotonic()

    # Block runs and the fit
    own, timing, columns, idle = block_runs(setting)
    print(f"block runs took {time.monotonic() - started:.0f} s", flush=True)
    values = fit.point_values(timing, columns, idle)
    parameters, residuals = fit.fit_parameters(values)
    print_fit(own, timing, values, residuals)
    step_min, step_max = fit.steps(timing[own].sae)
    path = setting.folder / "model_parameters.txt"
    fit.write_parameters(path, parameters, [
        f"Generated by scripts/model.py from the block runs at the {setting.corner} corner "
        f"(process {os.environ.get('SIGNOFF_PROCESS', setting.corner)}), fitted over {len(blocks.POINTS)} points; "
        "do not edit.",
    ])
    print(f"parameters written to {path}", flush=True)

    # The model in Icarus
    figures = run_model(setting, path)
    if figures["search_fail"] or not math.isfinite(figures["trim_code"]):
        raise measure.MeasureError("the search around the model found no passing code")
    code = int(figures["trim_code"])

    # One transistor read with the model's code
    transistor = transistor_read(setting, code)
    error = abs(figures["access_ns"] - transistor * 1e9) / (transistor * 1e9) * 100

    print(f"step_min_ns = {step_min * 1e9:.4f}")
    print(f"step_max_ns = {step_max * 1e9:.4f}")
    for name in MODEL_FIGURES:
        value = figures[name]
        if not math.isfinite(value):
            print(f"{name} = nan")
        elif name in INTEGER_FIGURES:
            print(f"{name} = {value:.0f}")
        else:
            print(f"{name} = {value:.4f}")
    print(f"transistor_access_ns = {transistor * 1e9:.4f}")
    print(f"access_error_pct = {error:.3f}")
    print(f"model bench took {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, ngspice.SimulationError, subprocess.TimeoutExpired) as error:
        sys.exit(f"model: {error}")
