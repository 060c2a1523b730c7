"""Running ngspice in batch mode and reading its log."""

import re
import subprocess
import time
from pathlib import Path

from .measure import MeasureError

# A source whose PWL times do not increase has a step where its edge should be, so its run has no figures either.
ERROR = re.compile(r"^\s*(?!error:\s+measure)(error\b|fatal)|simulation\(s\) aborted|timestep too small|"
                   r"unable to open|no such command|^undefined parameter|is not a valid .* line|"
                   r"too (few|many) parameters for subcircuit|could not find a valid modelname|"
                   r"non-increasing PWL time points", re.I)


class SimulationError(Exception):
    """ngspice failed, so the run has no figures."""


def errors(text):
    return [line.strip() for line in text.splitlines() if ERROR.search(line)]


def run(deck, minutes):
    """Run a deck in its own folder; return the log text, or raise SimulationError."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    print(f"running ngspice on {deck.name}", flush=True)
    start = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice did not finish {deck.name} within {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    print(f"ngspice finished {deck.name} in {time.monotonic() - start:.0f} s", flush=True)
    if found := errors(text):
        raise SimulationError(f"ngspice failed on {deck.name}: {found[0]} (see {log})")
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode} on {deck.name} (see {log})")
    return text


def temperatures(text):
    return {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}


def check_temperature(text, wanted, deck):
    used = temperatures(text)
    if used != {float(wanted)}:
        raise SimulationError(f"{deck} ran at {sorted(used)} C, not {wanted} C")


def read_table(path, columns):
    """Rows of a wrdata file: ngspice writes a time column before each vector."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}, line {number}: not a row of numbers") from None
        if len(numbers) != 2 * columns:
            raise MeasureError(f"{path}, line {number}: {len(numbers)} numbers, not {2 * columns}")
        rows.append([numbers[0], *numbers[1::2]])
    return rows



def node_voltages(path):
    """Node voltages of a one-point ASCII raw file, such as an operating point written by 'write'.

    Internal nodes of the device models (names that start with 'm.') are left out.
    """
    parts = re.split(r"^(Variables|Values):[ \t]*$", Path(path).read_text(), flags=re.M)
    if len(parts) != 5 or parts[1:4:2] != ["Variables", "Values"]:
        raise MeasureError(f"{path}: not an ASCII raw file")
    if not re.search(r"^No\. Points:\s*1\s*$", parts[0], re.M):
        raise MeasureError(f"{path}: an operating point has exactly one point")
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+\s*$", parts[2], re.M)
    try:
        numbers = [float(word) for word in parts[4].split()[1:]]
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not names or len(numbers) != len(names):
        raise MeasureError(f"{path}: {len(names)} variables but {len(numbers)} values")
    voltages = {}
    for name, number in zip(names, numbers):
        node = re.fullmatch(r"v\((.+)\)", name)
        if node and not node[1].startswith("m."):
            voltages[node[1]] = number
    return voltages
