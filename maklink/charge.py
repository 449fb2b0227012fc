"""Charge over a window and settling times from sampled waveforms."""

import numpy as np

from maklink.waveform import MeasurementError, _check  # noqa: F401  (raised to callers)


def net_charge(time, current, begin, end):
    """Integral of CURRENT from BEGIN to END (C), with the window's ends interpolated."""
    time, current = _check(time, current)
    if not (time[0] <= begin < end <= time[-1]):
        raise MeasurementError(f"window {begin:.4g} to {end:.4g} s lies outside the waveform")
    inside = (time > begin) & (time < end)
    t = np.concatenate(([begin], time[inside], [end]))
    return float(np.trapezoid(np.interp(t, time, current), t))


def mean_level(time, value, begin, end):
    """Mean of the linearly interpolated VALUE from BEGIN to END, both inside the waveform."""
    return net_charge(time, value, begin, end) / (end - begin)


def cycle_charges(time, current, start, period, cycles):
    """Net charge in each of CYCLES consecutive windows of one PERIOD from START (C)."""
    if cycles < 1 or period <= 0:
        raise MeasurementError("need at least one window of positive length")
    return np.array([net_charge(time, current, start + k * period, start + (k + 1) * period) for k in range(cycles)])


def final_value(time, value, span, drift):
    """Mean of VALUE over the last SPAN seconds. Raises when it moved by more than DRIFT over
    that span, because then the run ended before the waveform settled."""
    time, value = _check(time, value)
    if not 0 < span < time[-1] - time[0]:
        raise MeasurementError("settling span must lie inside the waveform")
    tail = time >= time[-1] - span
    if np.ptp(value[tail]) > drift:
        raise MeasurementError(f"waveform moved by {np.ptp(value[tail]):.3g} over its last {span:.3g} s")
    return float(np.mean(value[tail]))


def settle_time(time, value, start, target, tolerance):
    """Time from START until VALUE stays within TOLERANCE of TARGET (s)."""
    time, value = _check(time, value)
    if not time[0] <= start < time[-1]:
        raise MeasurementError(f"start {start:.4g} s lies outside the waveform")
    after = time >= start
    outside = np.nonzero(after & (np.abs(value - target) > tolerance))[0]
    if outside.size == 0:
        raise MeasurementError("waveform never left the band after the start, so no step happened")
    last = outside[-1]
    if last == time.size - 1:
        raise MeasurementError("waveform is outside the band at the end of the run")

    # interpolate the entry into the band between the last point outside and the next
    v0, v1 = value[last], value[last + 1]
    edge = target + np.sign(v0 - target) * tolerance
    t0, t1 = time[last], time[last + 1]
    entry = t0 + (edge - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
    return float(entry - start)


def overshoot(time, value, start, before, final):
    """Largest excursion of VALUE past FINAL after START, in the direction of the step from
    BEFORE to FINAL, as a fraction of that step. Zero when VALUE never passes FINAL."""
    time, value = _check(time, value)
    step = final - before
    if not (np.isfinite(step) and step != 0):
        raise MeasurementError(f"no step from {before} to {final}")
    if not time[0] <= start < time[-1]:
        raise MeasurementError(f"start {start:.4g} s lies outside the waveform")
    past = (value[time >= start] - final) / step
    return float(max(0.0, np.max(past)))
