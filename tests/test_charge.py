import numpy as np
import pytest

from maklink import charge

PERIOD = 4e-9


def pulse(time, start, width, amplitude, edge=15e-12):
    """A trapezoid current pulse whose charge is exactly AMPLITUDE * WIDTH."""
    rise = np.clip((time - start + edge / 2) / edge, 0, 1)
    fall = np.clip((start + width + edge / 2 - time) / edge, 0, 1)
    return amplitude * np.minimum(rise, fall)


def pump_current(time, up=100e-6, dn=95e-6, width=80e-12, cycles=3):
    """DN sources into vctrl and UP sinks from it, both on for WIDTH once a period."""
    current = np.zeros_like(time)
    for k in range(cycles):
        start = 0.5e-9 + k * PERIOD
        current += pulse(time, start, width, dn) - pulse(time, start, width, up)
    return current


def grid(stop=3 * PERIOD, points=120001):
    return np.linspace(0.0, stop, points)


def test_net_charge_of_known_pulse_pair():
    time = grid()
    current = pump_current(time)
    # 5 uA short for 80 ps is -0.4 fC a cycle
    assert charge.net_charge(time, current, 0.0, PERIOD) == pytest.approx(-0.4e-15, rel=1e-3)


def test_net_charge_sign_follows_the_stronger_side():
    time = grid()
    assert charge.net_charge(time, pump_current(time, up=95e-6, dn=100e-6), 0, PERIOD) == pytest.approx(0.4e-15, rel=1e-3)
    assert charge.net_charge(time, pump_current(time, up=100e-6, dn=95e-6), 0, PERIOD) == pytest.approx(-0.4e-15, rel=1e-3)


def test_net_charge_interpolates_window_ends():
    time = np.array([0.0, 1.0, 2.0])
    current = np.array([1.0, 1.0, 1.0])
    assert charge.net_charge(time, current, 0.25, 1.5) == pytest.approx(1.25)


def test_cycle_charges_per_window():
    time = grid()
    current = pump_current(time, up=100e-6, dn=90e-6, width=50e-12)
    found = charge.cycle_charges(time, current, 0.0, PERIOD, 3)
    assert found == pytest.approx([-0.5e-15] * 3, rel=1e-3)


def test_cycle_charges_see_a_changed_cycle():
    time = grid()
    current = pump_current(time, cycles=1) + pump_current(time - PERIOD, up=90e-6, dn=100e-6, cycles=1)
    found = charge.cycle_charges(time, current, 0.0, PERIOD, 2)
    assert found == pytest.approx([-0.4e-15, 0.8e-15], rel=1e-3)


def test_cycle_charges_outside_the_waveform_fail():
    time = grid()
    with pytest.raises(charge.MeasurementError):
        charge.cycle_charges(time, pump_current(time), 0.0, PERIOD, 4)
    with pytest.raises(charge.MeasurementError):
        charge.cycle_charges(time, pump_current(time), 0.0, PERIOD, 0)


def test_settle_time_of_exponential_from_below_and_above():
    tau, start, final = 20e-9, 10e-9, 0.45
    time = np.linspace(0, 300e-9, 30001)
    rising = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    falling = 2 * final - rising
    expected = tau * np.log(final / 1e-3)
    assert charge.settle_time(time, rising, start, final, 1e-3) == pytest.approx(expected, rel=2e-3)
    assert charge.settle_time(time, falling, start, final, 1e-3) == pytest.approx(expected, rel=2e-3)


def test_settle_time_counts_a_late_excursion():
    time = np.linspace(0, 100e-9, 10001)
    value = np.full_like(time, 0.45)
    value[time < 5e-9] = 0.0
    value[(time > 40e-9) & (time < 42e-9)] = 0.46
    assert charge.settle_time(time, value, 1e-9, 0.45, 1e-3) == pytest.approx(41e-9, abs=0.02e-9)


def test_settle_time_without_a_step_or_unsettled_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(charge.MeasurementError):
        charge.settle_time(time, np.full_like(time, 0.45), 1e-9, 0.45, 1e-3)
    ramp = time / 100e-9
    with pytest.raises(charge.MeasurementError):
        charge.settle_time(time, ramp, 1e-9, 0.5, 1e-3)


def test_final_value_rejects_drift():
    time = np.linspace(0, 100e-9, 1001)
    flat = 0.45 + 1e-5 * np.sin(time / 1e-9)
    assert charge.final_value(time, flat, 20e-9, 0.2e-3) == pytest.approx(0.45, abs=2e-5)
    creeping = 0.45 + time / 100e-9 * 1e-3
    with pytest.raises(charge.MeasurementError):
        charge.final_value(time, creeping, 50e-9, 0.2e-3)


@pytest.mark.parametrize(
    "time, value",
    [
        (np.array([]), np.array([])),
        (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.0])),
        (np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 1.0])),
        (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0])),
        (np.array([[0.0, 1.0], [2.0, 3.0]]), np.array([[0.0, 1.0], [1.0, 0.0]])),
    ],
)
def test_garbled_or_missing_waveforms_fail(time, value):
    with pytest.raises(charge.MeasurementError):
        charge.net_charge(time, value, 0.0, 1.0)
    with pytest.raises(charge.MeasurementError):
        charge.settle_time(time, value, 0.0, 1.0, 1e-3)


def second_order_step(time, start, zeta, frequency, before, final):
    """Step response of a second-order loop from BEFORE to FINAL at START."""
    omega = 2 * np.pi * frequency
    damped = omega * np.sqrt(1 - zeta ** 2)
    t = np.clip(time - start, 0, None)
    envelope = np.exp(-zeta * omega * t)
    shape = 1 - envelope * (np.cos(damped * t) + zeta * omega / damped * np.sin(damped * t))
    return before + (final - before) * shape


def test_overshoot_of_a_known_second_order_step_both_ways():
    time = np.linspace(0, 200e-9, 200001)
    zeta = 0.4
    expected = np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2))
    rising = second_order_step(time, 2e-9, zeta, 30e6, 0.240, 0.245)
    falling = second_order_step(time, 2e-9, zeta, 30e6, 0.460, 0.455)
    assert charge.overshoot(time, rising, 2e-9, 0.240, 0.245) == pytest.approx(expected, rel=1e-3)
    assert charge.overshoot(time, falling, 2e-9, 0.460, 0.455) == pytest.approx(expected, rel=1e-3)


def test_overshoot_of_a_monotonic_step_is_zero():
    time = np.linspace(0, 100e-9, 10001)
    value = 0.24 + 5e-3 * (1 - np.exp(-np.clip(time - 2e-9, 0, None) / 5e-9))
    assert charge.overshoot(time, value, 2e-9, 0.24, value[-1]) == 0.0


def test_overshoot_without_a_step_or_outside_the_waveform_fails():
    time = np.linspace(0, 100e-9, 1001)
    value = np.full_like(time, 0.24)
    with pytest.raises(charge.MeasurementError):
        charge.overshoot(time, value, 2e-9, 0.24, 0.24)
    with pytest.raises(charge.MeasurementError):
        charge.overshoot(time, value, 200e-9, 0.24, 0.245)
    with pytest.raises(charge.MeasurementError):
        charge.overshoot(time, value, 2e-9, 0.24, float("nan"))


def test_mean_level_of_known_waveforms():
    time = np.linspace(0.0, 4e-9, 4001)
    ramp = 0.1 + 0.05e9 * time
    assert charge.mean_level(time, ramp, 1e-9, 3e-9) == pytest.approx(0.2, abs=1e-9)
    # a window that ends between samples is interpolated
    assert charge.mean_level(time, ramp, 1.0005e-9, 2.0005e-9) == pytest.approx(0.175025, abs=1e-9)
    square = np.where((time % 1e-9) < 0.25e-9, 0.44, 0.40)
    assert charge.mean_level(time, square, 1e-9, 3e-9) == pytest.approx(0.41, abs=1e-4)


def test_mean_level_refuses_a_window_outside_or_a_garbled_waveform():
    time = np.linspace(0.0, 4e-9, 401)
    value = np.full(time.size, 0.45)
    with pytest.raises(charge.MeasurementError):
        charge.mean_level(time, value, 3e-9, 5e-9)
    with pytest.raises(charge.MeasurementError):
        charge.mean_level(time, value, 2e-9, 1e-9)
    value[200] = np.nan
    with pytest.raises(charge.MeasurementError):
        charge.mean_level(time, value, 1e-9, 3e-9)
