#!/usr/bin/env python3
"""Datasheet results tables"""

import argparse
import csv
import fnmatch
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ("row", "where", "value", "unit", "netlist")

# Benches that simulate no circuit of the macro
NON_CIRCUIT = {"model": "model", "logic": "RTL", "flow": "RTL, stock flow"}
# Figures of the model bench that do not come from the model itself
FIGURE_SOURCES = {"model.step_min_ns": "schematic (sense timing block run)",
                  "model.step_max_ns": "schematic (sense timing block run)",
                  "model.access_error_pct": "model against the whole macro (extracted column, other blocks schematic)"}
BLOCK_WORDS = {"sram_column": "column"}
DRAWN_FIGURES = (".area_um2", ".width_um", ".height_um")


class TableError(Exception):
    """A values file or configuration that the tables can't be made from."""


def csv_records(path, columns, error, absent):
    """(line number, record) of each data line of a CSV file that must have columns; error is raised with absent
    where the file is missing, and with the line where a record is short."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: {absent}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in columns if name not in (reader.fieldnames or [])]
        if missing:
            raise error(f"{path}: no column {', '.join(missing)} (the header is {reader.fieldnames})")
        for line, record in enumerate(reader, start=2):
            if any(record[name] is None for name in columns):
                raise error(f"{path}, line {line}: too few fields")
            yield line, record


def read_values(path):
    """Rows of a signoff values.csv as dicts, with value as a float (nan where the run gave none)."""
    rows = []
    for line, record in csv_records(path, COLUMNS, TableError, "no such values file"):
        text = record["value"].strip()
        try:
            value = float(text)
        except ValueError:
            message = f"{path}, line {line}: value {text!r} of row {record['row']} is not a number"
            raise TableError(message) from None
        if math.isinf(value):
            raise TableError(f"{path}, line {line}: value {text!r} of row {record['row']} is not finite")
        fields = {name: record[name].strip() for name in COLUMNS}
        rows.append({**fields, "value": value, "line": f"{path}, line {line}"})
    if not rows:
        raise TableError(f"{path}: no figures")
    return rows


def load_config(path, seen=None):
    """The configuration with its included files merged, included rows first: spec rows, corners, benches and
    cells."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path in seen:
        raise TableError(f"{path} includes itself")
    seen.add(path)
    if not path.is_file():
        raise TableError(f"{path}: no such configuration")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    merged = {"spec": [], "corner": [], "bench": [], "cell": [], "library": {}}
    include = data.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        part = load_config(ROOT / name, seen)
        for key in ("spec", "corner", "bench", "cell"):
            merged[key] += part[key]
        merged["library"].update(part["library"])
    for key in ("spec", "corner", "bench", "cell"):
        merged[key] += data.get(key, [])
    merged["library"].update(data.get("library", {}))
    return merged


def pending_rows(path, config_name):
    """Row names that signoff/pending lists as open for this configuration."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no pending list")
    patterns = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key = line.split()[0]
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(config_name, parts[0]):
            patterns.append(parts[2])
    return patterns


def bench_blocks(bench, library_cells):
    """The library blocks that a bench simulates."""
    if "cell" in bench:
        cells = bench["cell"]
        return set([cells] if isinstance(cells, str) else cells)
    if "deck" in bench:
        deck = ROOT / bench["deck"]
        if not deck.is_file():
            raise TableError(f"bench {bench['name']}: no deck {bench['deck']}")
        used = deck_instances(deck.read_text())
        if "sram16x16" in used:
            return set(library_cells)
        return {cell for cell in library_cells if cell.lower() in used}
    return set()


def deck_instances(text):
    """Subcircuit names of the deck's x lines, in lower case, with continuation lines joined."""
    lines = []
    for line in text.lower().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    names = set()
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].startswith("x") and len(words) > 1:
            names.add(words[-1])
    return names


def sources(config):
    """{bench name: (drawn blocks it simulates, its other library blocks)}, or the source text of a bench that
    simulates no circuit."""
    library_cells = config["library"].get("cells", [])
    drawn = {cell["name"] for cell in config["cell"] if "layout" in cell}
    if "layout" in config["library"]:
        drawn |= set(library_cells)
    found = {}
    for bench in config["bench"]:
        name = bench["name"]
        if name in NON_CIRCUIT:
            found[name] = NON_CIRCUIT[name]
            continue
        blocks = bench_blocks(bench, library_cells)
        found[name] = (sorted(blocks & drawn), sorted(blocks - drawn))
    return found


def source_of(spec, netlist, bench_sources, all_schematic=False):
    """Model, schematic or extracted layout, from signoff's netlist column and the blocks of the row's bench.

    signoff writes layout when every block of the run came from its layout, and schematic when any block was a
    schematic, which a run with the column extracted and the other blocks as schematics is too; only a run made with
    --schematic (all_schematic) had the column as a schematic as well.
    """
    bench = spec["figure"].split(".")[0]
    if spec["figure"].endswith(DRAWN_FIGURES):
        return f"drawn {BLOCK_WORDS.get(bench, bench)}"
    if bench not in bench_sources:
        raise TableError(f"row {spec['name']}: no bench {bench} in the configuration")
    if spec["figure"] in FIGURE_SOURCES:
        return FIGURE_SOURCES[spec["figure"]]
    if isinstance(bench_sources[bench], str):
        return bench_sources[bench]
    drawn, others = bench_sources[bench]
    extracted = " and ".join(f"extracted {BLOCK_WORDS.get(cell, cell)}" for cell in drawn)
    if netlist == "layout":
        return extracted or "extracted layout"
    if netlist in ("schematic", "configured"):
        if all_schematic or not drawn:
            return "schematic"
        return f"{extracted} (other blocks schematic)" if others else extracted
    raise TableError(f"row {spec['name']}: unknown netlist {netlist!r}")


def worst(spec, values):
    """The worst of the values against the row's limits: largest under a max, smallest under a min, and under both
    the one nearest or farthest past either limit. None for a reported row."""
    lower, upper = spec.get("min"), spec.get("max")
    if not values or (lower is None and upper is None):
        return None
    if any(math.isnan(value) for value in values):
        return math.nan
    if lower is not None and upper is not None:
        return min(values, key=lambda value: min(value - lower, upper - value))
    return max(values) if upper is not None else min(values)


def figure_text(value):
    if value is None:
        return ""
    if math.isnan(value):
        return "no figure"
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:#.4g}".rstrip(".")


def limit_text(spec):
    unit = spec.get("unit", "")
    lower, upper = spec.get("min"), spec.get("max")
    if lower is not None and upper is not None:
        text = f"{lower:g} to {upper:g} {unit}"
    elif upper is not None:
        text = f"at most {upper:g} {unit}"
    elif lower is not None:
        text = f"at least {lower:g} {unit}"
    else:
        text = "reported"
    return text.strip() + (" (stretch)" if spec.get("stretch") else "")


def corner_of(where, corners):
    """The corner that a where field starts with, and the rest of it."""
    head, rest = (re.split(r"[,\s]+", where.strip(), maxsplit=1) + [""])[:2]
    if head not in corners:
        raise TableError(f"where {where!r} does not start with a corner of the configuration ({', '.join(corners)})")
    return head, rest.strip()


def results(values, config, open_patterns, all_schematic=False):
    """One entry per row, in the configuration's order: limit, worst at each corner, worst, source."""
    specs = {spec["name"]: spec for spec in config["spec"]}
    corners = [corner["name"] for corner in config["corner"]]
    bench_sources = sources(config)
    by_row = {}
    for record in values:
        spec = specs.get(record["row"])
        if spec is None:
            raise TableError(f"{record['line']}: row {record['row']} is not in the configuration")
        if spec.get("unit", "") != record["unit"]:
            raise TableError(f"{record['line']}: row {record['row']} is in {record['unit']!r}, "
                             f"the configuration gives {spec.get('unit', '')!r}")
        if spec["figure"].endswith(DRAWN_FIGURES):
            # A drawn block's size has no corner; signoff says where it was measured instead
            corner, detail = None, record["where"]
        else:
            try:
                corner, detail = corner_of(record["where"], corners)
            except TableError as error:
                raise TableError(f"{record['line']}: {error}") from None
        source = source_of(spec, record["netlist"], bench_sources, all_schematic)
        by_row.setdefault(spec["name"], []).append({**record, "corner": corner, "detail": detail, "source": source})
    table = []
    for name, spec in specs.items():
        if name not in by_row:
            continue
        records = by_row[name]
        cells = {}
        for corner in corners:
            here = [record for record in records if record["corner"] == corner]
            if not here:
                continue
            value = worst(spec, [record["value"] for record in here])
            if value is None:
                text = ", ".join(figure_text(record["value"]) for record in here)
            else:
                text = figure_text(value) + (f" (worst of {len(here)} figures)" if len(here) > 1 else "")
            cells[corner] = text
        overall = worst(spec, [record["value"] for record in records])
        if overall is None:
            worst_text = ", ".join(f"{figure_text(record['value'])} {spec.get('unit', '')} ({record['detail']})"
                                   for record in records if record["corner"] is None)
        else:
            at = next(record for record in records
                      if record["value"] == overall or (math.isnan(overall) and math.isnan(record["value"])))
            worst_text = f"{figure_text(overall)} {spec.get('unit', '')}".strip() + f" at {at['where']}"
        table.append({
            "row": name,
            "open": any(fnmatch.fnmatchcase(name, pattern) for pattern in open_patterns),
            "limit": limit_text(spec),
            "cells": cells,
            "worst": worst_text,
            "source": " and ".join(sorted({record["source"] for record in records})),
            "about": spec.get("about", ""),
        })
    return table, corners


def rst(table, corners, values_names, run):
    used = [corner for corner in corners if any(corner in entry["cells"] for entry in table)]
    values_name = " and ".join(values_names)
    lines = [
        f".. Generated by scripts/datasheet_tables.py from {values_name} ({run}).",
        ".. Edit the script or run it again, not this file.",
        "",
        f"The tables below were generated by scripts/datasheet_tables.py from {values_name}, written by the {run}.",
        "A corner that holds several figures of a row (supply and temperature points, or mismatch samples) shows the",
        "worst of them. A row marked open is listed in signoff/pending.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
        *(f"     - {corner}" for corner in used),
        "     - Worst",
        "     - Source",
    ]
    for entry in table:
        lines.append(f"   * - {entry['row']}" + (" (open)" if entry["open"] else ""))
        lines.append(f"     - {entry['limit']}")
        lines += [f"     - {entry['cells'].get(corner, 'not run')}" for corner in used]
        lines.append(f"     - {entry['worst'] or 'reported only'}")
        lines.append(f"     - {entry['source']}")
    lines += ["", "The rows measure the following.", ""]
    for entry in table:
        lines += [f"{entry['row']}", f"   {entry['about'] or 'no description in the configuration'}", ""]
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's results tables from a signoff values.csv.")
    parser.add_argument("values", nargs="+", help="spec/values.csv of a signoff run, or of several")
    parser.add_argument("--run", required=True, help='the run that wrote it, e.g. "CI run of commit abc1234 on a '
                                                     'clean clone"')
    parser.add_argument("--config", default="signoff/sram16x16.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--output", default="doc/datasheet_results.rst")
    parser.add_argument("--schematic", action="store_true", help="the run was made with signoff's --schematic")
    args = parser.parse_args(argv)

    try:
        # Read the figures and the limits
        values = []
        for path in args.values:
            print(f"reading {path}", flush=True)
            values += read_values(path)
        config_path = Path(args.config)
        config = load_config(config_path if config_path.is_absolute() else ROOT / config_path)
        pending_path = Path(args.pending)
        open_patterns = pending_rows(pending_path if pending_path.is_absolute() else ROOT / pending_path,
                                     config_path.stem)

        # Write the tables
        table, corners = results(values, config, open_patterns, args.schematic)
        names = []
        for path in args.values:
            path = Path(path).resolve()
            names.append(str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path))
        output = Path(args.output)
        output.write_text(rst(table, corners, names, args.run))
    except TableError as error:
        sys.exit(f"datasheet_tables: {error}")
    print(f"wrote {len(table)} rows from {len(values)} figures to {output}")


if __name__ == "__main__":
    main()
