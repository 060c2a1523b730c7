"""Figures of the trim search's Icarus benches, read from what vvp printed."""

import re

SUMMARY = re.compile(r"^(\w+) = (.*)$")
TRIM_CASES = 9


class LogicError(Exception):
    """A bench output that shows the bench did not run to its end, or can't be read."""


def _summary(text, names):
    """{name: int} of the summary lines, each of which must appear exactly once with a whole number."""
    found = {}
    for line in text.splitlines():
        match = SUMMARY.match(line.strip())
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise LogicError(f"the bench printed {match[1]} twice")
        if not re.fullmatch(r"\d+", match[2].strip()):
            raise LogicError(f"the bench printed {match[1]} as {match[2].strip()!r}, not a count")
        found[match[1]] = int(match[2])
    for name in names:
        if name not in found:
            raise LogicError(f"the bench printed no {name}")
    return found


# Icarus's $error and $fatal, and vvp's own run-time errors such as "VVP ERROR: ..." and "%load/v error: ..."
SIMULATOR_ERROR = re.compile(r"(^|\s)(ERROR|FATAL)\b|^\s*Error\b|^%\S+ error\b")


def _ran_to_end(text):
    for line in text.splitlines():
        if SIMULATOR_ERROR.search(line):
            raise LogicError(f"the simulator reported an error: {line.strip()}")
    if not re.search(r"\$finish called", text):
        raise LogicError("the bench did not reach its $finish")


def trim_failures(text, cases=TRIM_CASES):
    """Failed checks of the self-checking bench, once its output shows that every case ran."""
    _ran_to_end(text)
    summary = _summary(text, ("cases", "checks", "failures"))
    if summary["cases"] != cases:
        raise LogicError(f"the bench ran {summary['cases']} cases, not {cases}")
    if summary["checks"] == 0:
        raise LogicError("the bench made no checks")
    listed = sum(1 for line in text.splitlines() if line.startswith("FAIL "))
    if listed != summary["failures"]:
        raise LogicError(f"the bench counted {summary['failures']} failures but printed {listed}")
    return summary["failures"]


def reset_unknown_outputs(text):
    """Unknown output bits counted by the reset test, once its output shows that it sampled them."""
    _ran_to_end(text)
    summary = _summary(text, ("samples", "reset_unknown_outputs"))
    if summary["samples"] == 0:
        raise LogicError("the reset test took no samples")
    if summary["reset_unknown_outputs"] == 0 and any(line.startswith("UNKNOWN ") for line in text.splitlines()):
        raise LogicError("the reset test named unknown outputs but counted none")
    return summary["reset_unknown_outputs"]
