"""Plots for the documents, from a bench's run folder.

    python3 doc/plots.py tuning RUN/vco/tt/vco_table.csv doc/img/tuning_tt.png
    python3 doc/plots.py lock RUN/loop/tt doc/img/lock_tt.png
"""

import csv
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from maklink import spice  # noqa: E402


def tuning(table, out):
    rows = list(csv.DictReader(open(table)))
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=100)
    for band in sorted({int(row["band"]) for row in rows}):
        points = sorted((float(r["vctrl_v"]), float(r["frequency_ghz"])) for r in rows if int(r["band"]) == band)
        axes.plot(*zip(*points), marker=".", linewidth=1, label=str(band) if band % 3 == 0 else None)
    axes.axhspan(3.5, 4.5, color="0.9")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.legend(title="band", fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def lock(folder, out):
    # the bench's own pairing, which leaves out the kit cells' power-up crossings
    folder = Path(folder)
    edges = np.loadtxt(folder / "settle_offsets.txt", comments="#", ndmin=2)
    if edges.shape[1] != 4 or edges.shape[0] < 2:
        raise ValueError(f"{folder / 'settle_offsets.txt'} holds no reference edges")
    ref, offsets = edges[:, 0], edges[:, 1]
    probes = ["v(ref_in)", "v(fb)", "v(vctrl)", "v(xfilter.c1top)", "v(up)", "v(dn)"]
    time, columns = spice.read_wrdata(folder / "settle.txt", probes)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
    top.plot(ref * 1e9, offsets * 1e12, marker=".", linewidth=1)
    top.set_ylabel("fb after ref (ps)")
    top.set_yscale("symlog", linthresh=10)
    top.grid(alpha=0.3)
    bottom.plot(time * 1e9, columns["v(vctrl)"] * 1e3, linewidth=0.8, label="vctrl")
    bottom.plot(time * 1e9, columns["v(xfilter.c1top)"] * 1e3, linewidth=0.8, label="C1")
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("mV")
    bottom.legend(fontsize=7)
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    {"tuning": tuning, "lock": lock}[sys.argv[1]](sys.argv[2], sys.argv[3])
