import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import dcc  # noqa: E402
from maklink import spice, waveform  # noqa: E402

VDD = 0.7
CASES = Path(__file__).resolve().parent / "cases"


def clock(duty, cycles=30, step=0.5e-12, edge=15e-12):
    """Trapezoid clock at the bench's period that crosses mid-swing 10 ps into each period
    going up and DUTY of a period later going down."""
    corners, levels = [], []
    for start in 10e-12 + dcc.PERIOD * np.arange(cycles):
        fall = start + duty * dcc.PERIOD
        corners += [start - edge / 2, start + edge / 2, fall - edge / 2, fall + edge / 2]
        levels += [0, VDD, VDD, 0]
    time = np.arange(0.0, cycles * dcc.PERIOD, step)
    return time, np.interp(time, corners, levels)


# known answers

def test_duty_of_a_47_pct_clock():
    time, value = clock(0.47)
    assert waveform.duty(time, value, VDD / 2, cycles=20) == pytest.approx(0.47, abs=2e-4)
    _, duties = dcc.cycle_duties(time, value, VDD / 2)
    assert duties == pytest.approx(47, abs=0.02)


def test_duty_tells_rising_from_falling_edges():
    # A measure that ran fall to fall, or swapped the edges, would give 53 %.
    time, value = clock(0.47)
    assert waveform.duty(time, VDD - value, VDD / 2, cycles=20) == pytest.approx(0.53, abs=2e-4)
    _, duties = dcc.cycle_duties(time, VDD - value, VDD / 2)
    assert duties == pytest.approx(53, abs=0.02)


def test_duty_follows_the_level_on_slow_edges():
    # On 40 ps edges the high time at a quarter of the swing is 20 ps longer than at mid-swing.
    time, value = clock(0.47, edge=40e-12)
    assert 100 * waveform.duty(time, value, VDD / 4, cycles=20) == pytest.approx(47 + 100 * 20e-12 / dcc.PERIOD, abs=0.02)


# worst case and row

@pytest.mark.parametrize("duties, worst", [
    ([49.5, 51.2], 51.2), ([51.2, 49.5], 51.2),
    ([48.9, 50.6], 48.9), ([50.6, 48.9], 48.9),
    ([50.1, 33.9, 44.1], 33.9), ([44.1, 33.9, 50.1], 33.9),
])
def test_worst_duty_in_either_order(duties, worst):
    assert dcc.worst_duty(duties) == worst


def test_worst_duty_of_nothing_fails():
    with pytest.raises(waveform.MeasurementError):
        dcc.worst_duty([])


def test_within_the_row():
    assert dcc.within(48, (48, 52)) and dcc.within(52, (48, 52))
    assert not dcc.within(47.99, (48, 52))
    assert not dcc.within(52.01, (48, 52))


def test_duty_row_from_limits():
    assert dcc.duty_row(CASES / "limits_duty_good.toml") == (47.5, 52.5)
    low, high = dcc.duty_row()
    assert low < 50 < high


@pytest.mark.parametrize("name", ["limits_duty_no_max.toml", "limits_duty_garbled.toml", "missing.toml"])
def test_duty_row_rejects_bad_limits(name):
    with pytest.raises(spice.SimulationError, match="duty_cycle"):
        dcc.duty_row(CASES / name)


# bad waveforms

def test_duty_rejects_missing_or_garbled_waveforms():
    time, value = clock(0.47)
    with pytest.raises(waveform.MeasurementError):
        waveform.duty(time[:1], value[:1], VDD / 2)
    with pytest.raises(waveform.MeasurementError):
        waveform.duty(time, value[:-1], VDD / 2)
    with pytest.raises(waveform.MeasurementError):
        waveform.duty(time, np.full_like(value, VDD), VDD / 2)
    broken = value.copy()
    broken[500] = np.nan
    with pytest.raises(waveform.MeasurementError):
        waveform.duty(time, broken, VDD / 2)
    with pytest.raises(waveform.MeasurementError):
        dcc.cycle_duties(time[::-1], value, VDD / 2)


def test_duty_needs_its_periods():
    time, value = clock(0.47, cycles=5)
    with pytest.raises(waveform.MeasurementError, match="need 20 periods"):
        waveform.duty(time, value, VDD / 2, cycles=20)
