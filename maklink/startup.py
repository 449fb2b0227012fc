"""Steady oscillation after the start-up path releases the ring."""

from typing import NamedTuple

import numpy as np

from maklink import waveform

# periods in a row that must agree before we call the ring steady, and how closely
STEADY_CYCLES = 3
TOLERANCE = 0.05


class Start(NamedTuple):
    first: float
    period: float
    end: float


def first_steady_cycle(time, value, level, after, cycles=STEADY_CYCLES, tolerance=TOLERANCE):
    """The first rising edge after AFTER that opens CYCLES whole periods in a row, each within
    TOLERANCE of their mean and each with one falling edge, their mean period and the rising edge
    that closes them. None when the waveform has no such run, as for a ring that never started."""
    rises = waveform.crossings(time, value, level, "rise")
    falls = waveform.crossings(time, value, level, "fall")
    if cycles < 2 or not 0 < tolerance < 1:
        raise waveform.MeasurementError("a steady run needs two or more cycles and a tolerance below 1")
    rises = rises[rises >= after]
    periods = np.diff(rises)
    single_fall = np.array([np.count_nonzero((falls > begin) & (falls < end)) == 1
                            for begin, end in zip(rises[:-1], rises[1:])], dtype=bool)
    for index in range(periods.size - cycles + 1):
        group = periods[index:index + cycles]
        mean = float(np.mean(group))
        if np.all(np.abs(group - mean) <= tolerance * mean) and np.all(single_fall[index:index + cycles]):
            return Start(float(rises[index]), mean, float(rises[index + cycles]))
    return None


def worst(delays):
    """Failures (None entries) and the longest delay of a {case: seconds or None} map, the
    second None when no case started."""
    if not delays:
        raise waveform.MeasurementError("no start-up cases")
    started = [delay for delay in delays.values() if delay is not None]
    return len(delays) - len(started), max(started) if started else None
