#!/usr/bin/env python3
"""Datasheet plots of the model sweep"""

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_tables  # noqa: E402

COLUMNS = ("corner", "vdd", "temp", "code", "access_ns", "blb_diff_frac", "leak_na_per_bit", "read_ok")
NUMBERS = ("vdd", "temp", "access_ns", "blb_diff_frac", "leak_na_per_bit")
FLAGS = {"1": True, "0": False, "true": True, "false": False}


class SweepError(Exception):
    """A model sweep that the plots can't be drawn from."""


def read_sweep(path):
    """Rows of the model sweep, with numbers parsed and read_ok as a bool."""
    rows = []
    for line, record in datasheet_tables.csv_records(path, COLUMNS, SweepError,
                                                     "no such sweep (make model-sweep writes it)"):
        row = {"corner": record["corner"].strip(), "line": line}
        try:
            for name in NUMBERS:
                row[name] = float(record[name])
            row["code"] = int(record["code"])
        except ValueError:
            raise SweepError(f"{path}, line {line}: {name} {record[name]!r} is not a number") from None
        flag = record["read_ok"].strip().lower()
        if flag not in FLAGS:
            raise SweepError(f"{path}, line {line}: read_ok {record['read_ok']!r} is not 0 or 1")
        row["read_ok"] = FLAGS[flag]
        if not 0 <= row["code"] <= 7:
            raise SweepError(f"{path}, line {line}: code {row['code']} is outside 0 to 7")
        rows.append(row)
    if not rows:
        raise SweepError(f"{path}: no rows")
    return rows


def at_point(row, vdd, temp):
    return math.isclose(row["vdd"], vdd, abs_tol=1e-6) and math.isclose(row["temp"], temp, abs_tol=1e-6)


def corner_curves(rows, corners):
    """For each corner of the configuration: its searched code, the grid rows with that code, and the rows of every
    code at the corner's own supply and temperature."""
    curves = {}
    for corner in corners:
        name, vdd, temp = corner["name"], corner["vdd"], corner["temp"]
        mine = [row for row in rows if row["corner"] == name]
        if not mine:
            continue
        grid = [row for row in mine if not at_point(row, vdd, temp)]
        codes = {row["code"] for row in grid}
        if len(codes) != 1:
            raise SweepError(f"corner {name}: the grid holds codes {sorted(codes)}, not one searched code")
        (searched,) = codes
        own = {row["code"]: row for row in mine if at_point(row, vdd, temp)}
        if sorted(own) != list(range(8)):
            raise SweepError(f"corner {name}: at {vdd} V and {temp} C the sweep holds codes {sorted(own)}, "
                             "not every code 0 to 7")
        curves[name] = {"searched": searched, "grid": grid, "own": own[searched],
                        "codes": [own[code] for code in range(8)], "vdd": vdd, "temp": temp}
    unknown = sorted({row["corner"] for row in rows} - {corner["name"] for corner in corners})
    if unknown:
        raise SweepError(f"corner {unknown[0]} is not in the configuration")
    return curves


def nearest(values, target):
    return min(values, key=lambda value: abs(value - target))


def slice_at(curve, fixed, moving):
    """The grid rows at the grid's value of fixed nearest the corner's own, with the corner's own row where it lies on
    that slice, sorted by moving; returns the value used too."""
    grid = curve["grid"]
    if not grid:
        raise SweepError("a corner of the sweep holds no grid of supply and temperature")
    used = nearest({row[fixed] for row in grid}, curve[fixed])
    rows = [row for row in grid if math.isclose(row[fixed], used, abs_tol=1e-6)]
    if math.isclose(used, curve[fixed], abs_tol=1e-6):
        rows.append(curve["own"])
    return used, sorted(rows, key=lambda row: row[moving])


def limit(config, row):
    spec = next((spec for spec in config["spec"] if spec["name"] == row), None)
    if spec is None:
        raise SweepError(f"the configuration has no row {row}")
    return spec.get("max", spec.get("min"))


def draw(curves, config, run, folder):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    written = []

    def finish(figure, axes, name, title):
        axes.set_title(f"{title}\nmodel, {run}", fontsize=8)
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=6)
        figure.tight_layout()
        path = Path(folder) / name
        figure.savefig(path, dpi=110)
        plt.close(figure)
        written.append(path)

    # Draw read access against supply
    figure, axes = plt.subplots(figsize=(4.6, 3.2))
    for name, curve in curves.items():
        temp, rows = slice_at(curve, "temp", "vdd")
        rows = [row for row in rows if row["read_ok"]]
        axes.plot([row["vdd"] for row in rows], [row["access_ns"] for row in rows], marker=".",
                  label=f"{name}, {temp:g} C, code {curve['searched']}")
    axes.axhline(limit(config, "read_access"), color="black", linestyle="--", linewidth=0.8, label="limit")
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("read access, RWL to dout (ns)")
    finish(figure, axes, "plot_access_vs_supply.png", "Read access against supply")

    # Draw the BLB difference against the trim code
    figure, axes = plt.subplots(figsize=(4.6, 3.2))
    for name, curve in curves.items():
        codes = curve["codes"]
        line, = axes.plot(range(8), [row["blb_diff_frac"] for row in codes], marker=".",
                          label=f"{name}, {curve['vdd']:g} V, {curve['temp']:g} C")
        failing = [row for row in codes if not row["read_ok"]]
        axes.plot([row["code"] for row in failing], [row["blb_diff_frac"] for row in failing], linestyle="none",
                  marker="x", color=line.get_color())
        axes.plot([curve["searched"]], [codes[curve["searched"]]["blb_diff_frac"]], linestyle="none", marker="o",
                  markerfacecolor="none", color=line.get_color())
    axes.axhline(limit(config, "blb_margin"), color="black", linestyle="--", linewidth=0.8, label="limit")
    axes.set_xlabel("trim code (circle: searched code, x: read fails)")
    axes.set_ylabel("BLB difference at sae (x VDD)")
    finish(figure, axes, "plot_blb_vs_code.png", "BLB difference against trim code")

    # Draw hold leakage against temperature
    figure, axes = plt.subplots(figsize=(4.6, 3.2))
    for name, curve in curves.items():
        vdd, rows = slice_at(curve, "vdd", "temp")
        axes.plot([row["temp"] for row in rows], [row["leak_na_per_bit"] for row in rows], marker=".",
                  label=f"{name}, {vdd:g} V")
    axes.axhline(limit(config, "hold_leakage"), color="black", linestyle="--", linewidth=0.8,
                 label="limit at ff, 1.95 V, 105 C")
    axes.set_yscale("log")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("hold leakage (nA a bit)")
    finish(figure, axes, "plot_leakage_vs_temp.png", "Hold leakage against temperature")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from the model sweep.")
    parser.add_argument("sweep", nargs="?", default=str(ROOT / "doc" / "model_sweep.csv"))
    parser.add_argument("--run", required=True, help='the run that wrote the sweep, e.g. "make model-sweep, '
                                                     'commit abc1234"')
    parser.add_argument("--config", default=str(ROOT / "signoff" / "sram16x16.toml"))
    parser.add_argument("--folder", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)

    try:
        # Read the sweep and the corners
        print(f"reading {args.sweep}", flush=True)
        config = datasheet_tables.load_config(args.config)
        curves = corner_curves(read_sweep(args.sweep), config["corner"])
        if not curves:
            raise SweepError(f"{args.sweep}: no corner of the configuration")

        # Draw the plots
        written = draw(curves, config, args.run, args.folder)
    except (SweepError, datasheet_tables.TableError) as error:
        sys.exit(f"plots: {error}")
    for path in written:
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
