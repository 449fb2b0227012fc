import numpy as np
import pytest

from maklink import waveform as wf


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


def test_settled_needs_a_still_offset():
    period = 4e-9
    reference = np.arange(40) * period
    still = reference + 3e-12
    creeping = reference + np.linspace(0, 15e-12, 40)
    assert wf.settled(reference, still, period) == 1
    assert wf.settled(reference, creeping, period) == 0
    assert wf.settled(reference[:15], still[:15], period) == 0
    assert wf.settled(reference, reference + 30e-12, period) == 0


def test_cycle_counts_of_a_divider():
    vco = np.arange(200) / 4.5e9
    fb = vco[::18][1:]
    assert wf.cycle_counts(vco, fb) == [18] * (len(fb) - 1)
    assert wf.cycle_counts(vco, vco[::16][1:]) == [16] * (len(vco[::16][1:]) - 1)
    with pytest.raises(wf.MeasurementError):
        wf.cycle_counts(vco, fb[:1])
