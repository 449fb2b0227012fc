"""Reference spur bench: vctrl ripple at lock over eight seeds, with the VCO's gain at the same vctrl."""

import sys
import traceback
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from maklink import charge, fit, spice, spur  # noqa: E402

PERIOD = fit.PERIOD
REFERENCE_HZ = fit.REFERENCE_HZ
SEEDS = range(1, 9)
MISMATCH_CELLS = ("pfd", "cp", "bias")
VCTRL = [0.24, 0.46]
CODE = fit.OFFSET_CODE

# Band that puts 4.5 GHz nearest each vctrl, from the model bench's loaded bands (0, 7, 15
# measured, the rest interpolated) of the clean-clone run of cd4c8f7
BANDS = {
    "tt": {0.24: 6, 0.46: 4},
    "ss_cold": {0.24: 5, 0.46: 3},
    "ss_hot": {0.24: 1, 0.46: 0},
    "ff_cold": {0.24: 10, 0.46: 8},
    "ff_hot": {0.24: 6, 0.46: 5},
}
KVCO_SPAN = 0.03
# The gain needs two whole periods after the start-up, and every band above runs at 4.2 GHz or
# more within KVCO_SPAN of its vctrl, so three periods of 250 ps always hold them. The band
# deck's own stop leaves four periods in the faster bands.
VCO_STOP = fit.VCO_SETTLE + 3 * 250e-12
VCO_PERIODS = 2

# Offset run: one edge pair from the operating point, whose net charge came within 2 % of the
# third pair's at tt. The slope of the charge against the offset comes from nominal cells with
# the feedback edge SLOPE_DELAY late and early.
FIRST_EDGE = 0.2e-9
CHARGE_STOP = FIRST_EDGE + 0.8e-9
SLOPE_DELAY = 4e-12
# Lock run: the first pair settles the pump and the filter, and the ripple is measured over
# the period from half a period after it, with the second pair in its middle.
RIPPLE_START = FIRST_EDGE + PERIOD / 2
# Between the pairs vctrl only relaxes through the filter (about 2 ns), and 50 ps steps there
# moved the ripple by 0.02 % at most in the cases tried.
MAX_STEP = 50e-12
CHARGE_TOLERANCE = 1e-18
# Breakpoints every 4 ps from 20 ps before to 200 ps after each measured edge pair, and every
# 10 ps around the lock run's first pair, which only settles the pump
GRID_STEP = 4e-12
SETTLE_GRID_STEP = 10e-12
GRID_BEFORE = 20e-12
GRID_AFTER = 200e-12
EDGE = 15e-12


def tag(value):
    return f"{value:.2f}".replace(".", "p")


def clock(first_edge):
    """Source whose falling edge at FIRST_EDGE gives the kit inverter's rising edge."""
    width = PERIOD / 2 - EDGE
    return f"pulse({{vdd}} 0 {first_edge:.6e} {EDGE:.0e} {EDGE:.0e} {width:.6e} {PERIOD:.6e})"


def step_grid(stop, first_step=GRID_STEP):
    """A source on a node of its own with breakpoints around each edge pair, FIRST_STEP apart
    around the first pair and GRID_STEP apart around the others.

    ngspice must land on every breakpoint and restarts at a tenth of the gap after each, so
    this holds the step well under the gap there while MAX_STEP applies between the pairs. At
    ff_hot a plain 20 ps limit read three times the ripple of a 4 ps run, because the
    truncation-error control alone let the steps grow too early in the pulse.
    """
    corners = []
    edge = FIRST_EDGE
    spacing = first_step
    while edge < stop:
        time = edge - GRID_BEFORE
        while time < min(edge + GRID_AFTER, stop):
            corners.append(time)
            time += spacing
        edge += PERIOD
        spacing = GRID_STEP
    return spice.breakpoint_source(corners)


def lock_deck(seed, vctrl, offset, stop, first_step, record, cells, rest, vdd, method="trap"):
    """One seed's PFD, pump, bias and filter, with the feedback edge OFFSET after the reference
    and vctrl free."""
    cell = lambda name: spur.seeded_name(name, seed)
    wires = "\n".join(f"cw_{node} {node} 0 {{{farads}e-15*wire_scale}}" for node, farads in (
        ("ref", 1), ("fb", 1), ("up", 1), ("upb", 1), ("dn", 1), ("dnb", 1),
        ("ibias", 3), ("vtap", 3), ("force", 1), ("forceb", 1), ("vctrl", 3)))
    held = fit.pfd_rest_state(vdd) | {"vctrl": vctrl, "xfilter.c1top": vctrl}
    guess = {name: value for name, value in rest.items() if name not in held}
    probes = ["i(vmeter)", "v(vctrl)"]
    deck = f"""maklink spur, {"nominal cells" if seed is None else f"seed {seed}"} at {vctrl} V, feedback edge {offset * 1e12:.3f} ps late
{spice.preamble()}.include {cells}
{fit._supplies()}
* reference and feedback through kit inverters
vrefsrc refsrc 0 {clock(FIRST_EDGE)}
vfbsrc fbsrc 0 {clock(FIRST_EDGE + offset)}
xrefdrv 0 vddb refsrc ref INVx1_ASAP7_75t_R
xfbdrv 0 vddb fbsrc fb INVx1_ASAP7_75t_R

xpfd vdd 0 ref fb up upb dn dnb {cell("pfd")}
xcp vdd 0 up upb dn dnb hi ibias out {cell("cp")}
xbias vdd 0 {' '.join(fit._bits(CODE, 6))} lo lo ibias vtap force forceb {cell("bias")}
xfilter vdd 0 vctrl vtap force forceb filter
vmeter out vctrl 0
{wires}

* time step
{step_grid(stop, first_step)}

* The PFD starts in reset and the filter at vctrl, as in the pump bench's charge decks. The
* rest of the pump and bias starts its search from their nominal state at rest, which saves
* the gmin stepping that took 45 % of a run's time.
{fit.ic_lines(held)}
{fit.ic_lines(guess).replace(".ic ", ".nodeset ")}
.option method={method} rshunt=1e11 itl1=300 itl2=300 chgtol={CHARGE_TOLERANCE:.0e}
.tran 1p {stop:.6e} 0 {MAX_STEP:.0e}
.control
run
{spice.wrdata_lines(record, probes)}.endc
.end
"""
    return deck, probes


def lock_run(folder, name, seed, vctrl, offset, stop, state, first_step=GRID_STEP):
    """Time, current into vctrl and vctrl of one lock deck. STATE holds the seeded cells' file,
    the nominal state at rest and vdd."""
    record = folder / f"{name}.txt"
    try:
        deck, probes = lock_deck(seed, vctrl, offset, stop, first_step, record, *state)
        spice.run(name, deck, folder)
    except spice.SimulationError as error:
        # At ff_cold trap stopped near the first edge in two of 16 cases, on a kit tie cell's
        # internal gate, which only leakage holds. Gear damps it.
        if "Timestep too small" not in str(error):
            raise
        print(f"{name}: trap stopped on a collapsed time step, so the deck runs again with gear", flush=True)
        deck, probes = lock_deck(seed, vctrl, offset, stop, first_step, record, *state, method="gear")
        spice.run(f"{name}_gear", deck, folder)
    time, columns = spice.read_wrdata(record, probes)
    return time, columns["i(vmeter)"], columns["v(vctrl)"]


def offset_charge(folder, seed, vctrl, offset, state):
    """Net charge into vctrl (C) of the first edge pair, with the feedback edge OFFSET late."""
    label = "nominal" if seed is None else f"s{seed}"
    time, current, _ = lock_run(folder, f"spur_{label}_charge_{offset * 1e12:+.0f}ps", seed, vctrl, offset, CHARGE_STOP, state)
    return charge.net_charge(time, current, 0.0, CHARGE_STOP)


def charge_slopes(folder, vctrl, state):
    """Slope of the net charge against a late and an early feedback edge (C/s), nominal cells."""
    aligned, late, early = (offset_charge(folder, None, vctrl, offset, state) for offset in (0.0, SLOPE_DELAY, -SLOPE_DELAY))
    return (late - aligned) / SLOPE_DELAY, (aligned - early) / SLOPE_DELAY


def locked_ripple(folder, seed, vctrl, offset, state):
    """Net charge (C) and ripple amplitude (V) of the measured cycle at OFFSET."""
    stop = RIPPLE_START + PERIOD + 1e-12
    time, current, vctrl_wave = lock_run(folder, f"spur_s{seed}_lock", seed, vctrl, offset, stop, state,
                                         SETTLE_GRID_STEP)
    left = charge.net_charge(time, current, RIPPLE_START, RIPPLE_START + PERIOD)
    grid, samples = spur.resample(time, vctrl_wave, RIPPLE_START, PERIOD, 1)
    return left, spur.ripple_amplitude(grid, samples, PERIOD)


def vco_deck(band, volts, vdd, records):
    """The model bench's band deck, stopped at VCO_STOP where that comes first.

    The band deck takes its stop from the band alone, so the stop is replaced in its text, and
    a deck without one such run for each point fails.
    """
    deck = fit.vco_deck(band, volts, vdd, records)
    full = f" {fit.vco_stop(band):.4g} 0 "
    if deck.count(full) != len(volts):
        raise spice.SimulationError(f"band deck has no run to {full.strip()} s for each of {len(volts)} points")
    return deck.replace(full, f" {min(VCO_STOP, fit.vco_stop(band)):.4g} 0 ")


def vco_gain(folder, band, vctrl, vdd):
    """Frequency (Hz) at VCTRL and Kvco (rad/s/V), from the frequencies KVCO_SPAN either side."""
    volts = [vctrl - KVCO_SPAN, vctrl + KVCO_SPAN]
    records = [folder / f"vco_b{band}_{k}.txt" for k in range(len(volts))]
    spice.run(f"spur_vco_b{band}", vco_deck(band, volts, vdd, records), folder)
    low, high = (spur.leading_frequency(*vco_wave(record), vdd / 2, fit.VCO_SETTLE, VCO_PERIODS)
                 for record in records)
    return (low + high) / 2, 2 * np.pi * (high - low) / (2 * KVCO_SPAN)


def vco_wave(record):
    time, columns = spice.read_wrdata(record, ["v(vco_out)"])
    return time, columns["v(vco_out)"]


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = spice.workdir()
    spice.wire_figure()
    cells = spur.seeded_cells(SEEDS, MISMATCH_CELLS, folder)
    failed = []
    cases = []
    errors = []

    for vctrl in VCTRL:
        name = tag(vctrl)
        subfolder = folder / f"v{name}"

        # VCO gain
        try:
            band = BANDS[corner["name"]][vctrl]
            frequency, kvco = vco_gain(subfolder, band, vctrl, vdd)
            spice.figure(f"band_{name}", band)
            spice.figure(f"f_{name}_ghz", frequency / 1e9)
            spice.figure(f"kvco_{name}_ghz_per_v", kvco / 2 / np.pi / 1e9)
        except (spice.SimulationError, ValueError, KeyError) as error:
            kvco = None
            failed.append(f"Kvco at {vctrl} V: {error}")

        # nominal state and charge slopes
        try:
            state = (cells, fit.rest_state(subfolder, vctrl), vdd)
            slope_late, slope_early = charge_slopes(subfolder, vctrl, state)
            spice.figure(f"slope_late_{name}_ua", slope_late * 1e6)
            spice.figure(f"slope_early_{name}_ua", slope_early * 1e6)
        except (spice.SimulationError, ValueError) as error:
            failed.append(f"charge slopes at {vctrl} V: {error}")
            continue

        # seeds
        for seed in SEEDS:
            case = f"s{seed}_{name}"
            try:
                aligned = offset_charge(subfolder, seed, vctrl, 0.0, state)
                spice.figure(f"charge_aligned_{case}_fc", aligned * 1e15)
                offset = spur.zero_charge_offset(aligned, slope_late, slope_early)
                spice.figure(f"offset_{case}_ps", offset * 1e12)
                left, ripple = locked_ripple(subfolder, seed, vctrl, offset, state)
            except (spice.SimulationError, ValueError) as problem:
                failed.append(f"seed {seed} at {vctrl} V: {problem}")
                continue
            spice.figure(f"charge_left_{case}_fc", left * 1e15)
            spice.figure(f"ripple_{case}_uv", ripple * 1e6)
            try:
                error = spur.static_error(offset, left, slope_late, slope_early) * 1e12
            except ValueError as problem:
                failed.append(f"static error of seed {seed} at {vctrl} V: {problem}")
            else:
                spice.figure(f"static_error_{case}_ps", error)
                errors.append({"seed": seed, "vctrl": vctrl, "static_error_ps": error})
            if kvco is not None:
                value = spur.spur_dbc(ripple, kvco, REFERENCE_HZ)
                spice.figure(f"spur_{case}_dbc", value)
                cases.append({"seed": seed, "vctrl": vctrl, "spur_dbc": value})

    if cases:
        worst = spur.worst(cases)
        spice.figure("worst_seed", worst["seed"])
        spice.figure("worst_vctrl_mv", worst["vctrl"] * 1e3)
        spice.figure("spur_dbc", worst["spur_dbc"])
    if errors:
        worst = spur.worst(errors, "static_error_ps", magnitude=True)
        spice.figure("static_error_worst_seed", worst["seed"])
        spice.figure("static_error_worst_vctrl_mv", worst["vctrl"] * 1e3)
        spice.figure("static_error_seeds_ps", worst["static_error_ps"])
    spice.cpu_figure()
    if failed or len(cases) != len(SEEDS) * len(VCTRL):
        for line in failed:
            print(f"not measured: {line}")
        raise spice.SimulationError(f"spur_dbc is the worst of {len(cases)} and static_error_seeds_ps of "
                                    f"{len(errors)} of {len(SEEDS) * len(VCTRL)} cases")


if __name__ == "__main__":
    try:
        main()
    except Exception:
        traceback.print_exc()
        sys.exit(1)
