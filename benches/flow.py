#!/usr/bin/env python3
"""Bench flow: the controller through the stock ORFS flow for asap7, timed at the slow and fast Liberty corners."""

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from maklink.flow import FlowError, corner_slack, design_size, route_violations  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "pll_ctrl.sdc"
CORNER_TIMING = ROOT / "flow" / "corner_timing.tcl"
DESIGN = Path("asap7") / "pll_ctrl" / "base"

# each corner is timed with only its own Liberty set loaded, as the platform lists it
CORNERS = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES"}


def flow_make(flow_home, work, cores, *arguments, log=None):
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={cores}", *arguments]
    if log is None:
        return subprocess.run(command, capture_output=True, text=True, check=False)
    with open(log, "w") as stream:
        return subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, check=False)


def library_files(flow_home, work, variable):
    result = flow_make(flow_home, work, 1, "-s", f"print-{variable}")
    prefix = f"{variable}: "
    lines = [line for line in result.stdout.splitlines() if line.startswith(prefix)]
    if result.returncode != 0 or len(lines) != 1:
        raise FlowError(f"the flow did not list {variable}: {result.stderr.strip()}")
    files = lines[0][len(prefix):].split()
    if not files:
        raise FlowError(f"{variable} is empty")
    for path in files:
        if not Path(path).is_file():
            raise FlowError(f"{variable} names {path}, which does not exist")
    return files


def read_report(path):
    if not path.is_file():
        raise FlowError(f"the flow left no {path}")
    return path.read_text()


def time_corner(flow_home, work, folder, corner, variable):
    results = work / "results" / DESIGN
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {results / name}")
    env = dict(os.environ,
               FLOW_HOME=str(flow_home),
               MAKLINK_ODB=str(results / "6_final.odb"),
               MAKLINK_SPEF=str(results / "6_final.spef"),
               MAKLINK_SDC=str(SDC),
               MAKLINK_CORNER=corner,
               MAKLINK_LIB_FILES=" ".join(library_files(flow_home, work, variable)))
    log = folder / f"timing_{corner}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                                 str(CORNER_TIMING)], env=env, stdout=stream, stderr=subprocess.STDOUT,
                                check=False)
    if result.returncode != 0:
        raise FlowError(f"the {corner} corner's timing run exited with {result.returncode} ({log})")
    return corner_slack(log.read_text(), corner)


def measure(flow_home, work, folder, cores):
    log = folder / "flow.log"
    result = flow_make(flow_home, work, cores, "finish", log=log)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-5:]
        raise FlowError("the flow stopped: " + " | ".join(line.strip() for line in tail) + f" ({log})")

    for corner, variable in CORNERS.items():
        setup, hold = time_corner(flow_home, work, folder, corner, variable)
        print(f"{corner} corner ({variable}), routed, flow's extracted parasitics:")
        print(f"setup_slack_ns = {setup:.4f}")
        print(f"hold_slack_ns = {hold:.4f}")

    logs = work / "logs" / DESIGN
    print(f"violations = {route_violations(read_report(logs / '5_2_route.json'))}")
    area, cells = design_size(read_report(logs / "6_report.json"))
    print(f"area_um2 = {area:.2f}")
    print(f"cell_count = {cells}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cores", type=int, default=int(os.environ.get("MAKLINK_FLOW_CORES", 4)),
                        help="threads of each flow step (default $MAKLINK_FLOW_CORES, or 4)")
    args = parser.parse_args()

    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        print(f"flow bench: no ORFS flow at {flow_home}")
        return 2
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            print(f"flow bench: {tool} is not on PATH")
            return 2

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    started = time.monotonic()
    status = 0
    try:
        measure(flow_home, work, folder, args.cores)
    except FlowError as error:
        print(f"flow bench: {error}")
        status = 2
    children = os.times()
    print(f"cpu_s = {children.children_user + children.children_system:.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
