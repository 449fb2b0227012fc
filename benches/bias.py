"""Bias and filter bench."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from maklink.spice import SimulationError, corner, figure, preamble, read_wrdata, run, workdir, wrdata_lines  # noqa: E402
from maklink.waveform import crossings  # noqa: E402

UNIT = 2.8e-6
CODES = (20, 36, 57)
OUTPUTS = (0.3, 0.35, 0.45)
TAPS = (1, 2, 3)
LEVEL = {0: "low", 1: "high"}


def wire(net, femto):
    return f"cw_{net} {net} vss {femto}e-15"


def bias_instance(name, code, force_code, supply="vdd", vf1=None):
    """A bias block with its code and force bits from its own tie cells, and its next-stage wire loads."""
    icp = " ".join(f"{name}_{LEVEL[(code >> bit) & 1]}" for bit in range(6))
    vf0 = f"{name}_{LEVEL[force_code & 1]}"
    vf1 = vf1 or f"{name}_{LEVEL[(force_code >> 1) & 1]}"
    outputs = f"{name}_ibias {name}_vtap {name}_force {name}_forceb"
    return [
        f"x{name}_high vss vdd {name}_high TIEHIx1_ASAP7_75t_R",
        f"x{name}_low vss vdd {name}_low TIELOx1_ASAP7_75t_R",
        f"x{name} {supply} vss {icp} {vf0} {vf1} {outputs} bias",
        f"vmeter_{name} out {name}_ibias 0",
        wire(f"{name}_ibias", 3),
        wire(f"{name}_vtap", 1),
        wire(f"{name}_force", 1),
        wire(f"{name}_forceb", 1),
    ]


def deck(title, body, control):
    # The DAC output sits on a 0.35 V source standing in for the pump's NMOS diode.
    # rshunt gives every node 100 GOhm to ground and itl1 lets Newton run longer before gmin
    # stepping. Without them the operating point at ss_cold and ff_cold ran to NaN on nodes held
    # only by leakage (tie cell internals, off stacks). The shunts move no current by more than 7 pA.
    return "\n".join(
        [title, preamble(), "vsupply vdd 0 {vdd}", "vground vss 0 0", "vout out vss 0.35", *body,
         ".option method=trap rshunt=1e11 itl1=300", ".control", *control, ".endc", ".end"]
    )


def dac_run(folder):
    body = []
    for code in CODES:
        # A supply ammeter on each DAC, so the idle power is read from code 36 alone
        body.append(f"vsupply_{code} vdd vdd_{code} 0")
        body += bias_instance(f"dac{code}", code, 0, supply=f"vdd_{code}")
    vectors = [f"i(vmeter_dac{code})" for code in CODES] + ["i(vsupply_36)"]
    run("dac", deck("bias dac", body, ["dc vout 0.3 0.45 0.05", wrdata_lines(folder / "dac.txt", vectors)]))
    sweep, columns = read_wrdata(folder / "dac.txt", vectors)

    index = {}
    for point in OUTPUTS:
        hits = np.nonzero(np.abs(sweep - point) < 1e-6)[0]
        if hits.size != 1:
            raise SimulationError(f"DAC sweep has no point at {point} V")
        index[point] = hits[0]

    # The meter current flows from the output node into the DAC, so it reads negative.
    current = {code: -columns[f"i(vmeter_dac{code})"] for code in CODES}
    supply = columns["i(vsupply_36)"][index[0.35]]
    return current, index, supply


def static_run(folder):
    body = []
    for tap in (0, *TAPS):
        name = f"tap{tap}"
        body += bias_instance(name, 36, tap)
        body.append(f"xfilter{tap} vdd vss {name}_vctrl {name}_vtap {name}_force {name}_forceb filter")
        body.append(wire(f"{name}_vctrl", 3))

    # idle leakage meter
    body += ["vhold hold vss 0.2", "vleak hold tap0_vctrl 0"]

    vectors = [f"v(tap{tap}_vtap)" for tap in TAPS] + ["i(vleak)"]
    run("static", deck("bias taps and leakage", body, ["dc vhold 0.2 0.5 0.3", wrdata_lines(folder / "static.txt", vectors)]))
    sweep, columns = read_wrdata(folder / "static.txt", vectors)
    if sweep.size != 2 or np.any(np.abs(sweep - [0.2, 0.5]) > 1e-6):
        raise SimulationError(f"leakage sweep gave {sweep}, expected 0.2 and 0.5 V")
    return columns


def settle_run(folder, switch=5e-9, stop=130e-9):
    # vf1 rises through 1 kOhm at the switch time, moving the force from tap 1 to tap 3. A kit
    # inverter as the driver stopped the run at its own output edge at ss_cold (time step too small).
    body = [
        f"vstep step vss pulse(0 {{vdd}} {switch:.4g} 50p 50p 1 2)",
        "rdriver step vf1 1k",
        wire("vf1", 1),
        *bias_instance("force", 36, 1, vf1="vf1"),
        "xfilter vdd vss vctrl force_vtap force_force force_forceb filter",
        wire("vctrl", 3),
    ]
    vectors = ["v(vf1)", "v(vctrl)", "v(xfilter.c1top)"]
    # A 5 ps step limit, because with 20 ps the step collapsed on the vf1 edge at ff_cold.
    # linearize puts the points on a 10 ps grid, because the solver's last two points can round to one time.
    control = [f"tran 10p {stop:.4g} 0 5p", "linearize", wrdata_lines(folder / "settle.txt", vectors)]
    run("settle", deck("bias force settling", body, control))
    return read_wrdata(folder / "settle.txt", vectors)


def settle_time(time, value, target, start, tolerance=1e-3):
    """Time from START until VALUE stays within TOLERANCE of TARGET."""
    outside = np.nonzero((time >= start) & (np.abs(value - target) > tolerance))[0]
    if outside.size == 0:
        raise SimulationError("the waveform never left the settling band, so the step did not happen")
    if outside[-1] == time.size - 1:
        raise SimulationError("the waveform was not within 1 mV of the tap at the end of the run")
    return time[outside[-1] + 1] - start


def main():
    folder = workdir()
    vdd = corner()["vdd"]

    current, index, supply = dac_run(folder)
    figure("ibias_c36_ua", current[36][index[0.35]] * 1e6)

    # The unit follows vdd/Rref by design, so the error at a corner is taken against that scaled unit.
    unit = UNIT * vdd / 0.7 / corner()["res_scale"]
    errors = [(current[code][index[v]] / (code * unit) - 1) * 100 for code in CODES for v in (0.3, 0.45)]
    figure("dac_error_pct", max(errors, key=abs))

    static = static_run(folder)
    for tap in TAPS:
        figure(f"vtap_{tap}_mv", static[f"v(tap{tap}_vtap)"][0] * 1e3)

    time, wave = settle_run(folder)
    edges = crossings(time, wave["v(vf1)"], vdd / 2, "rise")
    if edges.size != 1:
        raise SimulationError(f"expected one rising edge on vf1, found {edges.size}")
    target = static["v(tap3_vtap)"][0]
    settle = max(settle_time(time, wave[node], target, edges[0]) for node in ("v(vctrl)", "v(xfilter.c1top)"))
    figure("force_settle_ns", settle * 1e9)

    figure("switch_leak_na", np.max(np.abs(static["i(vleak)"])) * 1e9)
    figure("power_uw", supply * vdd * 1e6)


if __name__ == "__main__":
    main()
