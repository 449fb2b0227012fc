"""Feedback divider bench."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from maklink.spice import SimulationError, corner, cpu_figure, figure, preamble, retry_at_finer_step, run_cut, workdir  # noqa: E402
from maklink.waveform import MeasurementError, average_power, crossings  # noqa: E402

MODULUS = {0: 14, 1: 16, 2: 18, 3: 16}
LOCK_FREQUENCY = {14: 3.5e9, 16: 4.0e9, 18: 4.5e9}

# Power-up states of the counter (q0 to q4) that take longest to reach the cycle
SLOWEST_START = {14: "10010", 16: "10010", 18: "00100"}
LOCKUP_START = "01010"

STARTUP_CNT_CYCLES = 14
FB_PERIODS = 3
STAGE_NODES = ["q0", "q1", "q2_d", "q3", "q4_d"]

# Step limits. The kit driver of clk loses the time step at ff_cold above 4 ps, and no solver
# option cleared it, so that corner runs at 4 ps. The power case keeps the earlier bench's
# 3 ps, because power_uw moves with the step. A case that loses the step is run again from the
# start at RETRY_STEP, and the bench says so.
STEP = "6p"
FF_COLD_STEP = "4p"
POWER_STEP = "3p"
RETRY_STEP = "3p"
POWER_MODULUS = 18
POWER_FREQUENCY = 4.5e9

EDGE = 20e-12
SAVED = ["v(clk)", "v(cnt_clk)", "v(fb)", "i(vblock)"]
POLL_SECONDS = 0.2
TIMEOUT_SECONDS = 3600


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


def step_limit(corner_name, select, frequency):
    if MODULUS[select] == POWER_MODULUS and frequency == POWER_FREQUENCY:
        return POWER_STEP
    return FF_COLD_STEP if corner_name == "ff_cold" else STEP


def ghz(frequency):
    return f"{frequency / 1e9:.1f}".replace(".", "p")


def deck(case, select, frequency, start, vdd, step):
    period = 1 / frequency
    modulus = MODULUS[select]
    stop = period * (2 * STARTUP_CNT_CYCLES + (FB_PERIODS + 1) * modulus + 4)
    tie = {0: "TIELOx1_ASAP7_75t_R", 1: "TIEHIx1_ASAP7_75t_R"}
    # Start with uic from all nodes at zero and the counter forced to START. An operating
    # point with the dynamic stage nodes forced reports a singular matrix.
    initial = " ".join(f"v(xdiv.{node})={vdd if bit == '1' else 0}" for node, bit in zip(STAGE_NODES, start))
    # The clock is the trapezoid of a pulse source with 20 ps edges, written as an expression
    # in time. A pulse source sets four breakpoints a period, and ngspice restarts at a tenth
    # of the step after each one, which cost 16 to 31 % more time points at 3 ps.
    phase = f"(time-{period:.6e}*floor(time/{period:.6e}))"
    ramp = f"min({phase}/{EDGE:.0e},({period / 2 + EDGE:.6e}-{phase})/{EDGE:.0e})"
    return f"""* divider {case}
{preamble()}
vblock vdd_div 0 {{vdd}}
vbench vdd 0 {{vdd}}
vground vss 0 0

* Clock source
bclock clk_src 0 v={{vdd}}*max(0,min(1,{ramp}))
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
.save {" ".join(SAVED)}
.tran 1p {stop:.6e} 0 {step} uic
.end
"""


def window_end(time, fb, frequency, vdd):
    """A clock period after the last fb rising edge that the count reads, or None while
    the waveform stops short of it."""
    edges = crossings(time, fb, vdd / 2)
    edges = edges[edges > 2 * STARTUP_CNT_CYCLES / frequency]
    if edges.size < FB_PERIODS + 1:
        return None
    end = edges[FB_PERIODS] + 1 / frequency
    return end if time[-1] >= end else None


def run_case(folder, case, body, frequency, vdd):
    """Run a deck and cut it once the counted window is complete."""
    def cut(time, columns):
        return window_end(time, columns["v(fb)"], frequency, vdd)

    time, columns, _ = run_cut(case, body, SAVED, cut, folder, POLL_SECONDS, TIMEOUT_SECONDS)
    return time, columns


def measure(time, wave, case, select, frequency, vdd):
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


def simulate(folder, item, vdd, corner_name):
    case, select, frequency, start = item
    def attempt_at(name, step):
        return run_case(folder, name, deck(name, select, frequency, start, vdd, step), frequency, vdd)

    step = step_limit(corner_name, select, frequency)
    time, wave = retry_at_finer_step(case, attempt_at, step, RETRY_STEP)
    return measure(time, wave, case, select, frequency, vdd)


def attempt(folder, item, vdd, corner_name):
    """Figures of a case, or the error that stopped it."""
    try:
        return simulate(folder, item, vdd, corner_name)
    except (SimulationError, MeasurementError) as error:
        return error


def main():
    settings = corner()
    folder = workdir()
    vdd = settings["vdd"]
    table = cases(settings["name"])

    # Two ngspice runs at a time on the shared machine
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda item: attempt(folder, item, vdd, settings["name"]), table))

    total_error = 0
    power_uw = None
    failed = []
    for (case, select, frequency, _), result in zip(table, results):
        if isinstance(result, Exception):
            print(f"{case} not measured: {result}", file=sys.stderr, flush=True)
            failed.append(case)
            continue
        ratio, error, power = result
        figure(case, ratio)
        total_error += error
        if MODULUS[select] == POWER_MODULUS and frequency == POWER_FREQUENCY:
            power_uw = power * 1e6
    if not failed:
        figure("count_error", total_error)
    if power_uw is not None:
        figure("power_uw", power_uw)
    if failed:
        raise SimulationError(f"count_error needs every case, and {', '.join(failed)} failed")
    if power_uw is None:
        raise SimulationError("no N = 18 case at 4.5 GHz for power")


if __name__ == "__main__":
    try:
        main()
    finally:
        cpu_figure()
