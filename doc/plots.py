"""Plots for the documents, from a bench's run folder.

    python3 doc/plots.py tuning RUN/vco/tt/vco_table.csv doc/img/tuning_tt.png
    python3 doc/plots.py lock RUN/loop/tt doc/img/lock_tt.png
    python3 doc/plots.py cold_start RUN/model/tt doc/img/cold_start_tt.png
    python3 doc/plots.py phase_noise RUN/model/ss_hot doc/img/phase_noise_ss_hot.png
    python3 doc/plots.py duty RUN/dcc/tt doc/img/duty_tt.png
    python3 doc/plots.py rejection RUN/supply doc/img/rejection.png
"""

import csv
import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from maklink import jitter, spice  # noqa: E402

SIZE = (5, 3.6)
DPI = 100
COLD_START_DIVIDES = (14, 16, 18)
PHASE_NOISE_COLUMNS = ["frequency_hz", *jitter.COLUMNS]
REJECTION_COLUMNS = ["frequency_hz", "rejection_light_db", "rejection_heavy_db"]


class PlotInputError(RuntimeError):
    pass


def need(path):
    path = Path(path)
    if not path.is_file():
        raise PlotInputError(f"missing plot input {path}")
    return path


def dress(axes, xlabel, ylabel, legend=True, **options):
    if xlabel:
        axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    if legend:
        axes.legend(fontsize=7, **options)
    axes.grid(alpha=0.3)


def save(figure, out):
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def tuning(table, out):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for band, points in band_points(table).items():
        axes.plot(*zip(*points), marker=".", linewidth=1, label=str(band) if band % 3 == 0 else None)
    axes.axhspan(3.5, 4.5, color="0.9")
    dress(axes, "vctrl (V)", "frequency (GHz)", title="band", ncol=2)
    save(figure, out)


def band_points(table):
    """{band: [(vctrl, GHz)]} of a VCO bench table, sorted by vctrl, with repeated points once."""
    try:
        with open(need(table), newline="") as handle:
            rows = list(csv.DictReader(handle))
        points = {}
        for row in rows:
            points.setdefault(int(row["band"]), set()).add((float(row["vctrl_v"]), float(row["frequency_ghz"])))
    except (KeyError, TypeError, ValueError) as error:
        raise PlotInputError(f"{table}: no band, vctrl_v and frequency_ghz columns of numbers") from error
    if not points:
        raise PlotInputError(f"{table} holds no points")
    return {band: sorted(found) for band, found in sorted(points.items())}


def tuning_corners(tables, out):
    """Every band's points at each corner of TABLES ({corner: vco_table.csv}), a colour a corner."""
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for index, (corner, table) in enumerate(tables.items()):
        colour = f"C{index}"
        for band, points in band_points(table).items():
            axes.plot(*zip(*points), color=colour, marker=".", markersize=3, linewidth=0.7,
                      label=corner if band == 0 else None)
    axes.axhspan(3.5, 4.5, color="0.9", zorder=0)
    # above the axes, since the bands of five corners fill the whole plot
    dress(axes, "vctrl (V)", "frequency (GHz)", ncol=5, loc="lower center", bbox_to_anchor=(0.5, 1.0), frameon=False)
    save(figure, out)


def lock(folder, out):
    # the bench's own pairing, which leaves out the kit cells' power-up crossings
    folder = Path(folder)
    edges = np.loadtxt(need(folder / "settle_offsets.txt"), comments="#", ndmin=2)
    if edges.shape[1] != 4 or edges.shape[0] < 2:
        raise ValueError(f"{folder / 'settle_offsets.txt'} holds no reference edges")
    ref, offsets = edges[:, 0], edges[:, 1]
    probes = ["v(ref_in)", "v(fb)", "v(vctrl)", "v(xfilter.c1top)", "v(up)", "v(dn)", "v(rfast)", "v(rslow)"]
    time, columns = spice.read_wrdata(need(folder / "settle.txt"), probes)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=DPI, sharex=True)
    top.plot(ref * 1e9, offsets * 1e12, marker=".", linewidth=1)
    top.set_yscale("symlog", linthresh=10)
    dress(top, None, "fb after ref (ps)", legend=False)
    bottom.plot(time * 1e9, columns["v(vctrl)"] * 1e3, linewidth=0.8, label="vctrl")
    bottom.plot(time * 1e9, columns["v(xfilter.c1top)"] * 1e3, linewidth=0.8, label="C1")
    dress(bottom, "time (ns)", "mV")
    save(figure, out)


def cold_history(path):
    """Release time and the per-period arrays of one cold start's history.json."""
    try:
        record = json.loads(need(path).read_text())
        periods = record["periods"]
        table = {key: np.array([float(period[key]) for period in periods])
                 for key in ("time", "vctrl", "band", "lock")}
        release = float(record["release"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise PlotInputError(f"{path}: no release and periods with time, vctrl, band and lock") from error
    if table["time"].size < 2 or np.any(np.diff(table["time"]) <= 0):
        raise PlotInputError(f"{path}: fewer than two periods, or time not rising")
    return release, table


def cold_start(folder, out):
    """vctrl and band against time from reset release for each N of the model bench's cold starts."""
    folder = Path(folder)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=True,
                                         gridspec_kw={"height_ratios": [3, 2]})
    for index, divide in enumerate(COLD_START_DIVIDES):
        release, table = cold_history(folder / f"cold_n{divide}" / "history.json")
        time = (table["time"] - release) * 1e6
        colour = f"C{index}"
        top.plot(time, table["vctrl"] * 1e3, color=colour, linewidth=0.8, label=f"N = {divide}")
        bottom.step(time, table["band"], where="post", color=colour, linewidth=0.8)
        locked = np.nonzero(table["lock"] > 0)[0]
        if locked.size:
            top.axvline(time[locked[0]], color=colour, linestyle=":", linewidth=0.8)
    dress(top, None, "vctrl (mV)")
    dress(bottom, "time from reset release (µs)", "band", legend=False)
    bottom.set_xlim(left=0)
    save(figure, out)


def spectrum_columns(path, lines, names):
    """Columns NAMES of a header line and rows of numbers, the first a rising frequency."""
    if [word.strip() for word in lines[0].split(",")] != names:
        raise PlotInputError(f"{path}: the header is not {','.join(names)}")
    try:
        data = np.array([[float(word) for word in line.split(",")] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise PlotInputError(f"{path}: a row that is not numbers") from error
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise PlotInputError(f"{path}: fewer than two rows, or ragged or non-finite rows")
    frequency = data[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise PlotInputError(f"{path}: frequencies must be positive and rising")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_phase_noise(path):
    """Columns of a phase noise file: a comment line, the header, then rows of numbers."""
    lines = need(path).read_text().splitlines()
    if len(lines) < 4 or not lines[0].startswith("#"):
        raise PlotInputError(f"{path}: no comment line, header and two rows")
    return spectrum_columns(path, lines[1:], PHASE_NOISE_COLUMNS)


def read_rejection(path):
    """Columns of the supply bench's supply_rejection.csv: the header, then rows of numbers."""
    lines = need(path).read_text().splitlines()
    if not lines:
        raise PlotInputError(f"{path} is empty")
    return spectrum_columns(path, lines, REJECTION_COLUMNS)


def phase_noise(folder, out):
    columns = read_phase_noise(Path(folder) / "phase_noise.csv")
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for name in jitter.SOURCES:
        axes.semilogx(columns["frequency_hz"], columns[name], linewidth=0.9, label=name)
    axes.semilogx(columns["frequency_hz"], columns["total"], color="k", linewidth=1.4, label="total")
    axes.semilogx(columns["frequency_hz"], columns["supply"], color="0.4", linestyle="--", linewidth=1.1,
                  label=f"supply, {jitter.SUPPLY_NOISE_V * 1e3:g} mV rms")
    dress(axes, "offset frequency (Hz)", "L(f) (dBc/Hz)", ncol=2)
    axes.grid(alpha=0.15, which="minor")
    save(figure, out)


def rejection_corners(tables, out):
    """The ring regulator's rejection at each corner of TABLES ({corner: supply_rejection.csv}),
    a colour a corner, the heaviest load solid and the lightest dashed."""
    if not tables:
        raise PlotInputError("no corner of the supply bench to plot")
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for index, (corner, table) in enumerate(tables.items()):
        columns = read_rejection(table)
        colour = f"C{index}"
        axes.semilogx(columns["frequency_hz"], columns["rejection_heavy_db"], color=colour, linewidth=1, label=corner)
        axes.semilogx(columns["frequency_hz"], columns["rejection_light_db"], color=colour, linestyle="--", linewidth=1)

    # legend entries for the two loads
    axes.plot([], [], color="0.3", linewidth=1, label="heaviest load")
    axes.plot([], [], color="0.3", linestyle="--", linewidth=1, label="lightest load")

    axes.axvspan(jitter.BAND_LOW_HZ, jitter.BAND_HIGH_HZ, color="0.9", zorder=0)
    dress(axes, "frequency (Hz)", "rejection (dB)", ncol=2)
    axes.grid(alpha=0.15, which="minor")
    save(figure, out)


def rejection(folder, out):
    """rejection_corners for every corner folder of the supply bench's FOLDER."""
    corners = sorted(path for path in Path(folder).iterdir() if path.is_dir()) if Path(folder).is_dir() else []
    if not corners:
        raise PlotInputError(f"{folder} holds no corner folder of the supply bench")
    rejection_corners({path.name: path / "supply_rejection.csv" for path in corners}, out)


def duty_case(folder, name):
    """Time and pin of a DCC bench case, from its retry when the first run lost its time step."""
    import dcc

    retry = Path(folder) / f"{name}_retry.raw"
    raw = retry if retry.is_file() else need(Path(folder) / f"{name}.raw")
    time, columns = spice.read_raw(raw, dcc.SAVED)
    return time, columns["v(pin)"]


def duty(folder, out):
    """Duty of each pin period against time for the DCC bench's nominal 45 % and 55 % inputs."""
    import dcc

    folder = Path(folder)
    vdd = header_vdd(folder)
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for duty_pct in (45, 55):
        time, pin = duty_case(folder, f"duty_{duty_pct}")
        starts, duties = dcc.cycle_duties(time, pin, vdd / 2)
        axes.plot(starts * 1e9, duties, linewidth=0.8, label=f"{duty_pct} % in")
    axes.axhspan(*dcc.duty_row(), color="0.9", zorder=0)
    dress(axes, "time (ns)", "pin duty (%)")
    save(figure, out)


def header_vdd(folder):
    """The supply of the corner that a run folder's header sets."""
    for line in need(Path(folder) / "header.spice").read_text().splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 3 and words[0].lower() == ".param" and words[1].lower() == "vdd":
            return float(words[2])
    raise PlotInputError(f"{folder / 'header.spice'} sets no vdd")


if __name__ == "__main__":
    commands = {"tuning": tuning, "lock": lock, "cold_start": cold_start, "phase_noise": phase_noise, "duty": duty,
                "rejection": rejection}
    commands[sys.argv[1]](sys.argv[2], sys.argv[3])
