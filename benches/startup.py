"""Start-up bench: supply ramps with no initial condition, and a ring latched in phase, released by start."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from maklink import charge, mismatch, spice, startup, waveform  # noqa: E402

# The controller holds band 8 from reset until the search, and forces vctrl to the mid tap.
BAND = 8
EDGE = 20e-12
TAP_OHMS = 250

# Ramps from 0 V: 0.1 ns is faster than the ring nodes and the rail can follow, 1 ns is about
# the rail's own settling, and 3 ns is slow enough that the ring tracks its DC state. Slower ramps
# cost CPU and add nothing, since start holds the ring until the release. Start is released 64 ns
# after the ramp, when the controller's BIAS wait (16 cycles of clk_ref) ends, because reset holds
# start high through the ramp. The regulator needs about 20 to 40 ns to bring its filtered
# reference and vring up, so an earlier release is not a case the part meets (failure note
# "Start-up bench: the regulator's reference after a supply ramp"). vctrl lags the fast ramps,
# because C1 charges through the force switch.
RAMPS = {"ramp0p1": 0.1e-9, "ramp1": 1e-9, "ramp3": 3e-9}
SEEDS = (1, 2)
MISMATCH_CELLS = ("vreg", "vco")
RELEASE_AFTER_RAMP = 64e-9

# latched case: in phase for 0.2 ns with start low, then a 0.4 ns start pulse
LATCHED_PULSE = (0.2e-9, 0.6e-9)

# The operating point holds every ring node in the in-phase state and vring near its level.
# With a1 and b1 alone held low, as before the regulator, it failed at tt under every solver
# setting, and without vring held it still failed at ss_cold. Holding vring leaves the
# reference a few mV off for the 0.5 us of its filter. At tt that put vring 2.9 mV and the
# ring 1.5 % above the run without the hold, which does not matter to this case.
IN_PHASE_LOW = ("a1", "b1", "a3", "b3")
IN_PHASE_HIGH = ("a2", "b2", "a4", "b4")
RING_HIGH = 0.45

# a case fails without steady oscillation at out this long after the release
LIMIT = 3e-9

# A run that loses its time step goes again at the finer step. At 4 ps most cases lost it at tt
# and ff_hot, and at ff_cold every case lost it at 3 ps soon after the release, as the VCO
# bench's fast bands do (failure note "Start-up bench: time step, cut, operating point and
# CPU").
MAX_STEP = {"ff_cold": "2p"}
DEFAULT_STEP = "3p"
RETRY_STEP = {"ff_cold": "1.5p"}
DEFAULT_RETRY_STEP = "2p"
SAVED = ["v(out)", "v(vring)"]
POLL_SECONDS = 0.25


def supplies(ramp, vdd):
    if ramp is None:
        return f"vsupply vdd 0 {vdd}\nvbench vddb 0 {vdd}\nvtap_source tap_source 0 {vdd / 2:.4f}\n"
    return (f"vsupply vdd 0 pwl(0 0 {ramp:.4g} {vdd})\nvbench vddb 0 pwl(0 0 {ramp:.4g} {vdd})\n"
            f"vtap_source tap_source 0 pwl(0 0 {ramp:.4g} {vdd / 2:.4f})\n")


def start_drive(rise, fall, high):
    """Input of the kit inverter that drives start: low (start high) from RISE to FALL, and
    HIGH after it, which is the supply at that time."""
    points = [(0, high), (rise, high), (rise + EDGE, 0)] if rise > 0 else [(0, 0)]
    points += [(fall, 0), (fall + EDGE, high)]
    return "vstart_drive start_n 0 pwl(" + " ".join(f"{time:.4g} {level:.4g}" for time, level in points) + ")"


def deck(title, netlist, ramp, release, start_rise, stop, vdd, initial, step, options=""):
    bits = "\n".join(f"xband{bit} 0 vddb band{bit} " + ("TIEHIx1_ASAP7_75t_R" if BAND >> bit & 1 else "TIELOx1_ASAP7_75t_R")
                     for bit in range(4))
    return f"""maklink start-up, {title}
.include {spice.header()}
.include {netlist}
{supplies(ramp, vdd)}
* band, divider select, DCC enable and the filter's force switches from tie cells
{bits}
xhigh 0 vddb high TIEHIx1_ASAP7_75t_R
xlow 0 vddb low TIELOx1_ASAP7_75t_R

* vctrl held at the mid tap through the filter's force switches, as in BIAS
rtap tap_source vtap {TAP_OHMS}
xfilter vdd 0 vctrl vtap high low filter

* start from the controller through a kit inverter
{start_drive(start_rise, release, vdd * min(1, release / ramp) if ramp else vdd)}
xstart 0 vddb start_n start INVx1_ASAP7_75t_R

* ring supply, enabled by a tie cell, and the ring on it
xvreg vdd 0 vctrl high start vring vreg
xvco vdd 0 vring band0 band1 band2 band3 out outb start vco

* next stages as in the loop
xdiv vdd 0 out low high cnt_clk fb div
xdcc vdd 0 outb high clk_out dcc_out dcc
xoutbuf vdd 0 dcc_out clk_out outbuf
xcount 0 vddb cnt_clk cnt_clk_load INVx1_ASAP7_75t_R
cw_out out 0 {{1e-15*wire_scale}}
cw_outb outb 0 {{1e-15*wire_scale}}
cw_start start 0 {{1e-15*wire_scale}}
cw_vctrl vctrl 0 {{3e-15*wire_scale}}
cw_vring vring 0 {{3e-15*wire_scale}}
cw_cnt cnt_clk 0 {{1e-15*wire_scale}}
cw_dcc dcc_out 0 {{1e-15*wire_scale}}
cw_clk clk_out 0 {{1e-15*wire_scale}}
cw_fb fb 0 {{1e-15*wire_scale}}
cpin clk_out 0 50f
{initial}

.option method=trap rshunt=1e9 {options}
.save {" ".join(SAVED)}
.tran 1p {stop:.4g} 0 {step}
.end
"""


def latched_state(vdd):
    """Initial condition of the in-phase ring and the regulator's nodeset."""
    held = [f"v(xvco.{node})=0" for node in IN_PHASE_LOW]
    held += [f"v({node})={RING_HIGH}" for node in [f"xvco.{name}" for name in IN_PHASE_HIGH] + ["vring"]]
    return ".ic " + " ".join(held) + "\n" + spice.regulator_nodeset("xvreg", "vring", vdd)


def cases(group, vdd):
    """(name, seed, ramp, release, start rise, initial conditions) of the ramps or of the latched
    start."""
    if group == "latched":
        held = latched_state(vdd)
        return [("latched", None, None, LATCHED_PULSE[1], LATCHED_PULSE[0], held)]
    listed = []
    for name, ramp in RAMPS.items():
        release = ramp + RELEASE_AFTER_RAMP
        for seed in SEEDS:
            listed.append((f"{name}_s{seed}", seed, ramp, release, 0.0, ""))
    return listed


def run_case(case, netlists, vdd, folder, corner_name):
    """The case's name, the time from the release of start to the first steady cycle at out, that
    cycle (both None when the ring did not oscillate steadily within LIMIT), and vring at the
    release and over that cycle, or at the end of a run without one."""
    name, seed, ramp, release, start_rise, initial = case
    netlist = netlists[seed]
    stop = release + LIMIT
    title = f"{name}, band {BAND}, start released at {release * 1e9:.3g} ns"

    # the run stops at the first point past the edge that closes the steady cycles
    def cut(time, columns):
        found = startup.first_steady_cycle(time, columns["v(out)"], vdd / 2, release)
        return None if found is None else float(time[np.searchsorted(time, found.end)])

    step = MAX_STEP.get(corner_name, DEFAULT_STEP)
    finer = RETRY_STEP.get(corner_name, DEFAULT_RETRY_STEP)
    errors = []
    for index, options in enumerate(spice.SOLVER_OPTIONS):
        def attempt(run_name, limit):
            body = deck(title, netlist, ramp, release, start_rise, stop, vdd, initial, limit, options)
            return spice.run_cut(run_name, body, SAVED, cut, folder, poll_seconds=POLL_SECONDS)

        try:
            time, columns, _ = spice.retry_at_finer_step(f"startup_{name}" + (f"_solver{index}" if index else ""),
                                                        attempt, step, finer)
        except spice.OperatingPointLost as error:
            errors.append(f"[{options or 'defaults'}] {str(error).splitlines()[0]}")
            continue
        if errors:
            spice.say(f"{name}: operating point solved with {options or 'the default settings'}, after {'; '.join(errors)}")
        break
    else:
        raise spice.SimulationError(f"{name}: no solver settings solved the operating point: " + "; ".join(errors))

    found = startup.first_steady_cycle(time, columns["v(out)"], vdd / 2, release)
    rail = {"release": float(np.interp(release, time, columns["v(vring)"]))}
    if found is None:
        rail["end"] = float(columns["v(vring)"][-1])
        return name, None, None, rail
    rail["steady"] = charge.mean_level(time, columns["v(vring)"], found.first, found.first + found.period)
    return name, found.first - release, found, rail


def main(group):
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = spice.workdir()
    failed_runs = []
    netlists = {seed: mismatch.mismatch_netlist(seed, MISMATCH_CELLS, folder=folder) for seed in SEEDS}
    netlists[None] = os.environ["SIGNOFF_NETLIST"]

    def guarded(case):
        try:
            return run_case(case, netlists, vdd, folder, corner["name"])
        except (spice.SimulationError, waveform.MeasurementError) as error:
            failed_runs.append(f"{case[0]}: {error}")
            return case[0], None, None, None

    with ThreadPoolExecutor(max_workers=spice.pool_size(2)) as pool:
        results = list(pool.map(guarded, cases(group, vdd)))

    delays = {}
    for name, delay, found, rail in results:
        if any(line.startswith(f"{name}:") for line in failed_runs):
            continue
        delays[name] = delay
        spice.figure(f"{name}_vring_release_mv", rail["release"] * 1e3)
        if delay is None:
            print(f"{name}: no steady oscillation at out within {LIMIT * 1e9:.3g} ns of the release, "
                  f"vring {rail['end'] * 1e3:.1f} mV at the end of the run")
        else:
            spice.figure(f"{name}_start_ns", delay * 1e9)
            spice.figure(f"{name}_f_ghz", 1e-9 / found.period)
            spice.figure(f"{name}_vring_mv", rail["steady"] * 1e3)

    if failed_runs:
        for line in failed_runs:
            print(f"simulation failed, {line}")
        spice.cpu_figure()
        sys.exit(1)

    failures, longest = startup.worst(delays)
    spice.figure("failures", failures)
    if longest is None:
        print("start_worst_ns: no case started")
    else:
        spice.figure("start_worst_ns", longest * 1e9)


# The latched start is a bench of its own, so that a fault of the start-up path reruns one
# short case at each corner.
GROUPS = ("ramps", "latched")

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in GROUPS:
        sys.exit(f"usage: startup.py {'|'.join(GROUPS)}")
    main(sys.argv[1])
    spice.cpu_figure()
