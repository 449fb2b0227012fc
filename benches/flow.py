#!/usr/bin/env python3
"""Bench flow: the controller through the stock ORFS flow for asap7, timed at the slow and fast Liberty corners."""

import argparse
import gzip
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from maklink.flow import FlowError, corner_slack, design_size, route_violations, without_power  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "pll_ctrl.sdc"
CORNER_TIMING = ROOT / "flow" / "corner_timing.tcl"
DESIGN = Path("asap7") / "pll_ctrl" / "base"

# each corner is timed with only its own Liberty set loaded, as the platform lists it
CORNERS = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES"}

# The bench reads the final database, its SPEF and the report metrics, so the flow stops at
# the final report and never streams the GDS.
LAST_STEP = Path("logs") / DESIGN / "6_report.log"


def flow_make(flow_home, work, cores, *arguments, log=None, liberty=None):
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={cores}", *arguments]
    command += [f"{variable}={' '.join(files)}" for variable, files in (liberty or {}).items()]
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


def flow_liberty(flow_home, work, folder):
    """Each corner's Liberty list as the platform gives it, and the flow's own copies of the
    same files, unpacked and without their internal_power groups, in FOLDER.

    Every OpenROAD step reads all 20 files again, and the internal power tables are more than
    half of their text. No step of the flow reads them (RECOVER_POWER is off). The leakage
    groups stay, because without them the floorplan's repair already took other steps.
    """
    target = folder / "liberty"
    target.mkdir(exist_ok=True)
    platform, copies = {}, {}
    for variable in CORNERS.values():
        platform[variable] = library_files(flow_home, work, variable)
        copies[variable] = []
        for name in platform[variable]:
            source = Path(name)
            packed = source.suffix == ".gz"
            copy = target / (source.stem if packed else source.name)
            with (gzip.open if packed else open)(source, "rt", encoding="latin-1") as text, \
                    open(copy, "w", encoding="latin-1") as stripped:
                stripped.writelines(without_power(text, name))
            copies[variable].append(str(copy))
    return platform, copies


def read_report(path):
    if not path.is_file():
        raise FlowError(f"the flow left no {path}")
    return path.read_text()


def start_timing(flow_home, work, folder, corner, files):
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
               MAKLINK_LIB_FILES=" ".join(files))
    log = folder / f"timing_{corner}.log"
    with open(log, "w") as stream:
        process = subprocess.Popen(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                                    str(CORNER_TIMING)], env=env, stdout=stream, stderr=subprocess.STDOUT)
    return process, log


def corner_result(corner, process, log):
    status = process.wait()
    if status != 0:
        raise FlowError(f"the {corner} corner's timing run exited with {status} ({log})")
    return corner_slack(log.read_text(), corner)


def measure(flow_home, work, folder, cores):
    platform, copies = flow_liberty(flow_home, work, folder)
    log = folder / "flow.log"
    result = flow_make(flow_home, work, cores, str(work / LAST_STEP), log=log, liberty=copies)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-5:]
        raise FlowError("the flow stopped: " + " | ".join(line.strip() for line in tail) + f" ({log})")

    # both corners at once, with the platform's own files
    runs = {}
    try:
        for corner, variable in CORNERS.items():
            runs[corner] = start_timing(flow_home, work, folder, corner, platform[variable])
        slacks = {corner: corner_result(corner, *run) for corner, run in runs.items()}
    finally:
        for process, _ in runs.values():
            if process.poll() is None:
                process.kill()
                process.wait()

    for corner, variable in CORNERS.items():
        setup, hold = slacks[corner]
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
    # In CI the flow starts after most of the simulations, so it takes every core by default.
    # The routed design does not depend on the thread count.
    parser.add_argument("--cores", type=int, default=int(os.environ.get("MAKLINK_FLOW_CORES", os.cpu_count() or 1)),
                        help="threads of each flow step (default $MAKLINK_FLOW_CORES, or every core)")
    args = parser.parse_args()

    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        print(f"flow bench: no ORFS flow at {flow_home}")
        return 2
    for tool in ("make", "yosys", "openroad"):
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
