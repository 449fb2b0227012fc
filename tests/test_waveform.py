from pathlib import Path

import numpy as np
import pytest

from maklink import waveform as wf

CASES = Path(__file__).parent / "cases"


def square(freq, duty=0.5, delay=0.0, stop=20e-9, points=200001, low=0.0, high=0.7, edge=10e-12):
    """A trapezoid clock with known frequency, duty and first rising edge at DELAY (mid-swing)."""
    time = np.linspace(0.0, stop, points)
    phase = ((time - delay) * freq) % 1.0
    period = 1.0 / freq
    rise = edge / period
    high_time = duty
    level = np.clip(np.minimum((phase + rise / 2) / rise, (high_time + rise / 2 - phase) / rise), 0, 1)
    level = np.where(phase > 1 - rise / 2, (phase - 1 + rise / 2) / rise, level)
    return time, low + (high - low) * level


def test_crossings_interpolate_known_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert wf.crossings(time, value, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert wf.crossings(time, value, 0.25, "fall") == pytest.approx([1.75, 3.75])


def test_frequency_and_duty_of_known_clock():
    time, value = square(4.5e9, duty=0.45)
    assert wf.frequency(time, value, 0.35, start=1e-9) == pytest.approx(4.5e9, rel=1e-4)
    assert wf.duty(time, value, 0.35, start=1e-9) == pytest.approx(0.45, abs=2e-3)


def test_duty_tells_high_from_low():
    time, value = square(1e9, duty=0.3)
    inverted = 0.7 - value
    assert wf.duty(time, value, 0.35) == pytest.approx(0.3, abs=2e-3)
    assert wf.duty(time, inverted, 0.35) == pytest.approx(0.7, abs=2e-3)


def test_frequency_counts_periods_not_edges():
    time, value = square(2e9, stop=10e-9)
    assert wf.frequency(time, value, 0.35, cycles=10) == pytest.approx(2e9, rel=1e-4)
    with pytest.raises(wf.MeasurementError):
        wf.frequency(time, value, 0.35, cycles=100)


def test_phase_error_sign_and_size():
    period = 4e-9
    reference = np.arange(20) * period + 1e-9
    late = reference + 30e-12
    early = reference - 12e-12
    assert wf.phase_error(reference, late, period) == pytest.approx(30e-12)
    assert wf.phase_error(reference, early, period) == pytest.approx(-12e-12)


def test_phase_error_uses_last_cycles():
    period = 4e-9
    reference = np.arange(30) * period
    feedback = reference + np.where(np.arange(30) < 20, 100e-12, 5e-12)
    assert wf.phase_error(reference, feedback, period, cycles=10) == pytest.approx(5e-12)


def test_lock_needs_small_offsets_and_one_edge_a_period():
    period = 4e-9
    reference = np.arange(30) * period + 1e-9
    assert wf.locked(reference, reference + 5e-12, period) == 1
    assert wf.locked(reference, reference + 50e-12, period) == 0
    assert wf.locked(reference, reference - 50e-12, period) == 0
    doubled = np.sort(np.concatenate([reference, reference + period / 2]))
    assert wf.locked(reference, doubled, period) == 0
    missing = np.delete(reference, 25)
    assert wf.locked(reference, missing, period) == 0
    assert wf.locked(reference[:5], reference[:5], period) == 0


def test_pairing_fails_without_feedback():
    with pytest.raises(wf.MeasurementError):
        wf.phase_error(np.arange(20) * 4e-9, np.array([]), 4e-9)


def test_average_power_of_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = -np.where(time < 5e-9, 1e-3, 3e-3)
    assert wf.average_power(time, current, 0.7, 6e-9, 10e-9) == pytest.approx(2.1e-3)
    assert wf.average_power(time, current, 0.7, 0.0, 10e-9) == pytest.approx(1.4e-3, rel=1e-3)
    with pytest.raises(wf.MeasurementError):
        wf.average_power(time, current, 0.7, 6e-9, 12e-9)


def test_garbled_input_fails():
    with pytest.raises(wf.MeasurementError):
        wf.crossings([0, 1, 1], [0, 1, 0], 0.5)
    with pytest.raises(wf.MeasurementError):
        wf.crossings([0, 1, 2], [0, np.nan, 0], 0.5)
    with pytest.raises(wf.MeasurementError):
        wf.crossings([0, 1], [0, 1, 0], 0.5)


def test_pulse_width_of_known_pulses():
    time, value = square(250e6, duty=0.02, stop=40e-9, points=400001)
    assert wf.pulse_width(time, value, 0.35) == pytest.approx(80e-12, abs=0.5e-12)
    assert wf.pulse_width(time, 0.7 - value, 0.35, start=5e-9) == pytest.approx(3.92e-9, abs=1e-12)
    with pytest.raises(wf.MeasurementError):
        wf.pulse_width(time, np.zeros_like(time), 0.35)


def tail_edges(final, tail, tau, stop=450e-9, period=4e-9):
    """Reference edges, and feedback edges whose offset is FINAL plus an exponential that has
    TAIL left at the last edge."""
    reference = np.arange(0.0, stop, period) + 1e-9
    offsets = final + tail * np.exp(-(reference - reference[-1]) / tau)
    return reference, reference + offsets


def test_exponential_tail_of_known_answer():
    time = np.linspace(0, 240e-9, 61)
    value = -4e-12 + 3e-12 * np.exp(-(time - time[-1]) / 83e-9)
    fit = wf.exponential_tail(time, value, 8e-9, 2.4e-6)
    assert fit.final == pytest.approx(-4e-12, abs=0.05e-12)
    assert fit.tail == pytest.approx(3e-12, abs=0.05e-12)
    assert fit.time_constant == pytest.approx(83e-9, rel=0.01)
    assert fit.rms < 0.01e-12
    assert fit.uncertainty < 0.01e-12


def test_exponential_tail_uncertainty_grows_with_noise():
    time = np.linspace(0, 240e-9, 61)
    value = -4e-12 + 3e-12 * np.exp(-(time - time[-1]) / 83e-9)
    noise = 1e-12 * np.random.default_rng(5).standard_normal(time.size)
    quiet = wf.exponential_tail(time, value + 0.5 * noise, 8e-9, 2.4e-6)
    loud = wf.exponential_tail(time, value + noise, 8e-9, 2.4e-6)
    assert 0.05e-12 < quiet.uncertainty < loud.uncertainty < 2e-12
    assert loud.uncertainty == pytest.approx(2 * quiet.uncertainty, rel=0.2)
    assert abs(quiet.final + 4e-12) < 3 * quiet.uncertainty


def test_settling_gives_final_value_of_a_slow_tail():
    # an 83 ns tail with 3 ps left still drifts by more than 1 ps in the last ten cycles
    reference, feedback = tail_edges(-4e-12, 3e-12, 83e-9)
    result = wf.settling(reference, feedback, 4e-9)
    assert result.settled
    assert result.final == pytest.approx(-4e-12, abs=0.1e-12)
    assert result.time_constant == pytest.approx(83e-9, rel=0.02)
    assert result.tail == pytest.approx(3e-12, abs=0.1e-12)
    assert result.mean == pytest.approx(-4e-12 + 3e-12 * np.mean(np.exp(np.arange(10) * 4e-9 / 83e-9)), abs=1e-15)
    assert result.drift < -1e-12


def test_settling_of_the_ss_hot_run_that_drifted():
    # this run was still drifting by 1.4 ps in its last ten cycles, so it was once called
    # unsettled, and its last-window mean holds 2.5 ps of tail
    data = np.loadtxt(CASES / "loop_settle_ss_hot_before.txt")
    reference, feedback = data[:, 0], data[:, 0] + data[:, 1]
    result = wf.settling(reference, feedback, 4e-9)
    assert result.drift == pytest.approx(1.43e-12, abs=0.01e-12)
    assert result.mean == pytest.approx(-7.91e-12, abs=0.01e-12)
    assert result.settled
    assert result.final == pytest.approx(-5.46e-12, abs=0.05e-12)
    assert 70e-9 < result.time_constant < 100e-9
    assert result.rms < 0.2e-12


def test_settling_catches_sign_and_scale():
    reference, feedback = tail_edges(-4e-12, 3e-12, 83e-9)
    swapped = wf.settling(feedback, reference, 4e-9)
    assert swapped.final == pytest.approx(4e-12, abs=0.1e-12)
    assert swapped.drift > 1e-12
    doubled = wf.settling(*tail_edges(-8e-12, 6e-12, 83e-9), 4e-9)
    assert doubled.final == pytest.approx(-8e-12, abs=0.1e-12)
    slower = wf.settling(*tail_edges(-4e-12, 3e-12, 41.5e-9), 4e-9)
    assert slower.time_constant == pytest.approx(41.5e-9, rel=0.02)


def test_settling_of_a_still_offset():
    reference, feedback = tail_edges(3e-12, 0.0, 83e-9)
    result = wf.settling(reference, feedback, 4e-9)
    assert result.settled
    assert result.final == pytest.approx(3e-12, abs=1e-15)
    assert result.mean == pytest.approx(3e-12, abs=1e-15)
    assert result.drift == pytest.approx(0.0, abs=1e-15)


def test_settling_refuses_what_it_cannot_extrapolate():
    period = 4e-9
    # tail longer than the fitted span
    assert not wf.settling(*tail_edges(-4e-12, 3e-12, 300e-9), period).settled
    # more than 5 ps still to go
    assert not wf.settling(*tail_edges(-4e-12, 8e-12, 83e-9), period).settled
    # two tails, 30 and 200 ns, which one exponential can't follow
    reference = np.arange(0, 450e-9, 4e-9) + 1e-9
    two = -4e-12 + 10e-12 * np.exp(-(reference - 210e-9) / 30e-9) + 4e-12 * np.exp(-(reference - 210e-9) / 200e-9)
    result = wf.settling(reference, reference + two, period)
    assert not result.settled
    assert result.uncertainty > 0.5e-12
    # a steady creep
    reference = np.arange(120) * period
    assert not wf.settling(reference, reference + np.linspace(0, 15e-12, 120), period).settled
    # ripple from cycle to cycle leaves the mean known only so well
    small = wf.settling(reference, reference + 2e-12 + 1e-12 * (-1.0) ** np.arange(120), period)
    assert small.settled
    assert small.final == pytest.approx(2e-12, abs=0.3e-12)
    large = wf.settling(reference, reference + 2e-12 + 5e-12 * (-1.0) ** np.arange(120), period)
    assert not large.settled
    assert large.rms == pytest.approx(5e-12, rel=0.01)


def test_settling_fails_on_bad_input():
    reference, feedback = tail_edges(-4e-12, 3e-12, 83e-9)
    with pytest.raises(wf.MeasurementError):
        wf.settling(reference[:30], feedback[:30], 4e-9)
    with pytest.raises(wf.MeasurementError):
        wf.settling(reference, np.array([]), 4e-9)
    with pytest.raises(wf.MeasurementError):
        wf.settling(reference, np.delete(feedback, -5), 4e-9)
    garbled = feedback.copy()
    garbled[-3] = np.nan
    with pytest.raises(wf.MeasurementError):
        wf.settling(reference, garbled, 4e-9)
    with pytest.raises(wf.MeasurementError):
        wf.exponential_tail(reference[:10], feedback[:9], 8e-9, 1e-6)
    with pytest.raises(wf.MeasurementError):
        wf.exponential_tail(reference[:10], feedback[:10], 1e-6, 8e-9)


def test_nearest_offsets_follow_an_unlocked_loop():
    reference = np.array([1.0, 5.0, 9.0]) * 1e-9
    feedback = np.array([1.2, 3.9, 10.5]) * 1e-9
    assert wf.nearest_offsets(reference, feedback) == pytest.approx(np.array([0.2, -1.1, 1.5]) * 1e-9)
    assert wf.nearest_offsets(feedback, reference) == pytest.approx(np.array([-0.2, 1.1, -1.5]) * 1e-9)
    with pytest.raises(wf.MeasurementError):
        wf.nearest_offsets(reference, np.array([]))
    with pytest.raises(wf.MeasurementError):
        wf.nearest_offsets(reference, feedback[::-1])
    with pytest.raises(wf.MeasurementError):
        wf.nearest_offsets(reference, np.array([1e-9, np.nan]))


def test_cycle_counts_of_a_divider():
    vco = np.arange(200) / 4.5e9
    fb = vco[::18][1:]
    assert wf.cycle_counts(vco, fb) == [18] * (len(fb) - 1)
    assert wf.cycle_counts(vco, vco[::16][1:]) == [16] * (len(vco[::16][1:]) - 1)
    with pytest.raises(wf.MeasurementError):
        wf.cycle_counts(vco, fb[:1])
