#!/usr/bin/env python3
"""Stock OpenROAD flow of trim_search on sky130hd."""

import os
import resource
import shutil
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from easel import orfs  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
CORNERS = ("slow", "fast")
CORES = 2
MINUTES = 20
STAGE_FOLDER = Path("sky130hd") / "trim_search" / "base"


class FlowError(Exception):
    """A flow run that failed or could not start."""


def environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        flow_home = Path(os.environ["FLOW_HOME"])
    except KeyError as missing:
        raise FlowError(f"{missing} is not set: run this bench through signoff") from None
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME has no Makefile: {flow_home}")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")
    return folder, flow_home


def run_flow(folder, flow_home):
    """Run the flow to its final report in folder/orfs, echoing each stage; return the seconds it took."""
    work = folder / "orfs"
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}", "finish"]

    # Yosys's abc can hang under a long TMPDIR, so the flow gets /tmp.
    env = dict(os.environ, TMPDIR="/tmp")
    log_path = folder / "flow.log"
    print("flow: " + " ".join(command), flush=True)
    start = time.monotonic()
    with log_path.open("w") as log:
        process = subprocess.Popen(command, cwd=folder, env=env, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, start_new_session=True)
        stopped = threading.Event()

        def stop():
            stopped.set()
            os.killpg(process.pid, signal.SIGKILL)

        timer = threading.Timer(MINUTES * 60, stop)
        timer.start()
        try:
            for line in process.stdout:
                log.write(line)
                if line.startswith("Running "):
                    print(f"flow: {line.strip()}", flush=True)
            status = process.wait()
        finally:
            timer.cancel()
    seconds = time.monotonic() - start
    if stopped.is_set():
        raise FlowError(f"the flow was stopped after {MINUTES} minutes (log: {log_path})")
    if status != 0:
        raise FlowError(f"the flow failed with exit status {status} (log: {log_path})")
    return seconds


def read(path):
    if not path.is_file():
        raise orfs.FlowReportError(f"the flow wrote no {path.name} ({path})")
    return path.read_text()


def figures(work):
    logs = work / "logs" / STAGE_FOLDER
    reports = work / "reports" / STAGE_FOLDER
    violations = orfs.route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
    slacks = orfs.corner_slacks(read(reports / "6_finish_corners.rpt"), CORNERS)
    orfs.check_agreement(slacks, *orfs.metrics_worst_slack(read(logs / "6_report.json")))
    return violations, slacks


def main():
    folder, flow_home = environment()
    seconds = run_flow(folder, flow_home)
    largest_mb = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024
    print(f"flow: finished in {seconds:.0f} s on {CORES} cores, largest process {largest_mb:.0f} MB", flush=True)

    violations, slacks = figures(folder / "orfs")
    print(f"route_violations = {violations}")
    for corner in CORNERS:
        for check in orfs.CHECKS:
            print(f"{check}_slack_{corner}_ns = {slacks[(corner, check)]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, orfs.FlowReportError) as error:
        sys.exit(f"flow: {error}")
