"""Datasheet of maklink, written from the tables and run folders of a signoff run."""

import argparse
import csv
import fnmatch
import importlib.util
import math
import re
import subprocess
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

from maklink import jitter
from maklink.phase_error import PhaseErrorInputError, read_figures
from maklink.wire2x import margin

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "maklink.toml"
PENDING = ROOT / "signoff" / "pending"
TOP = ROOT / "spice" / "pll_top.sp"
OUT = ROOT / "doc" / "datasheet.md"
IMAGES = ROOT / "doc" / "img"
DESIGN = "maklink"

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATUS = re.compile(r"^(not measured|measured|met|missed)( on the schematic)?( \(stretch\))?$")

# Kit geometry for the area estimate. The standard-cell site of the kit is 54 nm by 270 nm,
# one contacted gate pitch by ten fin pitches, and its shortest gate is drawn 20 nm long.
FIN_PITCH_UM = 0.027
GATE_PITCH_UM = 0.054
GATE_LENGTH_NM = 20

# the kit's INVx1, 0.162 by 0.270 um with one 3-fin device a side, to show the count's scale
KIT_INVERTER_UM2 = 0.162 * 0.270
KIT_INVERTER_FINS = 3

# The kit has no capacitor device. We take a metal-oxide-metal stack over the lower metals.
CAP_DENSITY_FF_PER_UM2 = 2.0

# what a row's figure comes from, where it is not the schematic
SOURCES = {"model": "model", "logic": "RTL", "flow": "OpenROAD flow"}
ROW_SOURCES = {
    "static_phase_error": "schematic, behavioural VCO and divider",
    "model_agreement": "model and schematic",
    "random_jitter": "model estimate",
}

UNITS = {"us": "µs"}

PLOTS = ("tuning", "lock", "cold_start", "phase_noise", "rejection", "duty")

# plots from one corner of a bench, tt where it ran
CORNER_PLOTS = (
    ("lock", "loop",
     "Settling run of the loop bench at {corner} from {run} (schematic, with the behavioural oscillator and "
     "divider fitted to the transistor VCO at the corner). The top panel gives the offset of the feedback edge "
     "after each reference edge, the bottom one vctrl and the top of C1."),
    ("cold_start", "model",
     "Cold start at {corner} for N = 14, 16 and 18 from the model bench of {run} (model, with the controller RTL "
     "in Icarus). Time runs from reset release, the band is the controller's output, and the dotted lines mark "
     "where the lock flag rises."),
    ("duty", "dcc",
     "Output duty of each period at the 50 fF pin against time for the 45 % and 55 % inputs at 4.5 GHz, nominal "
     "devices at {corner}, from the DCC bench of {run} (schematic). The trim starts at mid-range, and the shaded "
     "strip is the duty row's limit."),
)


class DatasheetError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float
    high: float
    unit: str
    about: str
    stretch: bool
    corners: tuple

    @property
    def bench(self):
        return self.figure.partition(".")[0]

    @property
    def quantity(self):
        return self.figure.partition(".")[2]

    @property
    def source(self):
        return ROW_SOURCES.get(self.name, SOURCES.get(self.bench, "schematic"))

    def limit_text(self):
        if self.low is not None and self.high is not None:
            return f"{number(self.low, 6)} to {number(self.high, 6)}"
        if self.low is not None:
            return f"≥ {number(self.low, 6)}"
        return f"≤ {number(self.high, 6)}"

    @property
    def unit_text(self):
        return UNITS.get(self.unit, self.unit)

    def signoff_limits(self):
        """The limit as the sign-off's table writes it."""
        parts = [f"at {word} {bar:.7g}" for word, bar in (("least", self.low), ("most", self.high)) if bar is not None]
        return ", ".join(parts) or "no limit"


def paragraph(*sentences):
    """Sentences as one paragraph of lines, for the generated document."""
    return textwrap.fill(" ".join(sentences), width=96, break_long_words=False, break_on_hyphens=False).splitlines()


def number(value, digits=4):
    text = f"{value:.{digits}g}"
    if "e" in text:
        text = f"{value:.{digits}f}".rstrip("0").rstrip(".")
    return text.replace("-", "−")


# configuration and pending list


def read_config(path=CONFIG):
    """Corners, rows and benches of the configuration and the file it includes."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing configuration {path}")
    try:
        config = tomllib.loads(path.read_text())
        included = config.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            part = tomllib.loads((ROOT / name).read_text())
            for key in ("corner", "spec"):
                config[key] = part.get(key, []) + config.get(key, [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"unreadable configuration {path}: {error}") from error

    corners = tuple(entry["name"] for entry in config.get("corner", []))
    rows = []
    for entry in config.get("spec", []):
        rows.append(Row(
            name=entry["name"], figure=entry["figure"], low=entry.get("min"), high=entry.get("max"),
            unit=entry.get("unit", ""), about=entry.get("about", ""), stretch=bool(entry.get("stretch")),
            corners=tuple(entry.get("corners", corners)),
        ))
    if not corners or not rows:
        raise DatasheetError(f"{path} has no corners or no rows")
    cells = tuple(config.get("library", {}).get("cells", ()))
    return {"corners": corners, "rows": rows, "cells": cells}


def read_pending(path=PENDING):
    """(key, reason) of every entry of the pending list."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing pending list {path}")
    entries = []
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}: entry {line!r} has no reason")
        entries.append((parts[0], parts[1]))
    return entries


def pending_reason(entries, row):
    for key, reason in entries:
        if fnmatch.fnmatchcase(f"{DESIGN}:spec:{row}", key):
            return reason
    return None


# the run's tables


def read_values(path, rows, corners):
    """{row: {corner: [values]}} from a values.csv. A missing or garbled file raises."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing {path}")
    known = {row.name: row for row in rows}
    values = {}
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    for index, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}, line {index}: {len(line)} fields")
        name, where, text, unit, _ = line
        if name not in known:
            raise DatasheetError(f"{path}, line {index}: no row {name!r} in the configuration")
        if where not in corners:
            raise DatasheetError(f"{path}, line {index}: {where!r} is not a corner")
        if unit != known[name].unit:
            raise DatasheetError(f"{path}, line {index}: unit {unit!r}, the row has {known[name].unit!r}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}, line {index}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}, line {index}: {text!r} is not finite")
        values.setdefault(name, {}).setdefault(where, []).append(value)
    return values


def split_cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_table(path, rows):
    """{row: status} from a table.md, with the rows matched by their words. A missing or
    garbled table, or one written with other limits, raises."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing {path}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or split_cells(lines[0]) != TABLE_HEADER or set(lines[1]) - set("|-"):
        raise DatasheetError(f"{path}: no table of {', '.join(TABLE_HEADER)} with rows")
    # rows that share their words (lock_typical and lock) come in the configuration's order
    by_words = {}
    for row in rows:
        by_words.setdefault(row.about or row.name, []).append(row)
    found = {}
    for line in lines[2:]:
        cells = split_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: garbled line {line!r}")
        words, limits, _, unit, _, _, _, status = cells
        same = by_words.get(words)
        if same is None:
            raise DatasheetError(f"{path}: no row of the configuration reads {words!r}")
        left = [row for row in same if row.name not in found]
        if not left:
            raise DatasheetError(f"{path}: {same[-1].name} is listed twice")
        row = left[0]
        if limits != row.signoff_limits() or unit != row.unit:
            raise DatasheetError(f"{path}: {row.name} reads {limits} {unit}, the configuration {row.signoff_limits()} {row.unit}")
        match = STATUS.match(status)
        if not match:
            raise DatasheetError(f"{path}: {row.name} has status {status!r}")
        if bool(match.group(3)) != row.stretch:
            raise DatasheetError(f"{path}: {row.name} is {'' if row.stretch else 'not '}a stretch row in the configuration")
        found[row.name] = match.group(1)
    return found


def worst(values, row):
    """(value, margin) of the value with the least margin; the first of equals."""
    if not values:
        raise DatasheetError(f"{row.name} has no value")
    best = None
    for value in values:
        distance = margin(value, row.low, row.high)
        if best is None or distance < best[1]:
            best = (value, distance)
    return best


def read_folder(folder, config):
    """Statuses and values of one run folder, checked against each other."""
    spec = Path(folder) / "spec"
    statuses = read_table(spec / "table.md", config["rows"])
    values = read_values(spec / "values.csv", config["rows"], config["corners"])
    for name, status in statuses.items():
        if (status == "not measured") == (name in values):
            raise DatasheetError(f"{spec}: {name} is {status} in table.md, with {len(values.get(name, {}))} corners in values.csv")
    stray = set(values) - set(statuses)
    if stray:
        raise DatasheetError(f"{spec}: values.csv has {', '.join(sorted(stray))}, which table.md lacks")
    return statuses, values


class Run:
    """A whole signoff run's folder, or the folders of several signoff sim runs read as one."""

    def __init__(self, folders, corners=()):
        self.folders = [Path(folder) for folder in folders]
        if not self.folders:
            raise DatasheetError("no run folder given")
        for folder in self.folders:
            if not folder.is_dir():
                raise DatasheetError(f"no run folder {folder}")
        self.commands = [run_command(folder, corners) for folder in self.folders]

    def bench(self, name):
        """The bench's folder of run folders by corner, or None when it did not run."""
        found = [folder / "spec" / name for folder in self.folders if (folder / "spec" / name).is_dir()]
        if len(found) > 1:
            raise DatasheetError(f"bench {name} ran in more than one of the run folders")
        return found[0] if found else None

    def corners(self, name):
        folder = self.bench(name)
        return {path.name for path in folder.iterdir() if path.is_dir()} if folder else set()

    def bench_label(self, name, revision):
        """The command and revision of the run folder that holds the bench."""
        folder = self.bench(name)
        command = self.commands[[one / "spec" / name for one in self.folders].index(folder)]
        return f"`{command}` at revision {revision}"

    def label(self, revision):
        commands = [f"`{command}`" for command in self.commands]
        joined = commands[0] if len(commands) == 1 else ", ".join(commands[:-1]) + " and " + commands[-1]
        return f"{joined} at revision {revision}"


def read_run(run, config):
    """Statuses and values of every folder of RUN. A row may come from one folder only."""
    statuses, values = {}, {}
    for folder in run.folders:
        found, figures = read_folder(folder, config)
        twice = set(found) & set(statuses)
        if twice:
            raise DatasheetError(f"{', '.join(sorted(twice))} ran in more than one of the run folders")
        statuses.update(found)
        values.update(figures)
    return statuses, values


# pins and area from the netlists


PINS = {
    "vdd": ("supply", "0.7 V ±5 %"),
    "vss": ("supply", "ground"),
    "ref_in": ("in", "250 MHz reference"),
    "band": ("in", "VCO band, 0 has the least capacitance and runs fastest"),
    "icp": ("in", "pump current code, unit Icp/36"),
    "div_sel": ("in", "0, 1, 2 select N = 14, 16, 18"),
    "cp_en": ("in", "low opens both pump outputs"),
    "vf": ("in", "0 releases vctrl, 1, 2, 3 force it to 0.25, 0.35, 0.45 V (× vdd/0.7)"),
    "dcc_en": ("in", "low holds the DCC's edge trim at mid-range"),
    "clk_out": ("out", "3.5 to 4.5 GHz into 50 fF, duty corrected to 50 % by the DCC"),
    "cnt_clk": ("out", "VCO/2 from the TSPC stage, the controller's counter clock"),
    "start": ("in", "high holds the VCO ring in antiphase, released into oscillation when low, and charges the ring supply's reference filter"),
    "ring_en": ("in", "low turns the ring supply regulator off. After it rises, the ring runs only once start has been high, as in a calibration's bias wait, because the reference filter discharges while ring_en is low"),
}


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt_ports(path, name):
    for line in logical_lines(Path(path).read_text()):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise DatasheetError(f"{path} has no subcircuit {name}")


def pins(path=TOP):
    """(pin, direction, function) of pll_top, buses grouped as name[msb:0]."""
    groups = {}
    for port in subckt_ports(path, "pll_top"):
        match = re.fullmatch(r"(.*?[a-z_])(\d+)", port)
        base, bit = (match.group(1), int(match.group(2))) if match and match.group(1) in PINS else (port, None)
        if base not in PINS:
            raise DatasheetError(f"pll_top port {port} has no description")
        groups.setdefault(base, []).append(bit)
    missing = set(PINS) - set(groups)
    if missing:
        raise DatasheetError(f"pll_top has no port {', '.join(sorted(missing))}")
    table = []
    for base, bits in groups.items():
        shown = "vforce" if base == "vf" else base
        if bits != [None]:
            if sorted(bits) != list(range(len(bits))):
                raise DatasheetError(f"pll_top bus {base} has bits {bits}")
            shown = f"{shown}[{len(bits) - 1}:0]"
            if base == "vf":
                shown += " (vf1, vf0)"
        table.append((shown, *PINS[base]))
    return table


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise DatasheetError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def passive_value(text, scale):
    """Nominal value of a passive written as a number or {number*scale}."""
    match = re.fullmatch(rf"\{{\s*([-+0-9.eE]+)\s*\*\s*{scale}\s*\}}", text)
    return float(match.group(1)) if match else spice_number(text)


def block_area(path):
    """Device count, fins, device area, capacitance and capacitor area of one block."""
    devices = fins = 0
    device_area = capacitance = 0.0
    for line in logical_lines(Path(path).read_text()):
        words = line.split()
        kind = words[0][0].lower()
        if kind == "n":
            settings = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            try:
                count = int(settings["nfin"])
                gates = math.ceil(round(spice_number(settings["l"]) * 1e9, 6) / GATE_LENGTH_NM)
            except (KeyError, ValueError) as error:
                raise DatasheetError(f"{path}: device line {line!r} has no plain nfin and l") from error
            devices += 1
            fins += count
            device_area += count * FIN_PITCH_UM * gates * GATE_PITCH_UM
        elif kind == "c" and "wire_scale" not in line:
            capacitance += passive_value(words[3], "cap_scale")
        elif kind == "x":
            raise DatasheetError(f"{path}: instance {words[0]} is not counted by the estimate")
    return {"devices": devices, "fins": fins, "device_um2": device_area,
            "cap_pf": capacitance * 1e12, "cap_um2": capacitance * 1e15 / CAP_DENSITY_FF_PER_UM2}


# controller figures from the flow


def flow_figures(run, config, values):
    """Area and cell count of the controller from the flow bench, or None when it did not run."""
    wanted = ("area_um2", "cell_count")
    rows = {row.quantity: row for row in config["rows"] if row.bench == "flow" and row.quantity in wanted}
    if all(name in rows and rows[name].name in values for name in wanted):
        return {name: values[rows[name].name][corner][0] for name in wanted for corner in values[rows[name].name]}
    folder = run.bench("flow")
    if folder is None:
        return None
    logs = sorted(folder.glob("*/command.log"))
    if not logs:
        raise DatasheetError(f"{folder} holds no command.log")
    try:
        figures = read_figures(logs[0])
    except PhaseErrorInputError as error:
        raise DatasheetError(str(error)) from error
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise DatasheetError(f"{logs[0]} prints no {', '.join(missing)}")
    return {name: figures[name][-1] for name in wanted}


# the run and its plots


def run_command(run, corners=()):
    """The command that leaves this run folder, with the corners that a sim ran when they are
    fewer than CORNERS."""
    name = Path(run).resolve().name
    if name == DESIGN:
        return "signoff run signoff/maklink.toml"
    if name.startswith(f"{DESIGN}.sim."):
        benches = name.removeprefix(f"{DESIGN}.sim.").split("+")
        ran = {path.name for bench in benches for path in (Path(run) / "spec" / bench).glob("*") if path.is_dir()}
        chosen = [corner for corner in corners if corner in ran]
        option = f" --corner {','.join(chosen)}" if chosen and len(chosen) < len(corners) else ""
        return "signoff sim signoff/maklink.toml " + " ".join(benches) + option
    raise DatasheetError(f"{run} is not a run folder of {DESIGN} (build/signoff/{DESIGN} or {DESIGN}.sim.BENCH)")


def clone_revision(folder, *paths):
    """Revision of the clone that holds FOLDER, now, and whether PATHS (or anything) have
    uncommitted changes."""
    try:
        folder = Path(folder).resolve()
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=folder, capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", *paths], cwd=folder, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"no revision given and {folder} is in no git clone") from error
    return head + (" with uncommitted changes" if dirty else "")


def load_plots():
    spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def corner_folder(run, bench, corners):
    """The bench's folder at tt, or at the first corner it ran, or None when it did not run."""
    folder = run.bench(bench)
    if folder is None:
        return None
    for corner in corners:
        if (folder / corner).is_dir():
            return corner, folder / corner
    raise DatasheetError(f"{folder} holds no corner folder")


def worst_jitter_corner(values, corners):
    found = values.get("random_jitter", {})
    if not found:
        return None
    return max((corner for corner in corners if corner in found), key=lambda corner: max(found[corner]))


def make_plots(run, config, values, images, revision):
    """Each plot's caption, or None for a part that did not run. Stale images are removed."""
    plots = load_plots()
    corners = config["corners"]
    images = Path(images)
    images.mkdir(parents=True, exist_ok=True)
    captions = {}

    vco = run.bench("vco")
    ran = [corner for corner in corners if (vco / corner).is_dir()] if vco else []
    if vco and not ran:
        raise DatasheetError(f"{vco} holds no corner folder")
    if ran:
        plots.tuning_corners({corner: vco / corner / "vco_table.csv" for corner in ran}, images / "datasheet_tuning.png")
        captions["tuning"] = (
            f"Tuning curves of the 16 bands at {', '.join(ran)} from the VCO bench of {run.bench_label('vco', revision)} (schematic). "
            "The bench runs each band at vctrl 0.2 and 0.5 V, bands 0 and 15 and the band nearest 4.5 GHz at "
            "0.35 V as well, and the lines join those points only. The shaded strip is the 3.5 to 4.5 GHz output range."
        )

    for name, bench, caption in CORNER_PLOTS:
        found = corner_folder(run, bench, corners)
        if found:
            corner, folder = found
            getattr(plots, name)(folder, images / f"datasheet_{name}.png")
            captions[name] = caption.format(corner=corner, run=run.bench_label(bench, revision))

    corner = worst_jitter_corner(values, corners)
    model = run.bench("model")
    chosen = "the corner with the largest random jitter"
    if corner is None and model:
        present = [name for name in corners if (model / name / "phase_noise.csv").is_file()]
        corner = present[0] if present else None
        chosen = "the first corner with a phase noise file, because the jitter row has no figure in this run"
    if corner is not None:
        plots.phase_noise(model / corner, images / "datasheet_phase_noise.png")
        captions["phase_noise"] = (
            f"Single-sideband phase noise L(f) by source at {corner}, {chosen}, from the model bench of "
            f"{run.bench_label('model', revision)}. It is a model estimate from the ISF and .noise of the schematic blocks, since ngspice "
            "has no periodic noise analysis."
        )

    supply = run.bench("supply")
    ran = [corner for corner in corners if (supply / corner).is_dir()] if supply else []
    if supply and not ran:
        raise DatasheetError(f"{supply} holds no corner folder")
    if ran:
        plots.rejection_corners({corner: supply / corner / "supply_rejection.csv" for corner in ran},
                                images / "datasheet_rejection.png")
        captions["rejection"] = (
            f"Rejection from vdd to the ring supply against frequency at {', '.join(ran)} from the supply bench of "
            f"{run.bench_label('supply', revision)}. It comes from AC runs of the regulator on the schematic with "
            "the ring's mean current and capacitance as its load, solid at the heaviest load that the bands draw "
            f"and dashed at the lightest. The shaded strip is the {jitter.BAND_LOW_HZ / 1e3:g} kHz to "
            f"{jitter.BAND_HIGH_HZ / 1e6:g} MHz band of the supply jitter row."
        )

    for name in PLOTS:
        if name not in captions:
            (images / f"datasheet_{name}.png").unlink(missing_ok=True)
    return captions


# the document


INTRO = """\
maklink is an integer-N charge-pump PLL for the forwarded clock of a die-to-die link. It
multiplies a 250 MHz reference by 14, 16 or 18 to 3.5, 4.0 or 4.5 GHz, and a duty-cycle
corrector (DCC) behind the VCO drives the 50 fF clock pin at 50 % duty. It is built from
ASAP7 FinFETs on the kit's predictive models for 0.7 V ±5 % from −40 to 125 °C, and it is a
pre-layout design. The charge pump is the low-mismatch pump of "Design of a Low-Mismatch
Charge Pump for High-Performance Integrated Phase-Locked Loops" (sections 4.1 to 4.3), with
two symmetric differential-pair halves on matched tails, a DN mirror held at vctrl by a
half-branch replica and its amplifier, and a MUX that precharges the mirror node. A small
controller (`rtl/pll_ctrl.sv`) picks the VCO band, trims the pump current against the
measured VCO gain so that the bandwidth stays near 12.5 MHz, and watches lock.
"""

MODES = """\
## Operation

The analog top level (`spice/pll_top.sp`) takes its band, pump code, divider ratio and
forcing inputs as pins. In a product the controller drives them from its outputs of the
same names, and counts `cnt_clk` to measure the VCO. The controller is delivered as RTL
beside the analog blocks.

| input | value | effect |
| --- | --- | --- |
| div_sel | 0, 1, 2 | N = 14, 16, 18, so 3.5, 4.0 or 4.5 GHz from 250 MHz. The controller never drives 3 |
| vforce | 0 | vctrl is free and the loop controls it |
| vforce | 1, 2, 3 | vctrl and the top of C1 are forced to 0.25, 0.35 or 0.45 V (× vdd/0.7) |
| cp_en | 0 | both pump outputs are open, as while vctrl is forced |
| cp_en | 1 | the pump drives vctrl |
| dcc_en | 0 | the DCC's edge trim is held at mid-range |
| dcc_en | 1 | the DCC corrects the output duty |
| start | 1 | the VCO ring is held in antiphase, so it cannot latch with both halves in phase |
| start | 0 | the ring runs. The controller holds start high in reset and while it waits for the bias |

After reset release the controller calibrates by itself. It waits 16 reference cycles for
the bias, forces vctrl to 0.35 V with the pump open, and searches the band from the MSB,
keeping the band whose count at mid vctrl is nearest 8·N over 16 cycles. It then counts
128 cycles at each of the 0.25 and 0.45 V taps and sets icp = round(A·N/|Δcount|) with
A = 285. Last, it releases vctrl, enables the pump and declares lock after two consecutive
32-cycle windows that count 16·N ± 1. The whole sequence takes about 2.26 µs at the model's
tt corner. The static phase error holds once the ring supply's reference filter has settled,
several of its 5 µs time constants after lock. Until then the loop follows the filter, and the
offset is larger.

After ring_en has been low, start a calibration (cal_start).

With the override bit set, a calibration skips the search and the trim and locks with the
band and icp registers as written. A window that is off by more than 2 counts in lock, or a
reference that stops for 2·N counts of cnt_clk, clears lock and sets lol, and the controller
recalibrates when relock_en is set. Calibration fails (cal_fail) when no band reaches the
target, when |Δcount| is below 8, when the code would pass 63, when lock is not reached 2 µs
after release, or when cnt_clk stops. A band search that finds cnt_clk stopped goes back
through the bias wait once, with start high again, and fails only at a second time-out.

## Controller registers

The register port is a synchronous bus on clk_ref (`addr[2:0]`, `wdata[7:0]`, `write`,
`rdata[7:0]`). A write takes effect at the rising edge where `write` is high, and `rdata`
shows the register at `addr` one cycle later. Writes in the first two clk_ref cycles after
reset release are lost.

| address | register | bits | reset | access |
| --- | --- | --- | --- | --- |
| 0 | ctrl | 0 cal_start, 1 relock_en, 2 dcc_en, 3 override | 0x06 | cal_start starts a calibration and reads 0, the others read and write |
| 1 | div | 1:0 div_sel | 0x01 | read and write, a write of 3 is taken as 1 |
| 2 | band | 3:0 band | 0x08 | search result, writable with override set |
| 3 | icp | 5:0 icp | 0x24 | trim result, writable with override set |
| 4 | status | 0 lock, 1 lol, 2 cal_done, 3 cal_fail, 4 busy, 5 retry | 0x10 | read, a write of 1 to bit 1 clears lol |
| 5 | gain low | 7:0 of \\|Δcount\\| | 0x00 | read only |
| 6 | gain high | 3:0 as bits 11:8 of \\|Δcount\\| | 0x00 | read only |

A write to div that changes div_sel starts a new calibration unless override is set.
"""


def status_words(row, status):
    """The row's status as the run's table gives it."""
    if status is None:
        return "not in this run"
    return status + " (stretch)" * (row.stretch and status != "not measured")


def results_section(config, statuses, values, pending, label, ran=None):
    """Lines of the results, with RAN ({bench: corners}) telling a figure that the bench did not
    give from one that it never ran for."""
    corners = config["corners"]
    ran = ran or {}
    lines = ["## Results", ""] + paragraph(
        f"Every figure below comes from {label}.",
        "Figures marked schematic are simulated on the schematic netlists with junction areas and estimated",
        "wire loads, and those marked model come from the sampled loop model fitted to the block benches at",
        "the same corner.",
        "Each cell gives the worst figure at that corner and, in parentheses, its margin to the nearer limit",
        "in the row's unit. A negative margin is a miss.",
        "A blank cell is a corner that the row does not require, none means that the bench ran and gave no",
        "figure, and not run means that the run left the row or the corner out.",
    ) + [
        "",
        "| row | limit | unit | " + " | ".join(corners) + " | from | status |",
        "| --- | --- | --- | " + " | ".join("---" for _ in corners) + " | --- | --- |",
    ]
    groups = {"met": [], "missed": [], "stretch": [], "not measured": [], "not in this run": []}
    for row in config["rows"]:
        status = statuses.get(row.name)
        cells = []
        for corner in corners:
            if corner not in row.corners:
                cells.append("")
            elif corner in values.get(row.name, {}):
                value, distance = worst(values[row.name][corner], row)
                cells.append(f"{number(value)} ({number(distance, 3)})")
            elif status is not None and corner in ran.get(row.bench, ()):
                cells.append("none")
            else:
                cells.append("not run")
        words = status_words(row, status)
        lines.append(f"| {row.name} | {row.limit_text()} | {row.unit_text} | " + " | ".join(cells) + f" | {row.source} | {words} |")
        key = "stretch" if words.endswith("(stretch)") else "met" if words == "measured" else words
        groups[key].append(row)

    lines += ["", "The rows are these, in the words of the specification and of the project:", ""]
    lines += [f"- `{row.name}`: {row.about}." for row in config["rows"] if row.about]

    def named(rows):
        return ", ".join(f"`{row.name}`" for row in rows)

    lines += ["", "### Rows met, missed and open", ""]
    if groups["met"]:
        lines += paragraph(f"Met at every corner of this run: {named(groups['met'])}.") + [""]
    for key, title in (("missed", "Missed"), ("not measured", "Not measured in this run")):
        if groups[key]:
            lines += [f"{title}:", ""]
            for row in groups[key]:
                reason = pending_reason(pending, row.name)
                lines.append(f"- `{row.name}`: " + (f"pending, {reason}" if reason else "not on the pending list"))
            lines.append("")
    if groups["stretch"]:
        lines += ["Stretch rows are printed and gate nothing:", ""]
        for row in groups["stretch"]:
            value, distance = worst([v for vs in values[row.name].values() for v in vs], row)
            lines.append(f"- `{row.name}`: worst {number(value)} {row.unit_text} against {row.limit_text()} {row.unit_text}, "
                         + ("met" if distance >= 0 else "missed"))
        lines.append("")
    if groups["not in this run"]:
        lines += paragraph(f"Not part of this run: {named(groups['not in this run'])}.") + [""]

    lines += [
        "### Pending list",
        "",
        "`signoff/pending` lists what is not met or not built yet. Each entry is still run and printed.",
        "",
        "| entry | reason |",
        "| --- | --- |",
    ]
    lines += [f"| `{key}` | {reason.replace('|', '/')} |" for key, reason in pending]
    return lines


def area_section(config, flow, label, netlists):
    blocks = {cell: block_area(ROOT / "spice" / f"{cell}.sp") for cell in config["cells"]}
    total = {key: sum(block[key] for block in blocks.values()) for key in next(iter(blocks.values()))}
    lines = ["## Area", ""] + paragraph(
        "Area is reported only, and there is no layout yet, so the analog figure is an estimate from the",
        f"schematic netlists in `spice/` at revision {netlists}.",
        f"Each transistor is counted as its fins times the kit's fin pitch ({FIN_PITCH_UM * 1e3:g} nm) by its gates",
        f"times the contacted gate pitch ({GATE_PITCH_UM * 1e3:g} nm), with one gate for each {GATE_LENGTH_NM} nm of drawn length.",
        "The kit has no capacitor device, so we count every capacitor of a block at",
        f"{CAP_DENSITY_FF_PER_UM2:g} fF/µm², which we assume for a metal-oxide-metal stack.",
        "The estimated wire loads are left out, as are resistors, wells, diffusion breaks, spacing and",
        "routing, so a layout will be larger.",
    ) + [
        "",
        "| block | transistors | fins | transistor area (µm²) | capacitance (pF) | capacitor area (µm²) | total (µm²) |",
        "| --- | --- | --- | --- | --- | --- | --- |",
    ]
    for name, block in [*blocks.items(), ("total", total)]:
        lines.append(
            f"| {name} | {block['devices']} | {block['fins']} | {block['device_um2']:.1f} | {block['cap_pf']:.3f} | "
            f"{block['cap_um2']:.1f} | {block['device_um2'] + block['cap_um2']:.1f} |"
        )
    share = 100 * total["cap_um2"] / (total["device_um2"] + total["cap_um2"])
    largest = max(blocks, key=lambda name: blocks[name]["cap_um2"])
    counted = 2 * KIT_INVERTER_FINS * FIN_PITCH_UM * GATE_PITCH_UM
    lines += [""] + paragraph(
        f"Capacitors make up {share:.0f} % of the estimate, most of it in the {largest} block.",
        f"For scale, the kit's INVx1 cell (two devices of {KIT_INVERTER_FINS} fins) occupies {KIT_INVERTER_UM2:.4f} µm²,",
        f"{KIT_INVERTER_UM2 / counted:.0f} times what this count gives its devices, so the transistor column is best",
        "read as a lower bound.",
    ) + [""]
    if flow is None:
        lines += paragraph("The controller's area and cell count come from its OpenROAD flow, which was not run in this run.")
    else:
        lines += paragraph(f"The controller placed and routed by its OpenROAD flow in {label} has",
                           f"{flow['cell_count']:.0f} cells in {flow['area_um2']:.1f} µm² of cell area.")
    return lines


SUPPLY_DIVIDES = (14, 16, 18)


def corner_figures(run, bench, corners):
    """Figures of the bench's command log at each corner it ran, by corner."""
    folder = run.bench(bench)
    found = {}
    for corner in corners:
        if folder is None or not (folder / corner).is_dir():
            continue
        try:
            found[corner] = read_figures(folder / corner / "command.log")
        except PhaseErrorInputError as error:
            raise DatasheetError(str(error)) from error
    return found


def supply_section(run, corners, revision):
    """Supply pushing, the jitter of a flat 1 mV rms on vdd, and the supply noise for 1 ps rms."""
    vco = corner_figures(run, "vco", corners)
    model = corner_figures(run, "model", corners)
    lines = ["## Supply noise", ""]
    if not vco and not model:
        return lines + paragraph("Not run. Neither the VCO bench nor the model bench is part of this run.")

    def cell(figures, corner, name, digits=3):
        if corner not in figures:
            return "not run"
        values = figures[corner].get(name)
        return number(values[-1], digits) if values else "none"

    lines += paragraph(
        "The ring runs on vring, which the ring supply regulator holds against vdd. The VCO bench moves",
        "vdd of the regulator, the VCO and its loads at the 4.5 GHz point of each corner (the band",
        "whose window centre lies nearest 4.5 GHz, at the vctrl where it runs at 4.5 GHz), with vctrl",
        "held against ground, and gives the larger of the settled slope over ±1 % and the slope 2 to",
        "10 ns after a 1 % step, in MHz/mV. The model bench takes its own static slope at its",
        "4.5 GHz point, and passes a supply noise of 1 mV rms, flat from 100 kHz to 125 MHz, through",
        "the regulator's rejection against frequency times the ring's sensitivity to vring, plus the",
        "paths from vdd that do not pass the regulator, and the loop's 1/(1 + L) to the output.",
        "The jitter that follows is deterministic and stands beside the random jitter, not in it. The",
        "last column is the flat supply noise that the IP tolerates for 1 ps rms at the worst N.",
        f"Pushing from the VCO bench of {run.bench_label('vco', revision)} (schematic)." if vco else
        "The VCO bench is not part of this run.",
        f"Jitter and tolerated noise from the model bench of {run.bench_label('model', revision)} (model, with the"
        " ring's pushing from schematic runs)." if model else "The model bench is not part of this run.",
    ) + [
        "",
        "| corner | pushing (MHz/mV) | model bench pushing (MHz/mV) | "
        + " | ".join(f"jitter at N = {divide} (ps rms)" for divide in SUPPLY_DIVIDES)
        + " | supply noise for 1 ps (mV rms) |",
        "| --- | --- | --- | " + " | ".join("---" for _ in SUPPLY_DIVIDES) + " | --- |",
    ]
    for corner in corners:
        if corner not in vco and corner not in model:
            continue
        tolerated = [values[-1] for divide in SUPPLY_DIVIDES
                     for values in [model.get(corner, {}).get(f"supply_noise_for_1ps_n{divide}_mv")] if values]
        least = number(min(tolerated), 3) if tolerated else ("none" if corner in model else "not run")
        lines.append(
            f"| {corner} | {cell(vco, corner, 'kvdd_mhz_per_mv')} | {cell(model, corner, 'supply_pushing_mhz_per_mv')} | "
            + " | ".join(cell(model, corner, f"supply_jitter_n{divide}_ps") for divide in SUPPLY_DIVIDES)
            + f" | {least} |")
    return lines


PLOT_TITLES = {
    "tuning": ("VCO tuning curves", "The VCO bench is not part of this run."),
    "lock": ("Lock transient", "The loop bench is not part of this run."),
    "cold_start": ("Cold start", "The model bench is not part of this run."),
    "phase_noise": ("Phase noise by source", "No phase noise file of the model bench is in this run."),
    "rejection": ("Ring supply rejection", "The supply bench is not part of this run."),
    "duty": ("Duty correction", "The DCC bench is not part of this run."),
}


def plots_section(captions):
    lines = ["## Plots", ""]
    for name in PLOTS:
        title, missing = PLOT_TITLES[name]
        lines += [f"### {title}", ""]
        if name in captions:
            lines += [f"![{title}](img/datasheet_{name}.png)", ""] + paragraph(captions[name]) + [""]
        else:
            lines += paragraph(f"Not run. {missing}") + [""]
    return lines


def document(run, revision, given, config, statuses, values, pending, flow, captions):
    label = run.label(revision)
    whole = len(run.folders) == 1 and set(statuses) == {row.name for row in config["rows"]}
    folders = " ".join(str(folder) for folder in run.folders)
    make = f"make datasheet RUN={folders if len(run.folders) == 1 else repr(folders)}" + f" REVISION={given}" * bool(given)
    lines = [
        "<!-- Generated by make datasheet (maklink/datasheet.py). Edit the generator, not this file. -->",
        "",
        "# maklink datasheet",
        "",
    ] + paragraph(
        f"This datasheet is generated by `{make}`.",
        "It reads the results table that the run leaves (`spec/table.md` and `spec/values.csv`) and the",
        f"benches' run folders. The run was {label}.",
        "Its figures come from schematic netlists with estimated wire loads or from the loop model fitted to",
        "them, and each is marked with its source.",
    ) + [""]
    if not whole:
        lines += paragraph(
            f"**This datasheet comes from a partial run.** Only {len(statuses)} of the {len(config['rows'])} rows",
            "were run, so it is not the datasheet of a whole sign-off run.",
        ) + [""]
    lines += [INTRO, "## Pins of pll_top", "", "| pin | direction | function |", "| --- | --- | --- |"]
    lines += [f"| {pin} | {direction} | {function} |" for pin, direction, function in pins()]
    lines += ["", MODES]
    ran = {row.bench: run.corners(row.bench) for row in config["rows"]}
    lines += results_section(config, statuses, values, pending, label, ran)
    lines += [""] + supply_section(run, config["corners"], revision)
    flow_label = run.bench_label("flow", revision) if run.bench("flow") else label
    lines += [""] + area_section(config, flow, flow_label, clone_revision(ROOT, "spice"))
    lines += [""] + plots_section(captions)
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, nargs="+",
                        help="a signoff run's build folder (build/signoff/maklink), or the folders of signoff sim runs")
    parser.add_argument("--revision", default="", help="the revision that the run was made from")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--images", default=str(IMAGES))
    args = parser.parse_args(argv)

    config = read_config()
    run = Run(args.run, config["corners"])
    given = args.revision.strip()
    revision = given or f"{clone_revision(run.folders[0])} (the clone's revision when the datasheet was written)"
    statuses, values = read_run(run, config)
    pending = read_pending()
    flow = flow_figures(run, config, values)
    captions = make_plots(run, config, values, args.images, revision)
    Path(args.out).write_text(document(run, revision, given, config, statuses, values, pending, flow, captions))
    print(f"wrote {args.out}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError) as error:
        raise SystemExit(f"datasheet: {error}") from None
