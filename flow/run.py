#!/usr/bin/env python3
# ============================================================================
# run.py    Stock OpenROAD flow of the sinc3 on sky130hd
# ============================================================================
import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW = Path(__file__).resolve().parent
CORES = 2
STAGES = ("logs", "objects", "reports", "results")


class FlowError(Exception):
    pass


def make(flow_home, work, log, *targets):
    """Run the flow's own Makefile in the run folder, appending to the log."""
    command = ["make", "-C", str(work), "-f", str(flow_home / "Makefile"),
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
               "FLOW_VARIANT=base", f"NUM_CORES={CORES}", *targets]
    with open(log, "a") as output:
        output.write("$ " + " ".join(command) + "\n")
        output.flush()
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        raise FlowError(f"make {' '.join(targets)} failed with exit status "
                        f"{done.returncode}; see {log}")


def read_slacks(reports):
    path = reports / "figures.txt"
    if not path.is_file():
        raise FlowError(f"{path} was not written")
    slacks = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"(slack_(?:slow|fast)_ns) = (-?\d+\.\d+)", line.strip())
        if not match:
            raise FlowError(f"unreadable line in {path}: {line!r}")
        slacks[match[1]] = float(match[2])
    for name in ("slack_slow_ns", "slack_fast_ns"):
        if name not in slacks:
            raise FlowError(f"{path} holds no {name}")
    return slacks


def read_route_violations(reports, logs):
    """Count the final DRC report's entries, and hold them to the router's own metric."""
    report = reports / "5_route_drc.rpt"
    metrics = logs / "5_2_route.json"
    if not report.is_file():
        raise FlowError(f"{report} was not written")
    if not metrics.is_file():
        raise FlowError(f"{metrics} was not written")
    counted = len(re.findall(r"(?m)^\s*violation type:", report.read_text()))
    metric = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if not isinstance(metric, int):
        raise FlowError(f"{metrics} holds no detailedroute__route__drc_errors")
    if metric != counted:
        raise FlowError(f"the router counted {metric} violations but {report} "
                        f"lists {counted}")
    return counted


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default="build/flow",
                        help="run folder (default build/flow)")
    options = parser.parse_args()

    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            sys.exit(f"run.py: {name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"]).resolve()
    work = Path(options.folder).resolve()
    if work == flow_home or flow_home in work.parents:
        sys.exit(f"run.py: the run folder {work} lies inside {flow_home}")

    # Fresh run folder
    work.mkdir(parents=True, exist_ok=True)
    for stage in STAGES:
        shutil.rmtree(work / stage, ignore_errors=True)
    log = work / "flow.log"
    log.write_text("")
    reports = work / "reports/sky130hd/sinc3/base"
    logs = work / "logs/sky130hd/sinc3/base"

    # Flow, then figures
    start = time.monotonic()
    try:
        make(flow_home, work, log, "finish")
        make(flow_home, work, log, "run", f"RUN_SCRIPT={FLOW / 'figures.tcl'}")
        slacks = read_slacks(reports)
        violations = read_route_violations(reports, logs)
    except FlowError as error:
        sys.exit(f"run.py: {error}")
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "a") as output:
            output.write(f"CPU time user {used.ru_utime:.1f} s, sys {used.ru_stime:.1f} s, "
                         f"wall {time.monotonic() - start:.1f} s\n")

    print(f"slack_slow_ns = {slacks['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {slacks['slack_fast_ns']:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
