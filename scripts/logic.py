#!/usr/bin/env python3
"""Icarus benches of trim_search: the self-checking bench on the macro model, and the reset test."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from easel import logic  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "trim_search.sv"
MODEL = ROOT / "model" / "sram16x16_model.sv"
PARAMETERS = ROOT / "tests" / "cases" / "model_parameters_tt.txt"
TRIM_BENCH = ROOT / "tests" / "logic" / "trim_search_tb.sv"
RESET_BENCH = ROOT / "tests" / "logic" / "trim_search_reset_tb.sv"
COMPILE_MINUTES = 2
RUN_MINUTES = 5


def need_file(path):
    if not path.is_file():
        raise logic.LogicError(f"missing file: {path.relative_to(ROOT)}")


def run(command, minutes, what):
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise logic.LogicError(f"{what} did not end within {minutes} minutes") from None
    if done.returncode != 0:
        raise logic.LogicError(f"{what} failed with exit status {done.returncode}:\n{done.stdout}{done.stderr}")
    return done.stdout + done.stderr


def simulate(name, sources, folder, arguments=()):
    """Compile and run one bench, echo its lines, and return what it printed."""
    for source in sources:
        need_file(source)
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], COMPILE_MINUTES, f"compiling {name}")
    text = run(["vvp", "-n", str(image), *arguments], RUN_MINUTES, f"running {name}")
    (folder / f"{name}.log").write_text(text)

    # Echo under the bench's name, so that its own summary is not read as this bench's figures
    for line in text.splitlines():
        print(f"{name}| {line}", flush=True)
    return text


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise logic.LogicError(f"missing tool: {tool}")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)

    need_file(PARAMETERS)
    trim_text = simulate("trim_search_tb", [RTL, MODEL, TRIM_BENCH], folder, [f"+parameters={PARAMETERS}"])
    failures = logic.trim_failures(trim_text)
    reset_text = simulate("trim_search_reset_tb", [RTL, RESET_BENCH], folder)
    unknown = logic.reset_unknown_outputs(reset_text)

    print(f"failures = {failures}")
    print(f"reset_unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except logic.LogicError as error:
        sys.exit(f"logic: {error}")
