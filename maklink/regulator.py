"""Measurements of the ring supply regulator: rail settling, loop margin, rejection and dropout."""

import math
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from maklink import charge, jitter
from maklink.waveform import MeasurementError


class Settled(NamedTuple):
    start: float
    end: float
    level: float


class Margin(NamedTuple):
    dc_gain_db: float
    unity_hz: float
    margin_deg: float


def _vectors(x, y, what):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise MeasurementError(f"{what} must be vectors of one length, two points or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError(f"{what} have non-finite points")
    return x, y


def _frequency_grid(frequencies, values, what):
    frequencies, values = _vectors(frequencies, values, what)
    if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise MeasurementError(f"{what}: frequencies must be positive and increasing")
    return frequencies, values


# rail settling


def first_settled(time, value, edges, periods, windows, tolerance):
    """The first WINDOWS windows in a row, each PERIODS whole periods long and starting one edge
    after the last, whose means of VALUE lie within TOLERANCE of one another, with the span they
    cover and the mean over it. None when there is no such run.

    Windows of two periods take out the divider's alternate-period load on the ring."""
    edges = np.asarray(edges, dtype=float)
    if windows < 2 or periods < 1 or tolerance <= 0:
        raise MeasurementError("settling needs two or more windows of a period or more and a positive tolerance")
    if edges.ndim != 1 or np.any(np.diff(edges) <= 0):
        raise MeasurementError("edges must be increasing times")
    if edges.size < windows + periods:
        return None
    means = np.array([charge.mean_level(time, value, edges[index], edges[index + periods])
                      for index in range(edges.size - periods)])
    for index in range(means.size - windows + 1):
        if np.ptp(means[index:index + windows]) <= tolerance:
            begin, end = float(edges[index]), float(edges[index + windows - 1 + periods])
            return Settled(begin, end, charge.mean_level(time, value, begin, end))
    return None


def last_settled(time, value, edges, periods, windows, tolerance, before):
    """The last WINDOWS windows that end by BEFORE, counted as first_settled counts them, or None
    when their means spread by more than TOLERANCE or there are too few of them."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges <= before]
    if edges.size < windows + periods:
        return None
    return first_settled(time, value, edges[-(windows + periods):], periods, windows, tolerance)


def moving_average(time, value, width):
    """Mean of VALUE over WIDTH centred on each time point at least WIDTH/2 from either end."""
    time, value = _vectors(time, value, "time and value")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    if not 0 < width < time[-1] - time[0]:
        raise MeasurementError(f"an average over {width:.4g} s does not fit the waveform")
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))))
    inside = (time >= time[0] + width / 2) & (time <= time[-1] - width / 2)
    centre = time[inside]
    upper = np.interp(centre + width / 2, time, integral)
    lower = np.interp(centre - width / 2, time, integral)
    return centre, (upper - lower) / width


def settle_time(time, value, level, tolerance, start, end):
    """Time from START until VALUE last leaves LEVEL +- TOLERANCE before END, or None when it
    is still outside at END. Zero when it never leaves."""
    time, value = _vectors(time, value, "time and value")
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"no points between {start:.4g} and {end:.4g} s")
    window_time, window_value = time[inside], value[inside]
    outside = np.abs(window_value - level) > tolerance
    if outside[-1]:
        return None
    if not outside.any():
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    before, after = window_value[last] - level, window_value[last + 1] - level
    edge = math.copysign(tolerance, before)
    share = (before - edge) / (before - after)
    return float(window_time[last] + share * (window_time[last + 1] - window_time[last]) - start)


def peak_deviation(time, value, level, start, end):
    """Largest distance of VALUE from LEVEL between START and END."""
    time, value = _vectors(time, value, "time and value")
    inside = (time >= start) & (time <= end)
    if not inside.any():
        raise MeasurementError(f"no points between {start:.4g} and {end:.4g} s")
    return float(np.max(np.abs(value[inside] - level)))


# loads


def extremes(currents):
    """Keys of the least and the greatest value of a {point: current} map."""
    if len(currents) < 2:
        raise MeasurementError("need two or more load points")
    if not all(np.isfinite(value) for value in currents.values()):
        raise MeasurementError("a load current is not finite")
    return min(currents, key=currents.get), max(currents, key=currents.get)


def conductance(first, second):
    """dI/dV between two (volts, amps) points."""
    (v1, i1), (v2, i2) = first, second
    if not all(math.isfinite(x) for x in (v1, i1, v2, i2)):
        raise MeasurementError("a load point is not finite")
    if abs(v1 - v2) < 1e-6:
        raise MeasurementError(f"the two points sit at one voltage ({v1:.6g} V)")
    return (i1 - i2) / (v1 - v2)


# frequency responses


def loop_margin(frequencies, loop):
    """DC gain, crossover and phase margin of a loop gain that is positive at low frequency.

    The margin is 180 degrees plus the phase, unwrapped from the lowest frequency, taken at every
    unity crossing, and the least of them is returned with the highest crossing."""
    frequencies, loop = _frequency_grid(frequencies, np.asarray(loop, dtype=complex), "loop gain")
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 90:
        raise MeasurementError(f"the loop gain has a phase of {phase[0]:.1f} degrees at "
                               f"{frequencies[0]:.4g} Hz, so its feedback is positive there")
    if magnitude[0] <= 1:
        raise MeasurementError(f"the loop gain is {magnitude[0]:.3g} at {frequencies[0]:.4g} Hz, not above 1")
    above = magnitude > 1
    index = np.nonzero(above[:-1] != above[1:])[0]
    if above[-1]:
        raise MeasurementError(f"the loop gain is above 1 at {frequencies[-1]:.4g} Hz, the end of the sweep")
    log_f = np.log10(frequencies)
    log_m = np.log10(magnitude)
    share = (0 - log_m[index]) / (log_m[index + 1] - log_m[index])
    crossing = log_f[index] + share * (log_f[index + 1] - log_f[index])
    margins = 180 + phase[index] + share * (phase[index + 1] - phase[index])
    return Margin(float(20 * log_m[0]), float(10 ** crossing[-1]), float(np.min(margins)))


def rejection_db(gain):
    """Rejection in dB (positive where the rail moves less than the supply) of a complex gain."""
    gain = np.abs(np.asarray(gain, dtype=complex))
    if np.any(gain <= 0) or not np.all(np.isfinite(gain)):
        raise MeasurementError("the supply gain must be finite and non-zero")
    return -20 * np.log10(gain)


def value_at(frequencies, values, frequency):
    """VALUES at FREQUENCY, linear in log frequency between grid points."""
    frequencies, values = _frequency_grid(frequencies, values, "frequency response")
    if not frequencies[0] * (1 - 1e-9) <= frequency <= frequencies[-1] * (1 + 1e-9):
        raise MeasurementError(f"{frequency:.4g} Hz lies outside the grid {frequencies[0]:.4g} to "
                               f"{frequencies[-1]:.4g} Hz")
    return float(np.interp(math.log10(frequency), np.log10(frequencies), values))


def least_between(frequencies, values, low, high):
    """Least of VALUES between LOW and HIGH (both ends interpolated), and its frequency."""
    frequencies, values = _frequency_grid(frequencies, values, "frequency response")
    ends = [value_at(frequencies, values, low), value_at(frequencies, values, high)]
    inside = (frequencies > low) & (frequencies < high)
    candidates = np.concatenate((ends, values[inside]))
    places = np.concatenate(([low, high], frequencies[inside]))
    index = int(np.argmin(candidates))
    return float(candidates[index]), float(places[index])


def rms_noise(frequencies, density, low=jitter.BAND_LOW_HZ, high=jitter.BAND_HIGH_HZ):
    """rms (V) of an output noise density (V/sqrt(Hz)) over LOW to HIGH."""
    return math.sqrt(jitter.integrate(frequencies, np.asarray(density, dtype=float) ** 2, low, high))


def zero_crossing(levels, values, near):
    """The level, straight between samples, where VALUES changes sign closest to NEAR."""
    levels, values = _vectors(levels, values, "levels and values")
    order = np.argsort(levels)
    levels, values = levels[order], values[order]
    if np.any(np.diff(levels) <= 0):
        raise MeasurementError("the levels repeat")
    exact = levels[values == 0]
    index = np.nonzero(np.sign(values[:-1]) * np.sign(values[1:]) < 0)[0]
    found = list(exact) + [float(levels[k] - values[k] * (levels[k + 1] - levels[k]) / (values[k + 1] - values[k]))
                           for k in index]
    if not found:
        raise MeasurementError(f"the values keep one sign from {levels[0]:.4g} to {levels[-1]:.4g}")
    return float(min(found, key=lambda level: abs(level - near)))


# dropout


def dropout_supply(supplies, rails, nominal, share=0.01):
    """The supply at which the rail has fallen by SHARE below its value at NOMINAL, going down
    from NOMINAL through a sweep given in either order."""
    supplies, rails = _vectors(supplies, rails, "supplies and rails")
    order = np.argsort(supplies)[::-1]
    supplies, rails = supplies[order], rails[order]
    if np.any(np.diff(supplies) >= 0):
        raise MeasurementError("the sweep repeats a supply")
    if not supplies[-1] <= nominal <= supplies[0]:
        raise MeasurementError(f"the sweep {supplies[-1]:.4g} to {supplies[0]:.4g} V does not hold {nominal:.4g} V")
    target = (1 - share) * np.interp(nominal, supplies[::-1], rails[::-1])
    below = np.nonzero((supplies < nominal) & (rails < target))[0]
    if below.size == 0:
        raise MeasurementError(f"the rail stays within {share:.1%} of its nominal value down to {supplies[-1]:.4g} V")
    index = int(below[0])
    upper_supply = nominal if index == 0 or supplies[index - 1] > nominal else supplies[index - 1]
    upper_rail = np.interp(upper_supply, supplies[::-1], rails[::-1])
    share_of_step = (upper_rail - target) / (upper_rail - rails[index])
    return float(upper_supply + share_of_step * (supplies[index] - upper_supply))


# netlist and tables


def break_loop(netlist, cell="vreg", net="gate"):
    """A copy of subckt CELL from NETLIST, named CELL_loop, whose one MOS gate on NET moves to
    NET_loop. Both nets become its last two ports, so a deck can close the loop through a probe."""
    lines = netlist.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise MeasurementError(f"the netlist has {len(starts)} subckts {cell}, not one")
    ends = [index for index in range(starts[0] + 1, len(lines)) if re.match(r"\.ends\b", lines[index], re.IGNORECASE)]
    if not ends:
        raise MeasurementError(f"subckt {cell} has no .ends")
    body = lines[starts[0] + 1:ends[0]]
    gates = [index for index, line in enumerate(body)
             if re.match(r"[mn]\S*\s", line, re.IGNORECASE) and len(line.split()) > 2 and line.split()[2] == net]
    if len(gates) != 1:
        raise MeasurementError(f"subckt {cell} has {len(gates)} MOS gates on {net}, not one")
    if any(line.startswith("+") for line in body):
        raise MeasurementError(f"subckt {cell} has continuation lines, which the loop break does not follow")
    words = body[gates[0]].split(" ")
    position = [index for index, word in enumerate(words) if word][2]
    words[position] = f"{net}_loop"
    body[gates[0]] = " ".join(words)
    header = re.sub(rf"^\.subckt\s+{cell}\s", f".subckt {cell}_loop ", lines[starts[0]], flags=re.IGNORECASE)
    return "\n".join([f"{header} {net} {net}_loop", *body, f".ends {cell}_loop"]) + "\n"


def internal_nets(netlist, cell="vreg"):
    """The nets of subckt CELL that are not its ports, in the order they first appear."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    starts = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise MeasurementError(f"the netlist has {len(starts)} subckts {cell}, not one")
    ports = set(lines[starts[0]].split()[2:])
    nets = []
    for line in lines[starts[0] + 1:]:
        if re.match(r"\.ends\b", line, re.IGNORECASE):
            break
        words = line.split("$")[0].split()
        if not words or words[0][0] in "*.+":
            continue
        count = {"m": 4, "n": 4, "r": 2, "c": 2, "l": 2}.get(words[0][0].lower())
        if count is None or len(words) < count + 2:
            raise MeasurementError(f"subckt {cell} has a line the net list does not read: {line}")
        for net in words[1:count + 1]:
            if net not in ports and net not in nets:
                nets.append(net)
    else:
        raise MeasurementError(f"subckt {cell} has no .ends")
    return nets


def probe_loop_gain(out_voltage, in_voltage, probe_current):
    """Loop gain at a break from node out to node in by Middlebrook's double injection.

    A probe source (+ at in) closes the break. OUT_VOLTAGE and IN_VOLTAGE come from the run in
    which that source carries 1 V of AC, and PROBE_CURRENT (into its + end) from the run in which
    it carries none and 1 A is injected into in. The gain is positive for negative feedback."""
    out_voltage, in_voltage, probe_current = (np.asarray(x, dtype=complex) for x in
                                              (out_voltage, in_voltage, probe_current))
    if not out_voltage.shape == in_voltage.shape == probe_current.shape:
        raise MeasurementError("the probe runs must have one length")
    if not all(np.all(np.isfinite(x)) for x in (out_voltage, in_voltage, probe_current)):
        raise MeasurementError("the probe runs have non-finite points")
    if np.any(in_voltage == 0) or np.any(probe_current == 1):
        raise MeasurementError("the probe runs have a point where the break carries no signal")
    voltage_gain = -out_voltage / in_voltage
    current_gain = probe_current / (1 - probe_current)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def read_ascii_raw(path):
    """Names and values (points by vectors) of a real ngspice raw file written with filetype=ascii."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing raw file {path}")
    text = path.read_text(errors="replace")
    count = re.search(r"^No\. Variables:\s*(\d+)", text, re.MULTILINE)
    points = re.search(r"^No\. Points:\s*(\d+)", text, re.MULTILINE)
    if not count or not points or "\nVariables:\n" not in text or "\nValues:\n" not in text:
        raise MeasurementError(f"{path} is not an ASCII raw file")
    count, points = int(count.group(1)), int(points.group(1))
    head, values = text.split("\nValues:\n", 1)
    names = re.findall(r"^\t\d+\t(\S+)\t", head.split("\nVariables:\n", 1)[1] + "\n", re.MULTILINE)
    if len(names) != count:
        raise MeasurementError(f"{path} lists {len(names)} of {count} variables")
    try:
        numbers = np.array([float(word) for word in values.split()], dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path} has a garbled value") from error
    if points < 1 or numbers.size != points * (count + 1):
        raise MeasurementError(f"{path} holds {numbers.size} numbers, expected {points * (count + 1)}")
    data = numbers.reshape(points, count + 1)
    if np.any(data[:, 0] != np.arange(points)) or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} has its points out of order or not finite")
    return names, data[:, 1:]


def read_table(path, names):
    """The scale and NAMES columns of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames. The scale may run either way but must be strictly monotonic."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing table {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"table {path} has fewer than two rows")
    head = lines[0].split()
    if head[1:] != list(names):
        raise MeasurementError(f"table {path} has columns {head}, expected a scale and {list(names)}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"table {path} has a garbled line") from error
    if data.ndim != 2 or data.shape[1] != len(head):
        raise MeasurementError(f"table {path} has ragged rows")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"table {path} has non-finite values")
    step = np.diff(data[:, 0])
    if not (np.all(step > 0) or np.all(step < 0)):
        raise MeasurementError(f"table {path} has a scale that is not monotonic")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}
