"""Reference spur from the ripple on vctrl, and the seeded cell copies of the spur bench."""

import math
import re
from pathlib import Path

import numpy as np

from maklink import mismatch
from maklink.waveform import MeasurementError, _check, crossings

# The simulator's largest step must stay well under a period for the resampled waveform to
# hold the pulses' shape.
COARSEST_STEP = 1 / 50


def resample(time, value, start, period, cycles, points=2000):
    """VALUE on a uniform grid of POINTS a period over CYCLES whole periods from START, both
    ends included. Raises when the window is not inside the waveform or the waveform is
    sampled too sparsely in it."""
    time, value = _check(time, value)
    if cycles < 1 or period <= 0 or points < 16:
        raise MeasurementError("need at least one period of positive length and 16 points in it")
    stop = start + cycles * period
    if not (time[0] <= start and stop <= time[-1] * (1 + 1e-12)):
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    steps = np.diff(np.concatenate(([start], time[inside], [stop])))
    if steps.max() > COARSEST_STEP * period:
        raise MeasurementError(f"waveform has a step of {steps.max():.3g} s in a window of {period:.3g} s periods")
    grid = start + np.arange(cycles * points + 1) * (period / points)
    return grid, np.interp(grid, time, value)


def ripple_amplitude(time, value, period):
    """Amplitude of the component of VALUE at 1/PERIOD, after the straight line through its
    samples at the period boundaries is removed.

    TIME must be uniform and span whole periods, ends included. Over whole periods a periodic
    waveform takes the same value at every boundary, so that line is exactly the drift, and it
    leaves the harmonics alone. A least-squares line over all samples would take part of the
    fundamental with it.
    """
    time, value = _check(time, value)
    step = np.diff(time)
    if np.ptp(step) > 1e-6 * step.mean():
        raise MeasurementError("samples are not uniform in time")
    points = period / step.mean()
    cycles = (time.size - 1) / points
    if abs(points - round(points)) > 1e-6 * points or round(points) < 16:
        raise MeasurementError(f"a period of {period:.4g} s is not a whole number of 16 or more samples")
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasurementError(f"samples span {cycles:.4g} periods, not a whole number")
    points, cycles = round(points), round(cycles)

    # drift through the period boundaries
    bounds = np.arange(cycles + 1) * points
    if cycles == 1:
        slope = (value[-1] - value[0]) / (time[-1] - time[0])
    else:
        slope = np.polyfit(time[bounds], value[bounds], 1)[0]
    detrended = value - slope * (time - time[0])

    # fundamental over whole periods, the repeated end sample left out
    phase = 2 * np.pi * (time[:-1] - time[0]) / period
    tone = 2 * np.mean(detrended[:-1] * np.exp(-1j * phase))
    return float(abs(tone))


def leading_frequency(time, value, level, start, periods=2):
    """Frequency (Hz) over the first PERIODS whole periods of VALUE, from its rising crossings
    of LEVEL at or after START. Raises when the waveform holds fewer."""
    rises = crossings(time, value, level, "rise")
    rises = rises[rises >= start]
    if periods < 1 or rises.size < periods + 1:
        raise MeasurementError(f"{max(rises.size - 1, 0)} whole periods after {start:.4g} s, {periods} needed")
    return periods / (rises[periods] - rises[0])


def spur_dbc(amplitude, kvco, reference_hz):
    """Sideband of narrow-band FM, 20 lg(A |Kvco| / (2 wref)), with KVCO in rad/s/V."""
    if not (math.isfinite(amplitude) and math.isfinite(kvco) and amplitude > 0 and kvco != 0 and reference_hz > 0):
        raise MeasurementError(f"no spur from an amplitude of {amplitude} V and a gain of {kvco} rad/s/V")
    return 20 * math.log10(amplitude * abs(kvco) / (2 * 2 * math.pi * reference_hz))


def worst(cases, key="spur_dbc", magnitude=False):
    """The case with the highest KEY, or with the largest KEY in magnitude. Raises on no cases
    or a value that is not a number."""
    if not cases:
        raise MeasurementError("no cases to pick the worst from")
    values = [case.get(key) for case in cases]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MeasurementError(f"{key} of {values} is not a number in every case")
    return cases[int(np.argmax(np.abs(values) if magnitude else values))]


def zero_charge_offset(charge, slope_late, slope_early):
    """Feedback delay after the reference (s) that cancels a net CHARGE into vctrl a cycle.

    The net charge is linear in the delay on each side of zero, with SLOPE_LATE (C/s) for a
    late feedback edge and SLOPE_EARLY for an early one, because a different half of the pump
    runs longer on each side.
    """
    if not (slope_late * slope_early > 0 and math.isfinite(charge)):
        raise MeasurementError(f"charge slopes of {slope_late} and {slope_early} C/s do not share a sign")
    delay = -charge / slope_late
    return delay if delay >= 0 else -charge / slope_early


def static_error(offset, charge_left, slope_late, slope_early):
    """Feedback delay after the reference (s) at which a whole period's net charge is zero.

    OFFSET cancels the first edge pair's charge, and CHARGE_LEFT is what the lock run still
    puts into vctrl over a whole period at that offset: the leakage between the pulses and the
    change from the first pair to a settled one. The slope of OFFSET's own side moves it on.
    """
    values = (offset, charge_left, slope_late, slope_early)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MeasurementError(f"no static error from {values}")
    slope = slope_late if offset >= 0 else slope_early
    if not (slope_late * slope_early > 0):
        raise MeasurementError(f"charge slopes of {slope_late} and {slope_early} C/s do not share a sign")
    return offset - charge_left / slope


# ---------------------------------------------------------------------------
# seeded copies of cells, for many seeds in one deck


def seeded_name(cell, seed):
    """Subcircuit name of CELL for SEED; None gives the nominal cell."""
    return cell if seed is None else f"{cell}_s{seed}"


def rename_subcircuits(text, cells, seed):
    """The .subckt blocks of CELLS in TEXT, each renamed for SEED. Raises when one is missing."""
    found = {}
    for cell in cells:
        block = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*$", text,
                          re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not block:
            raise MeasurementError(f"no subcircuit {cell} in the netlist")
        body = block.group(0)
        body = re.sub(rf"^(\.subckt\s+){re.escape(cell)}\b", rf"\g<1>{seeded_name(cell, seed)}", body,
                      flags=re.IGNORECASE)
        found[cell] = re.sub(r"^(\.ends)\b.*$", rf"\1 {seeded_name(cell, seed)}", body,
                             flags=re.MULTILINE | re.IGNORECASE)
    return "\n".join(found[cell] for cell in cells)


def seeded_cells(seeds, cells, folder):
    """One file of CELLS for each of SEEDS, with that seed's threshold shifts (as
    mismatch.mismatch_netlist draws them) and names from seeded_name."""
    blocks = []
    for seed in seeds:
        path = mismatch.mismatch_netlist(seed, cells, folder=folder)
        blocks.append(rename_subcircuits(path.read_text(), cells, seed))
    target = Path(folder) / "seeded_cells.spice"
    target.write_text("* generated by maklink.spur.seeded_cells\n" + "\n\n".join(blocks) + "\n")
    return target
