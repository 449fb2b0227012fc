"""Feedback divider bench."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from maklink.spice import SimulationError, corner, cpu_figure, figure, preamble, read_wrdata, run, workdir, wrdata_lines
from maklink.waveform import MeasurementError, average_power, crossings

MODULUS = {0: 14, 1: 16, 2: 18, 3: 16}
LOCK_FREQUENCY = {14: 3.5e9, 16: 4.0e9, 18: 4.5e9}

# Power-up states of the counter (q0 to q4) that take longest to reach the cycle
SLOWEST_START = {14: "10010", 16: "10010", 18: "00100"}
LOCKUP_START = "01010"

STARTUP_CNT_CYCLES = 14
FB_PERIODS = 3
STAGE_NODES = ["q0", "q1", "q2_d", "q3", "q4_d"]

# At ff_cold a 4 ps step stops with "Timestep too small" in the clock driver (N = 18 at 7.8 GHz).
MAX_STEP = 3e-12


def cases(name):
    table = []
    for select, modulus in MODULUS.items():
        tag = f"n{modulus}" if select != 3 else f"n{modulus}_sel3"
        table.append((f"{tag}_at_{ghz(LOCK_FREQUENCY[modulus])}", select, LOCK_FREQUENCY[modulus], SLOWEST_START[modulus]))
    fast = [6.5e9] + ([7.8e9] if name.startswith("ff") else [])
    for frequency in fast:
        for select, modulus in MODULUS.items():
            tag = f"n{modulus}" if select != 3 else f"n{modulus}_sel3"
            table.append((f"{tag}_at_{ghz(frequency)}", select, frequency, LOCKUP_START))
    return table


def ghz(frequency):
    return f"{frequency / 1e9:.1f}".replace(".", "p")


def deck(case, select, frequency, start, vdd):
    period = 1 / frequency
    modulus = MODULUS[select]
    stop = period * (2 * STARTUP_CNT_CYCLES + (FB_PERIODS + 1) * modulus + 4)
    tie = {0: "TIELOx1_ASAP7_75t_R", 1: "TIEHIx1_ASAP7_75t_R"}
    # Start with uic from all nodes at zero and the counter forced to START. An operating
    # point with the dynamic stage nodes forced reports a singular matrix.
    initial = " ".join(f"v(xdiv.{node})={vdd if bit == '1' else 0}" for node, bit in zip(STAGE_NODES, start))
    return f"""* divider {case}
{preamble()}
vblock vdd_div 0 {{vdd}}
vbench vdd 0 {{vdd}}
vground vss 0 0

* Clock source
vpulse clk_src 0 pulse(0 {{vdd}} 0 20p 20p {period / 2 - 20e-12:.6e} {period:.6e})
xdrive vss vdd clk_src clk INVx2_ASAP7_75t_R
cclk clk vss {{1e-15*wire_scale}}

* Select ties
xsel0 vss vdd sel0 {tie[select & 1]}
xsel1 vss vdd sel1 {tie[select >> 1]}

xdiv vdd_div vss clk sel0 sel1 cnt_clk fb div

* Controller counter and PFD inputs
xcnt_load vss vdd cnt_clk cnt_load INVx1_ASAP7_75t_R
ccnt cnt_clk vss {{1e-15*wire_scale}}
xfb_load vss vdd fb fb_load INVx1_ASAP7_75t_R
cfb fb vss {{1e-15*wire_scale}}

.ic {initial}
.option method=trap
.tran 1p {stop:.6e} 0 {MAX_STEP:.6e} uic
.control
run
{wrdata_lines(f"{case}.txt", ["v(clk)", "v(cnt_clk)", "v(fb)", "i(vblock)"])}.endc
.end
"""


def measure(folder, case, select, frequency, vdd):
    time, wave = read_wrdata(folder / f"{case}.txt", ["v(clk)", "v(cnt_clk)", "v(fb)", "i(vblock)"])
    modulus = MODULUS[select]
    settle = 2 * STARTUP_CNT_CYCLES / frequency
    clk = crossings(time, wave["v(clk)"], vdd / 2)
    cnt = crossings(time, wave["v(cnt_clk)"], vdd / 2)
    fb = crossings(time, wave["v(fb)"], vdd / 2)
    fb = fb[fb > settle]
    cnt = cnt[cnt > settle]
    if fb.size < FB_PERIODS + 1:
        raise MeasurementError(f"{case}: {fb.size} fb rising edges after start-up, need {FB_PERIODS + 1}")
    if cnt.size < 2:
        raise MeasurementError(f"{case}: cnt_clk does not toggle")
    fb = fb[: FB_PERIODS + 1]
    counts = np.array([np.count_nonzero((clk > a) & (clk <= b)) for a, b in zip(fb[:-1], fb[1:])])
    halves = np.array([np.count_nonzero((clk > a) & (clk <= b)) for a, b in zip(cnt[:-1], cnt[1:])])
    error = int(np.sum(np.abs(counts - modulus)) + np.sum(np.abs(halves - 2)))
    power = average_power(time, wave["i(vblock)"], vdd, fb[0], fb[-1])
    return float(np.mean(counts)), error, power


def simulate(folder, item, vdd):
    case, select, frequency, start = item
    run(case, deck(case, select, frequency, start, vdd), folder=folder)
    return measure(folder, case, select, frequency, vdd)


def main():
    settings = corner()
    folder = workdir()
    vdd = settings["vdd"]
    table = cases(settings["name"])

    # Two ngspice runs at a time on the shared machine
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda item: simulate(folder, item, vdd), table))

    total_error = 0
    power_uw = None
    for (case, select, frequency, _), (ratio, error, power) in zip(table, results):
        figure(case, ratio)
        total_error += error
        if MODULUS[select] == 18 and frequency == 4.5e9:
            power_uw = power * 1e6
    figure("count_error", total_error)
    if power_uw is None:
        raise SimulationError("no N = 18 case at 4.5 GHz for power")
    figure("power_uw", power_uw)


if __name__ == "__main__":
    main()
    cpu_figure()
