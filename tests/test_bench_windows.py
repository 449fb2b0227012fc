import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import pfd  # noqa: E402
import pump  # noqa: E402
from maklink import waveform  # noqa: E402

VDD = 0.7
PS = 1e-12


def square(time, rise, fall, high=VDD, edge=10e-12):
    """HIGH from RISE to FALL (mid-edge times) with linear edges, zero elsewhere."""
    up = np.clip((time - rise + edge / 2) / edge, 0, 1)
    down = np.clip((fall + edge / 2 - time) / edge, 0, 1)
    return high * np.minimum(up, down)


def detector(offset, stop, delay=80 * PS, reset=70 * PS, pair=1 * PS):
    """Outputs of an ideal tri-state detector K=0 for every cycle of the bench, cut at STOP.
    Each complement lags its line by PAIR."""
    time = np.arange(0.0, stop, 0.25 * PS)
    ref_edge, fb_edge = pfd.edges_at(offset)
    up = np.zeros_like(time)
    dn = np.zeros_like(time)
    upb = np.full_like(time, VDD)
    dnb = np.full_like(time, VDD)
    for cycle in range(pfd.CYCLES):
        shift = cycle * pfd.PERIOD
        up_rise = ref_edge + shift + delay
        dn_rise = fb_edge + shift + delay
        fall = max(up_rise, dn_rise) + reset
        up += square(time, up_rise, fall)
        dn += square(time, dn_rise, fall)
        upb -= square(time, up_rise + pair, fall + pair)
        dnb -= square(time, dn_rise + pair, fall + pair)
    columns = {"v(up0)": up, "v(upb0)": upb, "v(dn0)": dn, "v(dnb0)": dnb}
    return time, columns


@pytest.mark.parametrize("offset, up_width, dn_width", [(10 * PS, 80 * PS, 70 * PS), (-50 * PS, 70 * PS, 120 * PS)])
def test_pfd_pulses_of_known_detector(offset, up_width, dn_width):
    time, columns = detector(offset, pfd.stop_time(offset))
    cycles = pfd.pulses(time, columns, VDD, 0, offset)
    assert len(cycles) == pfd.CYCLES - 1
    for cycle in cycles:
        assert cycle["up_width"] == pytest.approx(up_width, abs=0.01 * PS)
        assert cycle["dn_width"] == pytest.approx(dn_width, abs=0.01 * PS)
        assert cycle["skew"] == pytest.approx(-offset, abs=0.01 * PS)
        assert cycle["pair"] == pytest.approx([-1 * PS] * 4, abs=0.01 * PS)
    assert pfd.gain_error(cycles) == pytest.approx(0.0, abs=0.01 * PS)


@pytest.mark.parametrize("offset", pfd.OFFSETS + pfd.WIDE_OFFSETS)
def test_pfd_stop_time_covers_the_measured_cycle(offset):
    stop = pfd.stop_time(offset)
    time, columns = detector(offset, stop)
    pfd.pulses(time, columns, VDD, 0, offset)

    # a run that ends before the last reset finds no falling edge
    last_fall = max(pfd.edges_at(offset)) + (pfd.CYCLES - 1) * pfd.PERIOD + 80 * PS + 70 * PS
    time, columns = detector(offset, last_fall - 5 * PS)
    with pytest.raises(waveform.MeasurementError):
        pfd.pulses(time, columns, VDD, 0, offset)


def test_pfd_stop_time_covers_the_power_window():
    assert pfd.stop_time(0.0) > pfd.power_window()[1]
    assert pfd.power_window()[1] - pfd.power_window()[0] == pytest.approx((pfd.CYCLES - 1) * pfd.PERIOD)


def test_pfd_gain_error_is_the_worst_in_either_order():
    small = {"offset": 10 * PS, "up_width": 80 * PS, "dn_width": 70.5 * PS}
    large = {"offset": -10 * PS, "up_width": 70 * PS, "dn_width": 78 * PS}
    assert pfd.gain_error([small, large]) == pytest.approx(2 * PS)
    assert pfd.gain_error([large, small]) == pytest.approx(2 * PS)


def test_pfd_pulses_without_a_reset_fail():
    offset = 10 * PS
    time, columns = detector(offset, pfd.stop_time(offset))
    columns["v(dn0)"] = np.where(time > pfd.FIRST_EDGE + pfd.PERIOD, VDD, columns["v(dn0)"])
    with pytest.raises(waveform.MeasurementError):
        pfd.pulses(time, columns, VDD, 0, offset)


def timing_waves(turn_on, turn_off, extra=None):
    """An UP line pulse at the bench's time and a 100 uA current that follows it."""
    time = np.arange(0.0, pump.TIMING_STOP, 0.25 * PS)
    rise = pump.FIRST_PULSE + 7.5 * PS
    fall = rise + pump.WIDTH
    line = square(time, rise, fall)
    current = square(time, rise + turn_on, fall + turn_off, high=100e-6, edge=5 * PS)
    if extra is not None:
        current += square(time, extra, extra + 20 * PS, high=100e-6, edge=5 * PS)
    return time, line, current


@pytest.mark.parametrize("turn_on, turn_off", [(7 * PS, 5 * PS), (1 * PS, -2 * PS)])
def test_pump_delays_of_known_pulse(turn_on, turn_off):
    time, line, current = timing_waves(turn_on, turn_off)
    on, off = pump.delays(time, line, current, 50e-6, VDD)
    assert on == pytest.approx(turn_on, abs=0.01 * PS)
    assert off == pytest.approx(turn_off, abs=0.01 * PS)


def test_pump_delays_with_a_second_current_pulse_fail():
    time, line, current = timing_waves(7 * PS, 5 * PS, extra=pump.FIRST_PULSE + 0.3e-9)
    with pytest.raises(waveform.MeasurementError):
        pump.delays(time, line, current, 50e-6, VDD)


def test_pump_delays_without_current_fail():
    time, line, current = timing_waves(7 * PS, 5 * PS)
    with pytest.raises(waveform.MeasurementError):
        pump.delays(time, line, np.zeros_like(current), 50e-6, VDD)
