"""VCO bench: tuning curves of every band, range, overlap, gain and power."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from maklink import spice, waveform  # noqa: E402

BANDS = range(16)
VCTRL = (0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5)
MID = 0.35
CHORD = (0.25, 0.45)
SETTLE = 0.25e-9
LEAST_PERIODS = 3


def timing(band):
    """Maximum step and stop time, with four periods or more after start-up."""
    # Steps above about 1 ps lose the time step in the extracted tie cells once the MOS bank is
    # switched in, so every band runs at 1 ps.
    return 1e-12, 1.3e-9 + 0.1e-9 * band


def deck(band, vdd):
    step, stop = timing(band)
    ties = "\n".join(
        f"Xtie{bit} vss vdd_bench band{bit} "
        + ("TIEHIx1_ASAP7_75t_R" if band >> bit & 1 else "TIELOx1_ASAP7_75t_R")
        for bit in range(4)
    )
    points = []
    for vctrl in VCTRL:
        points.append(
            f"alter vctrl_source dc = {vctrl}\n"
            f"tran {step:.3g} {stop:.3g} uic\n"
            + spice.wrdata_lines(f"band{band}_{vctrl:.2f}.dat", ["v(out)", "i(vdd_source)"])
            + "destroy all"
        )
    run_lines = "\n".join(points)
    return f"""maklink vco band {band}
{spice.preamble()}
vdd_source vdd 0 {{vdd}}
vbench_source vdd_bench 0 {{vdd}}
vss_source vss 0 0
vctrl_source vctrl 0 {VCTRL[0]}

{ties}

Xvco vdd vss vctrl band0 band1 band2 band3 out outb vco

* next stages
* Until the divider and the DCC exist, out and outb each drive an INVx2 input and 1 fF of wire.
Xload_out vss vdd_bench out load_out INVx2_ASAP7_75t_R
Xload_outb vss vdd_bench outb load_outb INVx2_ASAP7_75t_R
Cwire_out out vss {{1e-15*wire_scale}}
Cwire_outb outb vss {{1e-15*wire_scale}}

* start kick
.ic v(xvco.a1)=0 v(xvco.b1)={vdd}

.option method=trap
.control
{run_lines}
.endc
.end
"""


def sweep(band, vdd, folder):
    spice.run(f"vco_band{band}", deck(band, vdd))
    rows = []
    for vctrl in VCTRL:
        time, data = spice.read_wrdata(folder / f"band{band}_{vctrl:.2f}.dat", ["v(out)", "i(vdd_source)"])
        rises = waveform.crossings(time, data["v(out)"], vdd / 2, "rise")
        rises = rises[rises >= SETTLE]
        if rises.size < LEAST_PERIODS + 1:
            raise spice.SimulationError(f"band {band} at {vctrl} V: {max(rises.size - 1, 0)} periods after start-up")
        frequency = (rises.size - 1) / (rises[-1] - rises[0])
        power = waveform.average_power(time, data["i(vdd_source)"], vdd, rises[0], rises[-1])
        rows.append((band, vctrl, frequency, power))
    return rows


def overlap_pct(low, high):
    """Overlap of two tuning ranges as a share of the smaller span; negative for a gap."""
    shared = min(high[0], high[1]) - max(low[0], low[1])
    return 100 * shared / min(high[0] - low[0], high[1] - low[1])


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = spice.workdir()

    with ThreadPoolExecutor(max_workers=2) as pool:
        rows = [row for part in pool.map(lambda band: sweep(band, vdd, folder), BANDS) for row in part]

    with open(folder / "vco_table.csv", "w") as table:
        table.write("band,vctrl_v,frequency_ghz,power_mw\n")
        for band, vctrl, frequency, power in rows:
            table.write(f"{band},{vctrl:.2f},{frequency / 1e9:.4f},{power * 1e3:.4f}\n")

    curve = {band: {} for band in BANDS}
    power = {band: {} for band in BANDS}
    for band, vctrl, frequency, watts in rows:
        curve[band][vctrl] = frequency / 1e9
        power[band][vctrl] = watts * 1e3

    low = {band: min(curve[band].values()) for band in BANDS}
    high = {band: max(curve[band].values()) for band in BANDS}
    overlap = min(overlap_pct((low[b], low[b + 1]), (high[b], high[b + 1])) for b in BANDS if b + 1 in BANDS)

    # chord and local gain
    inner = [v for v in VCTRL if CHORD[0] <= v <= CHORD[1]]
    chord = {}
    linearity = 0.0
    for band in BANDS:
        f = curve[band]
        chord[band] = (f[CHORD[1]] - f[CHORD[0]]) / (CHORD[1] - CHORD[0])
        if chord[band] >= 0:
            raise spice.SimulationError(f"band {band} gain {chord[band]:.3g} GHz/V is not negative")
        for left, right in zip(inner[:-1], inner[1:]):
            local = (f[right] - f[left]) / (right - left)
            linearity = max(linearity, abs(local / chord[band] - 1) * 100)
    gains = [abs(k) for k in chord.values()]

    target = min(BANDS, key=lambda band: abs(curve[band][MID] - 4.5))

    spice.figure("f_low_ghz", min(low.values()))
    spice.figure("f_high_ghz", max(high.values()))
    spice.figure("overlap_min_pct", overlap)
    spice.figure("kvco_min_ghz_per_v", min(gains))
    spice.figure("kvco_max_ghz_per_v", max(gains))
    spice.figure("f_mid_band0_ghz", curve[0][MID])
    spice.figure("f_mid_band15_ghz", curve[15][MID])
    spice.figure("kvco_linearity_pct", linearity)
    spice.figure("power_mw", power[target][MID])
    spice.figure("band_nearest_4p5_ghz", target)


if __name__ == "__main__":
    main()
