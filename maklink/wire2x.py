"""Doubled-wire study: the spur, the loop's static error and the duty at 1x and 2x wire load."""

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/maklink.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SCALES = (1.0, 2.0)

# row, bench that prints it
ROWS = {
    "reference_spur": "spur",
    "static_phase_error": "loop",
    "duty_cycle": "dcc",
}


class StudyError(RuntimeError):
    pass


def limits(path):
    """Lower and upper bound of each studied row in the limits file."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    bounds = {}
    for row in table.get("spec", []):
        if row.get("name") in ROWS:
            bounds[row["name"]] = (row.get("min"), row.get("max"), row.get("unit", ""))
    missing = sorted(set(ROWS) - set(bounds))
    if missing:
        raise StudyError(f"{path} has no row {', '.join(missing)}")
    return bounds


def margin(value, low, high):
    """Distance to the nearer limit, negative when the figure is outside."""
    sides = [value - low] if low is not None else []
    sides += [high - value] if high is not None else []
    if not sides:
        raise StudyError("a row with neither min nor max has no margin")
    return min(sides)


def read_values(path):
    """Figures of a signoff values.csv as {(row, corner): value}."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"missing {path}")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise StudyError(f"{path}: no row, where and value columns")
        for line in reader:
            if line["row"] not in ROWS or line["value"] in ("", None):
                continue
            try:
                values[(line["row"], line["where"])] = float(line["value"])
            except ValueError:
                raise StudyError(f"{path}: {line['row']} at {line['where']} reads {line['value']!r}") from None
    return values


def least_margin_corner(values, row, bounds):
    """The corner where ROW has the least margin in a whole run's figures."""
    low, high, _ = bounds[row]
    found = {corner: values[(row, corner)] for corner in CORNERS if (row, corner) in values}
    if set(found) != set(CORNERS):
        raise StudyError(f"{row} has no figure at {', '.join(sorted(set(CORNERS) - set(found)))}")
    return min(CORNERS, key=lambda corner: (margin(found[corner], low, high), CORNERS.index(corner)))


def plan(values, bounds):
    """(row, bench, corner, scale) of every run: tt and each row's least-margin corner."""
    runs = []
    for row, bench in ROWS.items():
        for corner in dict.fromkeys(["tt", least_margin_corner(values, row, bounds)]):
            runs += [(row, bench, corner, scale) for scale in SCALES]
    return runs


def tag(bench, corner, scale):
    return f"{bench}-{corner}-{scale:g}x"


def run(bench, corner, scale, folder):
    """One signoff sim in its own copy of the project; returns the sim's output."""
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(ROOT, folder, ignore=shutil.ignore_patterns("build", ".git", "__pycache__"))
    env = dict(os.environ)
    env.pop("MAKLINK_WIRE_SCALE", None)
    if scale != 1.0:
        env["MAKLINK_WIRE_SCALE"] = f"{scale:g}"
    done = subprocess.run(
        ["signoff", "sim", CONFIG, bench, "--corner", corner],
        cwd=folder, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True,
    )
    (folder / "sim.log").write_text(done.stdout + done.stderr)
    return done.stdout + done.stderr


def read_run(folder, row, bench, corner, scale):
    """The row's figure from the sim's values.csv, after checking the wire scale that the
    bench printed."""
    results = folder / "build" / "signoff" / f"maklink.sim.{bench}"
    log = results / "spec" / bench / corner / "command.log"
    if not log.is_file():
        raise StudyError(f"{tag(bench, corner, scale)}: missing {log}")
    printed = re.findall(r"^\s*wire_scale\s*=\s*([-+0-9.eE]+)\s*$", log.read_text(errors="replace"), re.MULTILINE)
    if not printed:
        raise StudyError(f"{tag(bench, corner, scale)}: the bench printed no wire_scale")
    if any(abs(float(value) - scale) > 1e-9 for value in printed):
        raise StudyError(f"{tag(bench, corner, scale)}: the bench ran at wire_scale {printed}, not {scale:g}")
    values = read_values(results / "spec" / "values.csv")
    if (row, corner) not in values:
        raise StudyError(f"{tag(bench, corner, scale)}: no {row} figure in values.csv")
    return values[(row, corner)]


def revision():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unversioned tree"
    return f"commit {head}" + (" with uncommitted changes" if dirty else "")


def number(value):
    return "none" if value is None else f"{value:.2f}"


def limit_text(low, high, unit):
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}"
    return f"at most {high:g} {unit}" if high is not None else f"at least {low:g} {unit}"


def document(results, bounds, chosen_from, source):
    lines = [
        ".. Generated by make wire2x (maklink/wire2x.py). Edit the generator, not this file.",
        "",
        "Doubled-wire study",
        "==================",
        "",
        "No analog block of this design is drawn on ASAP7, so the layout study reruns the benches",
        "with every estimated wire load doubled. Each wire capacitor in the blocks and benches is",
        "written as a value times ``wire_scale``, and the study sets it to 2 through",
        "``MAKLINK_WIRE_SCALE``, which replaces the corner's value in a copy of the header. The",
        "benches print the scale they ran at, and the study checks it. The locked corners are not",
        "changed, and CI never sets the override.",
        "",
        "Every figure below comes from schematic netlists with estimated wire loads, run as",
        f"``signoff sim signoff/maklink.toml BENCH --corner CORNER`` on {source}, once as is and",
        "once with ``MAKLINK_WIRE_SCALE=2``. Each row runs at tt and at the corner where it had",
        f"the least margin in {chosen_from}.",
        "The margin is the distance to the nearer limit, and the shift is the 2x figure less the",
        "1x figure.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - row",
        "     - bench",
        "     - corner",
        "     - limit",
        "     - 1x wire",
        "     - margin",
        "     - 2x wire",
        "     - margin",
        "     - shift",
    ]
    failing = []
    for (row, bench, corner), figures in results.items():
        low, high, unit = bounds[row]
        one, two = figures.get(1.0), figures.get(2.0)
        margins = [None if value is None else margin(value, low, high) for value in (one, two)]
        shift = None if one is None or two is None else two - one
        lines += [
            f"   * - {row}",
            f"     - {bench}",
            f"     - {corner}",
            f"     - {limit_text(low, high, unit)}",
            f"     - {number(one)} {unit}",
            f"     - {number(margins[0])} {unit}",
            f"     - {number(two)} {unit}",
            f"     - {number(margins[1])} {unit}",
            f"     - {number(shift)} {unit}",
        ]
        if margins[1] is not None and margins[1] < 0:
            failing.append(f"{row} at {corner} fails at 2x wire ({two:.2f} {unit})")
    lines.append("")
    if failing:
        lines += ["Rows that fail at twice the wire load:", ""] + [f"- {text}" for text in failing]
    else:
        lines.append("Every row studied holds at twice the wire load.")
    return "\n".join(lines) + "\n", failing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", required=True, help="values.csv of a whole signoff run, for the corners")
    parser.add_argument("--values-run", required=True, help="the whole run that wrote it, as the doc names it")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "maklink.limits.toml"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "wire2x.rst"))
    parser.add_argument("--work", default=str(ROOT / "build" / "wire2x"))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--no-run", action="store_true", help="write the doc from the runs already in --work")
    args = parser.parse_args(argv)

    bounds = limits(args.limits)
    runs = plan(read_values(args.values), bounds)
    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    stamp = work / "revision.txt"
    if args.no_run:
        if not stamp.is_file():
            raise StudyError(f"no runs in {work} to write the doc from")
        source = stamp.read_text().strip()
    else:
        source = revision()
        stamp.write_text(source + "\n")

        # one copy and one worker a run
        jobs = {(bench, corner, scale) for _, bench, corner, scale in runs}
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            done = {job: pool.submit(run, *job, work / tag(*job)) for job in sorted(jobs)}
            for future in done.values():
                future.result()

    results, errors = {}, []
    for row, bench, corner, scale in runs:
        try:
            value = read_run(work / tag(bench, corner, scale), row, bench, corner, scale)
        except StudyError as error:
            errors.append(str(error))
            value = None
        results.setdefault((row, bench, corner), {})[scale] = value

    text, failing = document(results, bounds, args.values_run, source)
    Path(args.out).write_text(text)
    print(text)
    for error in errors:
        print(f"wire2x: {error}", file=sys.stderr)
    if errors:
        raise SystemExit(f"wire2x: {len(errors)} runs gave no figure (their logs are in {work})")


if __name__ == "__main__":
    main()
