"""Plots for the documents, from a bench's run folder.

    python3 doc/plots.py tuning RUN/vco/tt/vco_table.csv doc/img/tuning_tt.png
    python3 doc/plots.py lock RUN/loop/tt/settle.txt doc/img/lock_tt.png
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from maklink import spice, waveform  # noqa: E402

PERIOD = 4e-9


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


def lock(record, out, vdd=0.7):
    probes = ["v(ref_in)", "v(fb)", "v(vctrl)", "v(xfilter.c1top)", "v(up)", "v(dn)"]
    time, columns = spice.read_wrdata(record, probes)
    ref = waveform.crossings(time, columns["v(ref_in)"], vdd / 2, "rise")
    fb = waveform.crossings(time, columns["v(fb)"], vdd / 2, "rise")
    offsets = waveform.pair_edges(ref, fb, PERIOD)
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
