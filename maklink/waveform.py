"""Edges, periods, duty cycle, phase error, lock and power from sampled waveforms."""

import numpy as np


class MeasurementError(ValueError):
    pass


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError("time and value must be vectors of one length")
    if time.size < 2:
        raise MeasurementError("waveform has fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform has non-finite points")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times where VALUE crosses LEVEL, linearly interpolated; edge is rise, fall or both."""
    time, value = _check(time, value)
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    elif edge == "both":
        index = np.nonzero(above[:-1] != above[1:])[0]
    else:
        raise MeasurementError(f"unknown edge {edge!r}")
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, start=None, cycles=None):
    """Mean frequency from rising edges after START, over the last CYCLES whole periods."""
    edges = crossings(time, value, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if cycles is not None:
        edges = edges[-(cycles + 1):]
        if edges.size < cycles + 1:
            raise MeasurementError(f"need {cycles} periods, found {max(edges.size - 1, 0)}")
    if edges.size < 2:
        raise MeasurementError("fewer than two rising edges")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty(time, value, level, start=None, cycles=None):
    """Mean high-time share of whole periods (rise to rise) after START."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if start is not None:
        rises = rises[rises >= start]
    if cycles is not None:
        rises = rises[-(cycles + 1):]
    if rises.size < 2:
        raise MeasurementError("fewer than two rising edges")
    high = []
    for begin, end in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > begin) & (falls < end)]
        if fall.size != 1:
            raise MeasurementError(f"period at {begin:.4g} s has {fall.size} falling edges")
        high.append((fall[0] - begin) / (end - begin))
    if cycles is not None and len(high) < cycles:
        raise MeasurementError(f"need {cycles} periods, found {len(high)}")
    return float(np.mean(high))


def pulse_width(time, value, level, start=None):
    """Mean width of the high pulses that begin after START (s)."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if start is not None:
        rises = rises[rises >= start]
    widths = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size:
            widths.append(after[0] - rise)
    if not widths:
        raise MeasurementError("no complete high pulse")
    return float(np.mean(widths))


def pair_edges(reference, feedback, period):
    """Signed offsets feedback minus reference, pairing each reference edge with the nearest
    feedback edge within half a period. Positive means feedback lags."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size == 0 or feedback.size == 0:
        raise MeasurementError("no edges to pair")
    offsets = []
    for edge in reference:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) > period / 2:
            raise MeasurementError(f"no feedback edge within half a period of {edge:.4g} s")
        offsets.append(nearest - edge)
    return np.array(offsets)


def phase_error(reference, feedback, period, cycles=10):
    """Mean signed reference-to-feedback offset over the last CYCLES reference edges (s).

    Positive means the feedback edge comes after the reference edge."""
    reference = np.asarray(reference, dtype=float)
    if reference.size < cycles:
        raise MeasurementError(f"need {cycles} reference edges, found {reference.size}")
    return float(np.mean(pair_edges(reference[-cycles:], feedback, period)))


def locked(reference, feedback, period, cycles=10, window=20e-12):
    """1 when, over the last CYCLES reference periods, each reference edge has exactly one
    feedback edge in its period and every offset lies within WINDOW, else 0."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size < cycles + 1:
        return 0
    last = reference[-(cycles + 1):]
    for begin, end in zip(last[:-1], last[1:]):
        centre = (begin + end) / 2
        inside = feedback[(feedback > centre - period) & (feedback <= centre)]
        if inside.size != 1:
            return 0
    try:
        offsets = pair_edges(last, feedback, period)
    except MeasurementError:
        return 0
    return int(np.all(np.abs(offsets) <= window))


def settled(reference, feedback, period, cycles=10, window=20e-12, drift=1e-12):
    """1 when the loop is locked over the last CYCLES reference periods and the mean offset
    there has moved by at most DRIFT from the CYCLES periods before, else 0."""
    reference = np.asarray(reference, dtype=float)
    if reference.size < 2 * cycles + 1 or not locked(reference, feedback, period, cycles, window):
        return 0
    now = phase_error(reference, feedback, period, cycles)
    try:
        before = phase_error(reference[:-cycles], feedback, period, cycles)
    except MeasurementError:
        return 0
    return int(abs(now - before) <= drift)


def cycle_counts(fast, slow):
    """Number of FAST edges in each interval (previous, next] between consecutive SLOW edges."""
    fast = np.asarray(fast, dtype=float)
    slow = np.asarray(slow, dtype=float)
    if slow.size < 2:
        raise MeasurementError("need two slow edges to count between")
    return [int(np.sum((fast > begin) & (fast <= end))) for begin, end in zip(slow[:-1], slow[1:])]


def average_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply between START and STOP (W). CURRENT is the supply
    source's branch current in ngspice's sense (negative when it delivers)."""
    time, current = _check(time, current)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError("power window lies outside the waveform")
    grid = (time >= start) & (time <= stop)
    t = np.concatenate(([start], time[grid], [stop]))
    i = np.interp(t, time, current)
    return float(-vdd * np.trapezoid(i, t) / (stop - start))
