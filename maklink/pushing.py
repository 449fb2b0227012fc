"""Supply pushing of the ring: the slope measurements of the VCO bench, and its split by the devices on vdd."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from maklink import jitter, spice, waveform
from maklink.waveform import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = {"vreg": ROOT / "spice" / "vreg.sp", "vco": ROOT / "spice" / "vco.sp"}
BUILD = ROOT / "build" / "pushing"
CELLS = ["vreg", "vco", "div", "dcc", "outbuf", "TIEHIx1_ASAP7_75t_R", "TIELOx1_ASAP7_75t_R"]

# Groups of the devices on vdd, each in its own subckt, in order of the first match on the
# device name. Every other device that touches vdd falls into "other", so a device added to
# either netlist still counts towards the whole.
GROUPS = {
    "pass": ("vreg", r"npass"),
    "amplifier": ("vreg", r"nload(diode|mirror)"),
    "tuning": ("vreg", r"ntunen(diode|mirror|cas)|ncasdiode"),
    "startup": ("vreg", r"rdetect|[cr]poweron|nenp|npassoff"),
    "output": ("vco", r"n[ab]\d_(tail|minus|plus|diode|sink|b1p|b1n|b2p|b2n)"),
    "start": ("vco", r"nstart_\w+"),
}
OTHER = "other"


class PushingError(RuntimeError):
    pass


class StepSlope(NamedTuple):
    reference: float
    stepped: float
    slope: float


def window_frequency(time, value, level, start, stop):
    """Mean frequency from the rising edges of VALUE within START to STOP, over the largest even
    number of whole periods there, so that a load that alternates by period cancels."""
    edges = waveform.crossings(time, value, level, "rise")
    if not start < stop:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is empty")
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    edges = edges[(edges >= start) & (edges <= stop)]
    periods = (edges.size - 1) // 2 * 2
    if periods < 2:
        raise MeasurementError(f"fewer than two whole periods between {start:.4g} and {stop:.4g} s")
    return periods / (edges[periods] - edges[0])


def step_slope(reference, stepped, level, step_at, step_volts, span):
    """Frequency slope (Hz/V) after a supply step of STEP_VOLTS at STEP_AT, over SPAN (seconds
    after the step), against a REFERENCE run without it. Both runs are (time, columns) with the
    output in v(out). Settling that both runs share cancels in the difference."""
    if not (isinstance(step_volts, (int, float)) and math.isfinite(step_volts) and step_volts != 0):
        raise MeasurementError(f"the step must be a finite, non-zero voltage, got {step_volts!r}")
    start, stop = step_at + span[0], step_at + span[1]
    found = [window_frequency(time, columns["v(out)"], level, start, stop) for time, columns in (reference, stepped)]
    return StepSlope(found[0], found[1], (found[1] - found[0]) / step_volts)


def common_frequencies(runs, level, starts, periods):
    """Frequency of each run of RUNS ((time, value) pairs) over the same PERIODS whole periods,
    counted from the same rising edge in each: the latest of the rises at STARTS, by its index.
    Returns (frequency, first edge, last edge) for each run."""
    if len(runs) != len(starts) or not runs:
        raise MeasurementError(f"{len(runs)} runs and {len(starts)} start times")
    if not (isinstance(periods, int) and periods > 0):
        raise MeasurementError(f"periods must be a positive whole number, got {periods!r}")
    edges = [waveform.crossings(time, value, level, "rise") for time, value in runs]
    firsts = []
    for rises, start in zip(edges, starts):
        index = int(np.searchsorted(rises, start))
        if index >= rises.size or not math.isclose(rises[index], start, rel_tol=0, abs_tol=1e-15):
            raise MeasurementError(f"no rising edge at {start:.6g} s")
        firsts.append(index)
    first = max(firsts)
    found = []
    for rises in edges:
        if rises.size <= first + periods:
            raise MeasurementError(f"a run has {rises.size} rising edges, {first + periods + 1} needed")
        found.append((periods / (rises[first + periods] - rises[first]), float(rises[first]),
                      float(rises[first + periods])))
    return found


def larger_magnitude(first, second):
    """The larger magnitude of two slopes."""
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (first, second)):
        raise MeasurementError(f"slopes must be finite, got {first!r} and {second!r}")
    return max(abs(first), abs(second))


def group_of(cell, device):
    for name, (owner, pattern) in GROUPS.items():
        if owner == cell and re.fullmatch(pattern, device, re.IGNORECASE):
            return name
    return OTHER


def split_netlist(text, cell):
    """Subckt CELL of TEXT as CELL_split, with every vdd connection moved onto the supply of its
    group, which the subckt takes as extra ports after its own. Returns the text and the devices
    of each group that touches vdd."""
    lines = text.splitlines()
    headers = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", line, re.IGNORECASE)]
    ends = [index for index, line in enumerate(lines) if re.match(r"\.ends\b", line, re.IGNORECASE)]
    if len(headers) != 1 or len(ends) != 1 or ends[0] < headers[0]:
        raise PushingError(f"the {cell} netlist has no single .subckt {cell} ... .ends")
    members = {}
    body = []
    for line in lines[headers[0] + 1:ends[0]]:
        code, _, comment = line.partition("$")
        words = code.split()
        if not words or words[0][0] in "*.":
            body.append(line)
            continue
        if words[0].startswith("+"):
            if "vdd" in words:
                raise PushingError(f"a continuation line reaches vdd: {line}")
            body.append(line)
            continue
        if "vdd" not in words[1:]:
            body.append(line)
            continue
        group = group_of(cell, words[0])
        members.setdefault(group, []).append(words[0])
        moved = re.sub(r"(?<=\s)vdd(?=\s|$)", f"vdd_{group}", code)
        body.append(moved + (f"${comment}" if comment else ""))
    missing = [name for name, (owner, _) in GROUPS.items() if owner == cell and name not in members]
    if missing:
        raise PushingError(f"no device of the {cell} netlist falls in the groups {missing}")
    members = {group: members[group] for group in [*GROUPS, OTHER] if group in members}
    ports = " ".join(f"vdd_{group}" for group in members)
    header = re.sub(rf"^\.subckt\s+{cell}\s", f".subckt {cell}_split ", lines[headers[0]], flags=re.IGNORECASE)
    split = [f"* written by maklink.pushing from spice/{cell}.sp, with vdd split by group", f"{header} {ports}",
             *body, f".ends {cell}_split"]
    return "\n".join(split) + "\n", members


def split_deck(deck, netlists, groups, supplies):
    """A VCO bench deck with vreg and the VCO replaced by their split copies (NETLISTS, cell to
    path), each group of GROUPS (cell to its groups) on its own source at SUPPLIES, and the
    current of each source saved after the deck's own vectors."""
    for cell in netlists:
        instance = re.compile(rf"^(X{cell}\s.+)\s+{cell}\s*$", re.MULTILINE | re.IGNORECASE)
        if len(instance.findall(deck)) != 1:
            raise PushingError(f"the deck has no single X{cell} instance")
        ports = " ".join(f"vdd_{group}" for group in groups[cell])
        deck = instance.sub(lambda match: f"{match.group(1)} {ports} {cell}_split", deck)
    save = re.compile(r"^\.save\s.+$", re.MULTILINE)
    anchor = re.compile(r"^vdd_source .*$", re.MULTILINE)
    if len(save.findall(deck)) != 1 or len(anchor.findall(deck)) != 1:
        raise PushingError("the deck has no single .save and vdd_source line")
    deck = save.sub(lambda match: match.group(0) + "".join(f" i(vgroup_{group})" for group in supplies), deck)
    includes = "\n".join(f".include {path}" for path in netlists.values())
    sources = "\n".join(f"vgroup_{group} vdd_{group} 0 {volts:.5f}" for group, volts in supplies.items())
    return anchor.sub(lambda match: f"{includes}\n{match.group(0)}\n{sources}", deck)


def split_all(folder):
    """Split copies of every netlist of NETLISTS in FOLDER. Returns their paths and the groups
    of each cell with their devices."""
    paths, members = {}, {}
    for cell, source in NETLISTS.items():
        text, members[cell] = split_netlist(source.read_text(), cell)
        paths[cell] = Path(folder) / f"{cell}_split.sp"
        paths[cell].write_text(text)
    return paths, members


def bench(band, vctrl):
    """Runs inside signoff sim: the nominal point, each group alone at +1 % and every group at
    once, with the loads on the corner's supply. Every case is read over the same periods."""
    sys.path.insert(0, str(ROOT / "benches"))
    import vco

    vdd = spice.corner()["vdd"]
    folder = spice.workdir()
    netlists, members = split_all(folder)
    cells = {cell: list(found) for cell, found in members.items()}
    groups = list(dict.fromkeys(group for found in cells.values() for group in found))
    high = vdd * (1 + jitter.SUPPLY_STEP)
    cases = {"nominal": {}, **{group: {group: high} for group in groups}, "all": {group: high for group in groups}}
    saved = vco.LOOP_SAVED + [f"i(vgroup_{group})" for group in groups]

    # Every case starts from the operating point with all groups at vdd and solves its own from
    # there, because at ff_cold the continuation of a moved group alone lost its first point
    # under some settings and not under others.
    def run(case, first):
        title = f"pushing split, band {band} at {vctrl:.4f} V, {case}"

        def body(moved, options):
            deck = vco.deck(title, band, vctrl, vdd, vco.LONGEST, vco.LOOP_SAVED, options, True)
            return split_deck(deck, netlists, cells, {group: moved.get(group, vdd) for group in groups})

        return vco.compared_run(f"pushing_{case}", lambda options: body(cases[case], options), saved, vdd, folder,
                                first, lambda options: body({}, options))

    runs = dict(zip(cases, vco.matched(run, list(cases))[0]))
    readings = common_frequencies([(time, columns["v(out)"]) for time, columns, _ in runs.values()], vdd / 2,
                                [start for *_, start in runs.values()], vco.COMPARED_PERIODS)
    found = {case: reading[0] for case, reading in zip(cases, readings)}

    step = high - vdd
    slopes = {case: (found[case] - found["nominal"]) / step / 1e9 for case in cases if case != "nominal"}
    spice.figure("pushing_band", band)
    spice.figure("pushing_vctrl_mv", vctrl * 1e3)
    spice.figure("pushing_f_nominal_ghz", found["nominal"] / 1e9)
    for case, slope in slopes.items():
        spice.figure(f"pushing_f_{case}_ghz", found[case] / 1e9)
        spice.figure(f"pushing_{case}_mhz_per_mv", slope)
    time, columns, _ = runs["nominal"]
    _, start, stop = readings[0]
    for group in groups:
        current = waveform.average_power(time, columns[f"i(vgroup_{group})"], 1.0, start, stop)
        spice.figure(f"pushing_current_{group}_ua", current * 1e6)
    total = sum(slopes[group] for group in groups)
    spice.figure("pushing_sum_mhz_per_mv", total)
    if slopes["all"] != 0:
        spice.figure("pushing_sum_over_all_pct", 100 * total / slopes["all"])
    else:
        print("pushing_sum_over_all_pct: every group at once moved the frequency by nothing, so no share")
    spice.cpu_figure()


def vco_point(run):
    """Band and vctrl of the supply pushing in a VCO bench's command log."""
    log = Path(run) / "command.log"
    if not log.is_file():
        raise PushingError(f"missing {log}")
    text = log.read_text(errors="replace")
    values = {}
    for name in ("kvdd_band", "kvdd_vctrl_mv", "kvdd_mhz_per_mv"):
        match = re.search(rf"^{name} = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        if not match:
            raise PushingError(f"{log} prints no {name}")
        values[name] = float(match.group(1))
    return int(values["kvdd_band"]), values["kvdd_vctrl_mv"] / 1e3, values["kvdd_mhz_per_mv"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vco-run", required=True, help="the VCO bench's run folder at this corner")
    parser.add_argument("--bench", nargs=2, metavar=("BAND", "VCTRL"), help=argparse.SUPPRESS)
    options = parser.parse_args()
    if options.bench:
        band, vctrl = options.bench
        bench(int(band), float(vctrl))
        return

    band, vctrl, pushing = vco_point(options.vco_run)
    BUILD.mkdir(parents=True, exist_ok=True)
    _, members = split_all(BUILD)
    for cell, groups in members.items():
        for group, devices in groups.items():
            print(f"{cell} group {group}: {len(devices)} devices on vdd")
    config = BUILD / "pushing.toml"
    config.write_text(f"""# written by maklink.pushing, outside CI
include = "signoff/maklink.toml"

[[bench]]
name = "pushing"
command = "python3 -m maklink.pushing --vco-run {options.vco_run} --bench {band} {vctrl:.5f}"
cell = {CELLS!r}
""".replace("'", '"'))
    print(f"VCO bench at {options.corner}: band {band}, vctrl {vctrl * 1e3:.1f} mV, kvdd {pushing:.3f} MHz/mV "
          "with the loads on the moved supply")
    done = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), "pushing", "--corner", options.corner],
                          cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    print(done.stdout + done.stderr, end="")
    if done.returncode:
        raise SystemExit(done.returncode)


if __name__ == "__main__":
    main()
