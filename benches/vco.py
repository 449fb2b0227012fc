"""VCO bench: band edges, overlap, mid-vctrl reach, gain over the window, power and duty."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from maklink import jitter, spice, waveform  # noqa: E402

BANDS = range(16)
WINDOW = (0.2, 0.5)
MID = 0.35
REACH_BANDS = (0, 15)
TARGET_GHZ = 4.5
PERIODS = 2
DUTY_PERIODS = 3

# Steps of 2 ps stop with "Timestep too small" at ff_cold in bands 0 to 2, and of 3 ps at tt.
STEP = 1.5e-12
SAVED = ["v(out)", "i(vdd_source)"]
POLL_SECONDS = 0.1


def stop_time(band):
    """First edge plus three periods at about 1.2 times the slowest period seen (ss_hot, 0.5 V)."""
    return 0.1e-9 + (PERIODS + 1) * (0.28e-9 + 0.025e-9 * band)


def points(band):
    return WINDOW + ((MID,) if band in REACH_BANDS else ())


def deck(band, vctrl, vdd):
    stop = stop_time(band)
    ties = "\n".join(
        f"Xtie{bit} vss vdd_bench band{bit} "
        + ("TIEHIx1_ASAP7_75t_R" if band >> bit & 1 else "TIELOx1_ASAP7_75t_R")
        for bit in range(4)
    )
    return f"""maklink vco band {band} at {vctrl:.2f} V
{spice.preamble()}
vdd_source vdd 0 {{vdd}}
vbench_source vdd_bench 0 {{vdd}}
vss_source vss 0 0
vctrl_source vctrl 0 {vctrl}

{ties}

Xtie_start vss vdd_bench start TIELOx1_ASAP7_75t_R
Xvco vdd vss vctrl band0 band1 band2 band3 out outb start vco

* next stages
* out and outb each drive an INVx2 input and 1 fF of wire here, and the duty decks have the loop's loads.
Xload_out vss vdd_bench out load_out INVx2_ASAP7_75t_R
Xload_outb vss vdd_bench outb load_outb INVx2_ASAP7_75t_R
Cwire_out out vss {{1e-15*wire_scale}}
Cwire_outb outb vss {{1e-15*wire_scale}}

* start kick
.ic v(xvco.a1)=0 v(xvco.b1)={vdd}

.option method=trap
.save {" ".join(SAVED)}
.tran {STEP:.3g} {stop:.3g} uic
.end
"""


def duty_deck(band, vctrl, vdd, supply=None, tag=""):
    """The loop's loads on out and outb. SUPPLY moves vdd of the VCO and its loads, while the
    tie cells stay on the corner's supply."""
    stop = 0.1e-9 + (DUTY_PERIODS + 1.5) / (TARGET_GHZ * 1e9)
    ties = "\n".join(
        f"Xtie{bit} vss vdd_bench band{bit} "
        + ("TIEHIx1_ASAP7_75t_R" if band >> bit & 1 else "TIELOx1_ASAP7_75t_R")
        for bit in range(4)
    )
    source = "{vdd}" if supply is None else f"{supply:.5f}"
    return f"""maklink vco duty band {band}{tag}
{spice.preamble()}
vdd_source vdd 0 {source}
vbench_source vdd_bench 0 {{vdd}}
vss_source vss 0 0
vctrl_source vctrl 0 {vctrl:.5f}

{ties}
Xtie_high vss vdd_bench high TIEHIx1_ASAP7_75t_R
Xtie_low vss vdd_bench low TIELOx1_ASAP7_75t_R

Xvco vdd vss vctrl band0 band1 band2 band3 out outb low vco

* next stages as in the loop
Xdiv vdd vss out low high cnt_clk fb div
Xdcc vdd vss outb high clk_out dcc_out dcc
Xoutbuf vdd vss dcc_out clk_out outbuf
Cwire_out out vss {{1e-15*wire_scale}}
Cwire_outb outb vss {{1e-15*wire_scale}}
Cwire_dcc_out dcc_out vss {{1e-15*wire_scale}}
Cwire_clk_out clk_out vss {{1e-15*wire_scale}}
Cpin clk_out vss 50f

* start kick
.ic v(xvco.a1)=0 v(xvco.b1)={vdd}

.option method=trap
.control
tran {STEP:.3g} {stop:.3g} uic
{spice.wrdata_lines(f"duty_band{band}{tag}.dat", ["v(out)", "v(outb)"])}.endc
.end
"""


def duty_point(band, vctrl, vdd, folder, supply=None, tag=""):
    """Frequency and the duty of out and outb at one point, over the periods after the first."""
    spice.run(f"vco_duty_band{band}{tag}", duty_deck(band, vctrl, vdd, supply, tag))
    time, data = spice.read_wrdata(folder / f"duty_band{band}{tag}.dat", ["v(out)", "v(outb)"])
    rises, frequency, out = steady(time, data["v(out)"], vdd, DUTY_PERIODS, f"band {band} duty run at {vctrl:.4f} V")
    outb = waveform.duty(time, data["v(outb)"], vdd / 2, start=rises[1])
    return band, vctrl, frequency, out, outb


def steady(time, out, vdd, periods, where):
    """Rising edges, frequency and duty of OUT over the periods after the first.

    The first period after the kick runs up to 5 % off, and every later one is steady."""
    rises = waveform.crossings(time, out, vdd / 2, "rise")
    if rises.size < periods + 2:
        raise spice.SimulationError(f"{where}: {max(rises.size - 2, 0)} periods after the first, need {periods}")
    frequency = waveform.frequency(time, out, vdd / 2, start=rises[1])
    return rises, frequency, waveform.duty(time, out, vdd / 2, start=rises[1])


def falling(band_curve):
    vctrls = sorted(band_curve)
    return len(vctrls) >= 2 and all(band_curve[a] > band_curve[b] for a, b in zip(vctrls, vctrls[1:]))


def target_vctrl(band_curve, target=TARGET_GHZ):
    """vctrl at which a band's points (vctrl in V to GHz) reach TARGET by linear interpolation,
    or None if the band does not reach it between its end points."""
    if not falling(band_curve):
        raise spice.SimulationError(f"band points {band_curve} do not fall with vctrl")
    vctrls = sorted(band_curve)
    frequencies = np.array([band_curve[vctrl] for vctrl in vctrls])
    if not frequencies[-1] <= target <= frequencies[0]:
        return None
    return float(np.interp(target, frequencies[::-1], vctrls[::-1]))


def measured_span(time, out, vdd):
    """End of the waveform that a point measures: the first time point at or after the rise
    that closes PERIODS whole periods after the first rise, or None before that rise."""
    rises = waveform.crossings(time, out, vdd / 2, "rise")
    if rises.size < PERIODS + 2:
        return None
    return float(time[np.searchsorted(time, rises[PERIODS + 1])])


def sweep_point(band, vctrl, vdd, folder):
    """Frequency, power and duty at one point. The run is cut once its periods are in, and the
    stop time only bounds a ring that runs slower than expected."""
    name = f"vco_band{band}_{vctrl:.2f}".replace(".", "p")
    time, data, _ = spice.run_cut(name, deck(band, vctrl, vdd), SAVED,
                                  lambda time, columns: measured_span(time, columns["v(out)"], vdd),
                                  folder, poll_seconds=POLL_SECONDS)
    rises, frequency, duty = steady(time, data["v(out)"], vdd, PERIODS, f"band {band} at {vctrl} V")
    power = waveform.average_power(time, data["i(vdd_source)"], vdd, rises[1], rises[-1])
    return band, vctrl, frequency, power, duty


def sweep(jobs, vdd, folder):
    """sweep_point at each (band, vctrl) of JOBS, two at a time, in order."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(lambda job: sweep_point(*job, vdd, folder), jobs))


def overlap_pct(low, high):
    """Overlap of two tuning ranges as a share of the smaller span; negative for a gap."""
    shared = min(high[0], high[1]) - max(low[0], low[1])
    return 100 * shared / min(high[0] - low[0], high[1] - low[1])


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = spice.workdir()

    rows = sweep([(band, vctrl) for band in BANDS for vctrl in points(band)], vdd, folder)

    curve = {band: {} for band in BANDS}
    for band, vctrl, frequency, _, _ in rows:
        curve[band][vctrl] = frequency / 1e9

    low = {band: min(curve[band].values()) for band in BANDS}
    high = {band: max(curve[band].values()) for band in BANDS}
    overlap = min(overlap_pct((low[b], low[b + 1]), (high[b], high[b + 1])) for b in BANDS if b + 1 in BANDS)
    gain = {band: (curve[band][WINDOW[1]] - curve[band][WINDOW[0]]) / (WINDOW[1] - WINDOW[0]) for band in BANDS}
    gains = [abs(k) for k in gain.values()]

    spice.figure("f_low_ghz", min(low.values()))
    spice.figure("f_high_ghz", max(high.values()))
    spice.figure("overlap_min_pct", overlap)
    spice.figure("f_mid_band0_ghz", curve[0][MID])
    spice.figure("f_mid_band15_ghz", curve[15][MID])
    spice.figure("kvco_window_min_ghz_per_v", min(gains))
    spice.figure("kvco_window_max_ghz_per_v", max(gains))

    # power at mid vctrl in the band whose window centre lies nearest 4.5 GHz
    target = min(BANDS, key=lambda band: abs((low[band] + high[band]) / 2 - TARGET_GHZ))
    if target not in REACH_BANDS:
        rows += sweep([(target, MID)], vdd, folder)
    power = {(band, vctrl): watts * 1e3 for band, vctrl, _, watts, _ in rows}
    duties = [duty * 100 for *_, duty in rows]

    with open(folder / "vco_table.csv", "w") as table:
        table.write("band,vctrl_v,frequency_ghz,power_mw,duty_pct\n")
        for band, vctrl, frequency, watts, duty in rows:
            table.write(f"{band},{vctrl:.2f},{frequency / 1e9:.4f},{watts * 1e3:.4f},{duty * 100:.2f}\n")

    spice.figure("duty_min_pct", min(duties))
    spice.figure("duty_max_pct", max(duties))
    spice.figure("power_mw", power[(target, MID)])
    spice.figure("band_nearest_4p5_ghz", target)

    # out and outb duty at each band's 4.5 GHz point, with the loop's loads
    targets = {band: target_vctrl(curve[band]) for band in BANDS if falling(curve[band])}
    targets = {band: vctrl for band, vctrl in targets.items() if vctrl is not None}
    if not targets:
        raise spice.SimulationError(f"no band reaches {TARGET_GHZ} GHz within {WINDOW} V")
    # the supply pushing runs share the pool with the duty points
    supplies = {"_supply_low": vdd * (1 - jitter.SUPPLY_STEP), "_supply_high": vdd * (1 + jitter.SUPPLY_STEP)}
    jobs = [(band, targets[band], None, "") for band in targets]
    if target in targets:
        jobs += [(target, targets[target], supply, tag) for tag, supply in supplies.items()]
    with ThreadPoolExecutor(max_workers=2) as pool:
        done = list(pool.map(lambda job: duty_point(job[0], job[1], vdd, folder, *job[2:]), jobs))
    duty_points = done[:len(targets)]

    with open(folder / "vco_duty_4p5.csv", "w") as table:
        table.write("band,vctrl_v,frequency_ghz,out_duty_pct,outb_duty_pct\n")
        for band, vctrl, frequency, out, outb in duty_points:
            table.write(f"{band},{vctrl:.4f},{frequency / 1e9:.4f},{out * 100:.2f},{outb * 100:.2f}\n")
    for band, _, frequency, out, outb in duty_points:
        spice.figure(f"f_4p5_band{band}_ghz", frequency / 1e9)
        spice.figure(f"duty_4p5_out_band{band}_pct", out * 100)
        spice.figure(f"duty_4p5_outb_band{band}_pct", outb * 100)
    spice.figure("duty_4p5_min_pct", 100 * min(min(point[3:]) for point in duty_points))
    spice.figure("duty_4p5_max_pct", 100 * max(max(point[3:]) for point in duty_points))

    # supply pushing at the 4.5 GHz point, vctrl held against ground
    if target in targets:
        low, high = done[len(targets):]
        pushing = jitter.supply_pushing(low[2], high[2], *supplies.values())
        spice.figure("kvdd_band", target)
        spice.figure("kvdd_vctrl_mv", targets[target] * 1e3)
        spice.figure("kvdd_vdd_low_mv", supplies["_supply_low"] * 1e3)
        spice.figure("kvdd_vdd_high_mv", supplies["_supply_high"] * 1e3)
        spice.figure("kvdd_f_low_ghz", low[2] / 1e9)
        nominal = next(point[2] for point in duty_points if point[0] == target)
        spice.figure("kvdd_f_nominal_ghz", nominal / 1e9)
        spice.figure("kvdd_f_high_ghz", high[2] / 1e9)
        spice.figure("kvdd_mhz_per_mv", pushing / 1e9)
    else:
        print(f"kvdd_mhz_per_mv: band {target}, whose window centre lies nearest {TARGET_GHZ} GHz, does not "
              f"reach it within {WINDOW} V, so the supply pushing was not run")

    # The edges and the overlap assume each band falls monotonically from 0.2 to 0.5 V.
    for band in BANDS:
        if gain[band] >= 0:
            raise spice.SimulationError(f"band {band} gain {gain[band]:.3g} GHz/V is not negative")
    for band in REACH_BANDS:
        if not curve[band][WINDOW[0]] > curve[band][MID] > curve[band][WINDOW[1]]:
            raise spice.SimulationError(f"band {band} is not monotonic over {WINDOW} V: {curve[band]}")


if __name__ == "__main__":
    main()
    spice.cpu_figure()
