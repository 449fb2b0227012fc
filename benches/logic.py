#!/usr/bin/env python3
"""Bench logic: the controller's cocotb cases around the loop model, and its Icarus reset test."""

import argparse
import json
import math
import os
import shutil
import sys
import time
from pathlib import Path

for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from maklink.cosim import build, run_tests  # noqa: E402
from maklink.model import CornerModel, ModelError  # noqa: E402

CASES = ROOT / "tests" / "logic"
PLANT = ROOT / "tests" / "cases" / "plant_tt.json"


def case_names():
    """Names of the cocotb cases in the bench's module."""
    sys.path.insert(0, str(CASES))
    import logic_cases
    return {item.name for item in vars(logic_cases).values()
            if hasattr(item, "generate_tests") and isinstance(getattr(item, "name", None), str)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plant", type=Path, default=PLANT, help="corner model the plant is built from")
    parser.add_argument("--trim-a", type=int, default=None, help="TRIM_A of the RTL (default: its own)")
    parser.add_argument("--case", action="append", default=None, help="run only these cases")
    args = parser.parse_args()

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"logic bench: {tool} is not on PATH, so the controller cannot be simulated")
            return 2
    try:
        CornerModel.from_json(args.plant)
    except ModelError as error:
        print(f"logic bench: {error}")
        return 2

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    records = folder / "records"
    shutil.rmtree(records, ignore_errors=True)
    records.mkdir()

    env = {"MAKLINK_PLANT": str(args.plant.resolve()), "MAKLINK_RECORDS": str(records)}
    parameters = {}
    if args.trim_a is not None:
        parameters["TRIM_A"] = args.trim_a
        env["MAKLINK_TRIM_A"] = str(args.trim_a)

    started = time.process_time()
    try:
        runner, build_dir = build(folder, parameters)
        outcome = run_tests(runner, build_dir, "logic_cases", folder, testcase=args.case, extra_env=env,
                            paths=[CASES])
        run_tests(runner, build_dir, "reset_cases", folder, extra_env=env, paths=[CASES])
    except (Exception, SystemExit) as error:
        print(f"logic bench: the simulation did not run to its end: {type(error).__name__}: {error}")
        return 2
    children = os.times()
    cpu = time.process_time() - started + children.children_user + children.children_system

    reset_file = records / "reset_outputs.json"
    if not reset_file.is_file():
        print(f"logic bench: the reset test wrote no result ({reset_file})")
        return 2
    reset = json.loads(reset_file.read_text())

    # cold-start figures, printed for the record
    for record in sorted(records.glob("*.json")):
        if record.stem == "reset_outputs":
            continue
        values = json.loads(record.read_text())
        if "lock_time_s" in values:
            if math.isfinite(values["lock_time_s"]):
                print(f"{record.stem}_lock_time_us = {values['lock_time_s'] * 1e6:.3f}")
            else:
                print(f"{record.stem}: no lock time, because the loop did not lock")
            for key in ("band", "icp", "dcount", "cal_fail"):
                print(f"{record.stem}_{key} = {values[key]}")

    expected = set(args.case) if args.case else case_names()
    missing = sorted(expected - set(outcome))
    if missing:
        print(f"logic bench: no result for {', '.join(missing)}")
        return 2
    failed = [name for name, passed in outcome.items() if not passed]
    print(f"cases = {len(outcome)}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"failures = {len(failed)}")
    for name in failed:
        print(name)
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    for bit in reset["bits"]:
        print(f"unknown: {bit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
