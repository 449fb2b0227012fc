"""Edges, periods, duty cycle, phase error, lock and power from sampled waveforms."""

from typing import NamedTuple

import numpy as np
from scipy import optimize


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


def nearest_offsets(reference, feedback):
    """Feedback minus reference at each reference edge, from the nearest feedback edge however
    far it is, for following a loop that is not locked yet."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size == 0 or feedback.size == 0:
        raise MeasurementError("no edges to pair")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(feedback))):
        raise MeasurementError("edge times are not finite")
    if np.any(np.diff(feedback) <= 0):
        raise MeasurementError("feedback edges are not in order")
    index = np.clip(np.searchsorted(feedback, reference), 1, max(feedback.size - 1, 1))
    before = feedback[np.minimum(index - 1, feedback.size - 1)]
    after = feedback[np.minimum(index, feedback.size - 1)]
    nearest = np.where(np.abs(before - reference) <= np.abs(after - reference), before, after)
    return nearest - reference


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


class Settling(NamedTuple):
    """Where the offsets of a loop are heading, all in seconds."""

    mean: float
    drift: float
    final: float
    uncertainty: float
    tail: float
    time_constant: float
    rms: float
    settled: bool


class Tail(NamedTuple):
    final: float
    uncertainty: float
    tail: float
    time_constant: float
    rms: float


def exponential_tail(time, value, shortest, longest):
    """Least-squares fit of VALUE = final + tail*exp(-(TIME - TIME[-1])/tau), with tau between
    SHORTEST and LONGEST. Gives the final value with its standard error, the tail left at the
    last point, tau and the rms residual."""
    time, value = _check(time, value)
    if time.size < 5:
        raise MeasurementError("an exponential fit needs five points or more")
    if not 0 < shortest < longest:
        raise MeasurementError("time constant bounds must be positive and increasing")
    span = time - time[0]

    def solve(tau):
        # the basis is 1 at the first point, so it stays well scaled for any tau
        basis = np.exp(-span / tau)
        matrix = np.column_stack([np.ones_like(span), basis])
        coefficients = np.linalg.lstsq(matrix, value, rcond=None)[0]
        rms = float(np.sqrt(np.mean((value - matrix @ coefficients) ** 2)))
        return coefficients, rms

    grid = np.geomspace(shortest, longest, 121)
    best = int(np.argmin([solve(tau)[1] for tau in grid]))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    tau = optimize.minimize_scalar(
        lambda tau: solve(tau)[1], bounds=(low, high), method="bounded",
        options={"xatol": 1e-4 * low},
    ).x
    (final, amplitude), rms = solve(tau)

    # standard error of the final value, with tau free
    basis = np.exp(-span / tau)
    jacobian = np.column_stack([np.ones_like(span), basis, amplitude * basis * span / tau**2])
    variance = rms**2 * time.size / (time.size - 3)
    scale = np.max(np.abs(jacobian), axis=0)
    scale[scale == 0] = 1.0
    covariance = np.linalg.pinv((jacobian / scale).T @ (jacobian / scale)) * variance
    uncertainty = float(np.sqrt(max(covariance[0, 0], 0.0)) / scale[0])
    return Tail(float(final), uncertainty, float(amplitude * np.exp(-span[-1] / tau)), float(tau), rms)


def settling(reference, feedback, period, cycles=10, fit_cycles=60, max_uncertainty=0.5e-12,
             max_tail=5e-12, small_tail=0.5e-12):
    """Static offset of a loop from its last FIT_CYCLES reference edges.

    mean is the mean offset over the last CYCLES edges and drift its change from the CYCLES
    before. An exponential fitted to the offsets gives the final value, the tail still left at
    the last edge and its time constant. The final value's uncertainty is the larger of its
    standard error and its change when only the last two thirds of the edges are fitted, which
    catches a tail that is not one exponential. The loop has settled when the final value is
    known to MAX_UNCERTAINTY and either the tail left is within SMALL_TAIL, or the fit has seen
    the tail bend (time constant at most half the fitted span) and at most MAX_TAIL is left."""
    reference = np.asarray(reference, dtype=float)
    if cycles < 2 or fit_cycles < 2 * cycles:
        raise MeasurementError("the fit must span at least two windows")
    if reference.size < fit_cycles:
        raise MeasurementError(f"need {fit_cycles} reference edges, found {reference.size}")
    edges = reference[-fit_cycles:]
    offsets = pair_edges(edges, feedback, period)
    mean = float(np.mean(offsets[-cycles:]))
    drift = mean - float(np.mean(offsets[-2 * cycles:-cycles]))
    span = edges[-1] - edges[0]
    fit = exponential_tail(edges, offsets, 2 * period, 10 * span)
    later = -(2 * fit_cycles // 3)
    shorter = exponential_tail(edges[later:], offsets[later:], 2 * period, 10 * span)
    uncertainty = max(fit.uncertainty, abs(fit.final - shorter.final))
    settled = uncertainty <= max_uncertainty and (
        abs(fit.tail) <= small_tail or (fit.time_constant <= span / 2 and abs(fit.tail) <= max_tail))
    return Settling(mean, drift, fit.final, uncertainty, fit.tail, fit.time_constant, fit.rms,
                    bool(settled))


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
