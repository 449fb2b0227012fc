import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from maklink import jitter, model, noise, spice, waveform
from maklink.model import design_point
from maklink.waveform import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
LOW, HIGH = 100e3, 125e6


# integration


def test_flat_density_over_the_band():
    f = np.geomspace(1e4, 1e9, 7)
    assert jitter.integrate(f, np.full(f.size, 3e-30)) == pytest.approx(3e-30 * (HIGH - LOW), rel=1e-9)


def test_band_edges_are_the_ones_asked_for():
    f = np.geomspace(1e4, 1e9, 7)
    flat = np.full(f.size, 1.0)
    assert jitter.integrate(f, flat, 1e6, 1e7) == pytest.approx(9e6, rel=1e-9)
    assert jitter.integrate(f, flat, 2e5, HIGH) == pytest.approx(HIGH - 2e5, rel=1e-9)


def test_one_over_f_squared_against_the_closed_form():
    f = np.geomspace(LOW, HIGH, 5)
    density = 1e-18 / f ** 2
    assert jitter.integrate(f, density) == pytest.approx(1e-18 * (1 / LOW - 1 / HIGH), rel=1e-9)


def test_one_over_f_against_the_closed_form():
    f = np.geomspace(LOW, HIGH, 3)
    assert jitter.integrate(f, 2.0 / f) == pytest.approx(2.0 * math.log(HIGH / LOW), rel=1e-9)


def test_flat_phase_noise_gives_the_textbook_jitter():
    # L = -100 dBc/Hz from 100 kHz to 125 MHz at 4.5 GHz: sqrt(2 L B) / (2 pi f0) = 5.59 ps
    carrier = 4.5e9
    f = np.geomspace(LOW, HIGH, 50)
    timing = np.full(f.size, 2 * 1e-10 / (2 * math.pi * carrier) ** 2)
    assert jitter.ssb_dbc(timing, carrier) == pytest.approx(np.full(f.size, -100.0))
    assert jitter.rms_jitter(f, timing) == pytest.approx(5.590e-12, rel=1e-3)


def test_free_running_slope_from_its_one_megahertz_point():
    # -85 dBc/Hz at 1 MHz falling 20 dB a decade, at 4.5 GHz
    carrier = 4.5e9
    f = np.geomspace(LOW, HIGH, 30)
    timing = 2 * 10 ** -8.5 * (1e6 / f) ** 2 / (2 * math.pi * carrier) ** 2
    expected = math.sqrt(2 * 10 ** -8.5 * 1e12 * (1 / LOW - 1 / HIGH)) / (2 * math.pi * carrier)
    assert jitter.rms_jitter(f, timing) == pytest.approx(expected, rel=1e-9)
    at_1mhz = 2 * 10 ** -8.5 / (2 * math.pi * carrier) ** 2
    assert jitter.ssb_dbc(at_1mhz, carrier) == pytest.approx(-85.0)


def test_drift_rate_to_timing():
    f = np.array([1e6, 2e6])
    assert jitter.timing_from_rate(f, [4.0, 4.0]) == pytest.approx(4.0 / (2 * math.pi * f) ** 2)


@pytest.mark.parametrize("frequencies, density", [
    (np.geomspace(2e5, 1e9, 5), np.ones(5)),
    (np.geomspace(1e4, 1e8, 5), np.ones(5)),
    (np.geomspace(1e4, 1e9, 5), np.array([1, 1, np.nan, 1, 1])),
    (np.geomspace(1e4, 1e9, 5), np.array([1, 1, -1, 1, 1])),
    (np.geomspace(1e4, 1e9, 5)[::-1], np.ones(5)),
    (np.geomspace(1e4, 1e9, 5), np.ones(4)),
])
def test_integration_refuses_a_bad_grid(frequencies, density):
    with pytest.raises(MeasurementError):
        jitter.integrate(frequencies, density)


def test_power_law():
    f = np.array([1e5, 1e6, 1e7])
    level, exponent = jitter.power_law(f, 3e-20 * (1e6 / f) ** 1.1)
    assert level == pytest.approx(3e-20) and exponent == pytest.approx(1.1)
    with pytest.raises(MeasurementError):
        jitter.power_law(f, np.array([1.0, 0.0, 1.0]))


def test_gating_scales_white_by_the_share_and_flicker_by_its_square():
    assert jitter.gated(4.0, 0.0, 0.02) == pytest.approx(0.08)
    assert jitter.gated(0.0, 4.0, 0.02) == pytest.approx(0.0016)


def test_resistor_density():
    assert jitter.resistor_density(5.23e3, 25.0) == pytest.approx(4 * 1.380649e-23 * 298.15 * 5.23e3)


# loop transfers


@pytest.fixture
def point():
    model = design_point()
    band = next(b for b in range(16) if abs(model.lock_vctrl(b, 16 * 250e6) - 0.35) < 0.06)
    found = jitter.loop_point(model, band, 36, 1)
    assert found is not None and found["bandwidth_hz"] > 5e6
    return found


def test_vco_noise_is_high_passed(point):
    gains = jitter.transfers(point, np.array([1e4, 1e5, 100e6]))
    assert gains["vco"][0] < 1e-4
    # a type-II loop rejects the VCO by 40 dB a decade well below the crossover
    assert gains["vco"][0] / gains["vco"][1] == pytest.approx(1e-4, rel=0.05)
    assert 0.8 < gains["vco"][2] < 1.25


def test_reference_and_pump_are_low_passed(point):
    gains = jitter.transfers(point, np.array([1e4, 100e6]))
    assert gains["reference"][0] == pytest.approx(1.0, abs=1e-3)
    assert gains["reference"][1] < 0.05
    # at low offsets a pump current i looks like a time error i T / Icp
    assert gains["pump"][0] == pytest.approx((point["period"] / point["icp_a"]) ** 2, rel=1e-3)
    assert gains["pump"][1] < 0.05 * gains["pump"][0]


def test_transfers_close_the_loop_with_negative_feedback(point):
    # near the crossover, where |1/(1 + L)| and |1/(1 - L)| differ by far more than 1 %
    f = np.array([0.5, 1.0, 2.0]) * point["bandwidth_hz"]
    gains = jitter.transfers(point, f)
    loop = model.sampled_open_loop(f, point["icp_a"], point["kvco_hz"], point["r_ohm"], point["c1_f"],
                                   point["c2_f"], point["divide"], point["period"], point["polarity"])
    assert gains["vco"] == pytest.approx(np.abs(1 / (1 + loop)) ** 2, rel=1e-9)
    assert gains["reference"] == pytest.approx(np.abs(loop / (1 + loop)) ** 2, rel=1e-9)
    assert not gains["vco"] == pytest.approx(np.abs(1 / (1 - loop)) ** 2, rel=0.01)
    # at the crossover with about 68 deg of margin, |1/(1 + L)| is 1 / (2 sin(68 deg / 2))
    half = math.radians(point["phase_margin_deg"]) / 2
    assert gains["vco"][1] == pytest.approx(1 / (2 * math.sin(half)) ** 2, rel=1e-3)


def test_transfers_take_the_regulators_pole(point):
    # a pole at 300 MHz and a midband share of 0.9 on the ring's gain, as loop_figures gives them
    f = np.array([0.5, 1.0, 2.0, 40.0]) * point["bandwidth_hz"]
    regulated = {**point, "pole_hz": 300e6, "kvco_loop_hz": 0.9 * point["kvco_hz"]}
    loop = model.sampled_open_loop(f, point["icp_a"], 0.9 * point["kvco_hz"], point["r_ohm"], point["c1_f"],
                                   point["c2_f"], point["divide"], point["period"], point["polarity"], 300e6)
    gains = jitter.transfers(regulated, f)
    assert gains["vco"] == pytest.approx(np.abs(1 / (1 + loop)) ** 2, rel=1e-9)
    assert not gains["vco"][:3] == pytest.approx(jitter.transfers(point, f)["vco"][:3], rel=0.01)
    # far above the crossover the resistor's path falls with the share and the pole
    carrier = point["divide"] / point["period"]
    s = 2j * math.pi * f[3]
    r, c1, c2 = point["r_ohm"], point["c1_f"], point["c2_f"]
    open_loop = abs(0.9 * point["kvco_hz"] / carrier * c1 / (c1 + c2 + s * r * c1 * c2) / (1 + s / (2 * math.pi * 300e6))
                    / s) ** 2
    assert gains["resistor"][3] == pytest.approx(open_loop, rel=0.1)


def test_resistor_transfer_at_its_ends(point):
    f = np.array([1e3, 100e6])
    gains = jitter.transfers(point, f)
    carrier = point["divide"] / point["period"]
    r, c1, c2 = point["r_ohm"], point["c1_f"], point["c2_f"]
    # far above the crossover the loop is open: Kvco / (2 pi f f_out) through C2's share
    share = c1 / abs(c1 + c2 + 2j * math.pi * f[1] * r * c1 * c2)
    open_loop = (abs(point["kvco_hz"]) / carrier * share / (2 * math.pi * f[1])) ** 2
    assert gains["resistor"][1] == pytest.approx(open_loop, rel=0.25)
    # and the loop takes out the resistor's slow noise
    assert gains["resistor"][0] < 1e-4 * gains["resistor"][1]


def test_a_loop_with_positive_feedback_has_no_jitter():
    model = design_point()
    flipped = replace(model, pump_sign=-1)
    band = next(b for b in range(16) if abs(model.lock_vctrl(b, 16 * 250e6) - 0.35) < 0.06)
    assert jitter.loop_point(model, band, 36, 1) is not None
    assert jitter.loop_point(flipped, band, 36, 1) is None


def test_output_densities_add_up(point):
    f = np.geomspace(LOW, HIGH, 20)
    parts = jitter.output_densities(point, f, 1e-34 * (1e6 / f) ** 2, np.full(f.size, 1e-24),
                                    np.full(f.size, 4e-26), np.full(f.size, 1e-32), 2e-34 * (1e6 / f) ** 2,
                                    25.0, 3e-34 * (1e6 / f) ** 2)
    total = sum(parts[name] for name in jitter.SOURCES)
    assert parts["total"] == pytest.approx(total)
    assert parts["bias"] == pytest.approx(parts["pump"] * 0.04)
    # the regulator moves the ring as its own noise does, and joins the total
    assert parts["regulator"] == pytest.approx(2 * parts["vco"])
    assert "regulator" in jitter.SOURCES
    # the supply goes through the VCO's transfer and stays out of the total
    assert parts["supply"] == pytest.approx(3 * parts["vco"])


def test_output_densities_need_the_supply(point):
    f = np.geomspace(LOW, HIGH, 4)
    flat = np.full(f.size, 1e-32)
    with pytest.raises(TypeError):
        jitter.output_densities(point, f, flat, flat, flat, flat, flat, 25.0)


# supply noise


def test_supply_pushing_slope():
    # 4.739 GHz at 0.700 V and 4.808 GHz at 0.707 V: 9.857 MHz/mV
    assert jitter.supply_pushing(4.739e9, 4.808e9, 0.700, 0.707) / 1e9 == pytest.approx(9.857, rel=1e-3)
    # either order of the two runs gives the same slope, and a falling ring a negative one
    assert jitter.supply_pushing(4.808e9, 4.739e9, 0.707, 0.700) / 1e9 == pytest.approx(9.857, rel=1e-3)
    assert jitter.supply_pushing(4.808e9, 4.739e9, 0.700, 0.707) / 1e9 == pytest.approx(-9.857, rel=1e-3)


@pytest.mark.parametrize("values", [(4.7e9, 4.8e9, 0.7, 0.7), (math.nan, 4.8e9, 0.693, 0.707),
                                    (4.7e9, None, 0.693, 0.707), (0.0, 4.8e9, 0.693, 0.707),
                                    (4.7e9, 4.8e9, -0.693, 0.707)])
def test_supply_pushing_rejects_bad_runs(values):
    with pytest.raises(MeasurementError):
        jitter.supply_pushing(*values)


def test_flat_supply_density_holds_its_rms():
    f = np.geomspace(LOW, HIGH, 50)
    assert jitter.integrate(f, jitter.flat_density(f, 1e-3)) == pytest.approx(1e-6, rel=1e-9)
    assert jitter.integrate(f, jitter.flat_density(f, 2e-3)) == pytest.approx(4e-6, rel=1e-9)
    outside = jitter.flat_density(np.array([1e4, 1e6, 1e9]), 1e-3)
    assert outside == pytest.approx([0, 1e-6 / (HIGH - LOW), 0])
    with pytest.raises(MeasurementError):
        jitter.flat_density(f, 0.0)


def test_supply_jitter_of_a_free_running_ring():
    # 10 MHz/mV at 4.5 GHz with 1 mV rms flat over the band and no loop:
    # S = (K / f0)^2 Sv / (2 pi f)^2, whose integral is (K / f0)^2 Sv (1/LOW - 1/HIGH) / (4 pi^2)
    gain, carrier = 1e10, 4.5e9
    sv = 1e-6 / (HIGH - LOW)
    f = np.geomspace(LOW, HIGH, 241)
    timing = jitter.supply_timing(f, gain, carrier, jitter.flat_density(f, 1e-3))
    expected = math.sqrt((gain / carrier) ** 2 * sv * (1 / LOW - 1 / HIGH)) / (2 * math.pi)
    assert expected == pytest.approx(1.0e-10, rel=0.01)
    assert jitter.rms_jitter(f, timing) == pytest.approx(expected, rel=1e-6)
    # the pushing's sign does not matter, a doubled pushing doubles the jitter
    assert jitter.rms_jitter(f, jitter.supply_timing(f, -gain, carrier, jitter.flat_density(f, 1e-3))) == \
        pytest.approx(expected, rel=1e-6)
    assert jitter.rms_jitter(f, jitter.supply_timing(f, 2 * gain, carrier, jitter.flat_density(f, 1e-3))) == \
        pytest.approx(2 * expected, rel=1e-6)
    with pytest.raises(MeasurementError):
        jitter.supply_timing(f, math.nan, carrier, jitter.flat_density(f, 1e-3))


def test_supply_jitter_through_the_loop(point):
    # the loop's 1/(1 + L) takes out the slow part, so the locked figure lies below the free one
    # and close to it when only the band above 20 MHz counts
    f = np.geomspace(LOW, HIGH, 241)
    timing = jitter.supply_timing(f, 1e10, 4.5e9, jitter.flat_density(f, 1e-3))
    locked = jitter.output_densities(point, f, timing, timing, timing, timing, timing, 25.0, timing)["supply"]
    free = jitter.rms_jitter(f, timing)
    assert jitter.rms_jitter(f, locked) < 0.5 * free
    assert jitter.rms_jitter(f, locked, 40e6, HIGH) == pytest.approx(jitter.rms_jitter(f, timing, 40e6, HIGH), rel=0.1)


def test_tolerated_supply_noise():
    # 8 ps from 1 mV rms: 1 ps needs 0.125 mV rms
    assert jitter.tolerated_supply(8e-12) == pytest.approx(0.125e-3)
    assert jitter.tolerated_supply(0.5e-12, rms=2e-3) == pytest.approx(4e-3)
    for bad in (0.0, -1e-12, math.nan):
        with pytest.raises(MeasurementError):
            jitter.tolerated_supply(bad)


def test_rail_sensitivity_from_two_vctrl_runs():
    # 4.2836 GHz at vring 433.51 mV and 4.2545 GHz at 432.16 mV: 21.56 MHz/mV, in either order
    assert jitter.rail_sensitivity(4.2545e9, 4.2836e9, 0.43216, 0.43351) / 1e9 == pytest.approx(21.56, rel=1e-3)
    assert jitter.rail_sensitivity(4.2836e9, 4.2545e9, 0.43351, 0.43216) / 1e9 == pytest.approx(21.56, rel=1e-3)
    assert jitter.rail_sensitivity(4.2836e9, 4.2545e9, 0.43216, 0.43351) / 1e9 == pytest.approx(-21.56, rel=1e-3)
    for bad in ((4.25e9, 4.28e9, 0.433, 0.433), (4.25e9, 4.28e9, math.nan, 0.433), (4.25e9, 4.28e9, -0.43, 0.433),
                (0.0, 4.28e9, 0.432, 0.433)):
        with pytest.raises(MeasurementError):
            jitter.rail_sensitivity(*bad)


def test_direct_pushing_is_what_the_rail_does_not_carry():
    # -0.17 MHz/mV in all, 21.5 MHz/mV on vring, and vring moving -6.9 uV per mV of vdd
    assert jitter.direct_pushing(-0.17e9, 21.5e9, -0.0069) / 1e9 == pytest.approx(-0.02165, rel=1e-6)
    # the rail's sign matters
    assert jitter.direct_pushing(-0.17e9, 21.5e9, 0.0069) / 1e9 == pytest.approx(-0.31835, rel=1e-6)
    with pytest.raises(MeasurementError):
        jitter.direct_pushing(math.nan, 21.5e9, 0.0069)


def test_supply_gain_meets_the_static_pushing_at_dc():
    rejection = np.array([0.002 + 0j, 0.002 + 0.004j])
    direct = jitter.direct_pushing(0.1e9, 20e9, 0.002)
    gain = jitter.supply_gain(rejection, 20e9, direct)
    assert gain[0] == pytest.approx(0.1e9)
    assert gain[1] == pytest.approx(0.1e9 + 20e9 * 0.004j)
    with pytest.raises(MeasurementError):
        jitter.supply_gain(np.array([np.nan]), 20e9, direct)


def test_supply_jitter_through_the_rejection():
    # 20 MHz/mV on vring behind a flat rejection of 0.01 moves the ring as 0.2 MHz/mV on vdd
    f = np.geomspace(LOW, HIGH, 241)
    density = jitter.flat_density(f, 1e-3)
    reference = jitter.rms_jitter(f, jitter.supply_timing(f, 0.2e9, 4.5e9, density))
    rejected = jitter.supply_gain(np.full(f.size, 0.01 + 0j), 20e9, 0.0)
    assert jitter.rms_jitter(f, jitter.supply_timing(f, rejected, 4.5e9, density)) == pytest.approx(reference, rel=1e-9)
    # a direct path of 0.1 MHz/mV adds in phase with the rail's share, or takes from it
    adding = jitter.supply_gain(np.full(f.size, 0.01 + 0j), 20e9, 0.1e9)
    taking = jitter.supply_gain(np.full(f.size, 0.01 + 0j), 20e9, -0.1e9)
    assert jitter.rms_jitter(f, jitter.supply_timing(f, adding, 4.5e9, density)) == pytest.approx(1.5 * reference)
    assert jitter.rms_jitter(f, jitter.supply_timing(f, taking, 4.5e9, density)) == pytest.approx(0.5 * reference)
    # and a quarter turn apart they add in power
    crossed = jitter.supply_gain(np.full(f.size, 0.01j), 20e9, 0.2e9)
    assert jitter.rms_jitter(f, jitter.supply_timing(f, crossed, 4.5e9, density)) == \
        pytest.approx(math.sqrt(2) * reference)


def test_regulator_noise_on_a_free_running_ring():
    # 10 nV/sqrt(Hz) flat on vring at 20 MHz/mV and 4.5 GHz:
    # sqrt((K / f0)^2 S (1/LOW - 1/HIGH)) / (2 pi) = 22.4 ps
    f = np.geomspace(LOW, HIGH, 241)
    density = np.full(f.size, 1e-16)
    expected = math.sqrt((20e9 / 4.5e9) ** 2 * 1e-16 * (1 / LOW - 1 / HIGH)) / (2 * math.pi)
    assert expected == pytest.approx(22.4e-12, rel=0.01)
    assert jitter.rms_jitter(f, jitter.supply_timing(f, 20e9, 4.5e9, density)) == pytest.approx(expected, rel=1e-6)
    assert jitter.rms_jitter(f, jitter.supply_timing(f, 20e9, 4.5e9, 4 * density)) == \
        pytest.approx(2 * expected, rel=1e-6)


# AC and .noise sweeps on the jitter grid


def test_density_on_the_grid():
    swept = np.geomspace(1e4, 1e9, 51)
    grid = np.geomspace(LOW, HIGH, 241)
    found = jitter.density_on_grid(grid, swept, 1e-14 * (1e6 / swept) + 4e-17)
    assert found == pytest.approx(1e-14 * (1e6 / grid) + 4e-17, rel=2e-3)
    assert jitter.density_on_grid(grid, swept, 3e-16 * (1e6 / swept) ** 2) == \
        pytest.approx(3e-16 * (1e6 / grid) ** 2, rel=1e-9)


@pytest.mark.parametrize("swept, density", [
    (np.geomspace(2e5, 1e9, 5), np.ones(5)),
    (np.geomspace(1e4, 1e8, 5), np.ones(5)),
    (np.geomspace(1e4, 1e9, 5), np.array([1, 1, np.nan, 1, 1])),
    (np.geomspace(1e4, 1e9, 5), np.array([1, 1, 0, 1, 1])),
    (np.geomspace(1e4, 1e9, 5)[::-1], np.ones(5)),
    (np.geomspace(1e4, 1e9, 5), np.ones(4)),
])
def test_density_on_the_grid_refuses_a_bad_sweep(swept, density):
    with pytest.raises(MeasurementError):
        jitter.density_on_grid(np.geomspace(LOW, HIGH, 9), swept, density)


def test_rejection_on_the_grid():
    # -54 dB with a zero at 20 MHz and a pole at 600 MHz, swept 20 points a decade
    def rejection(f):
        return 0.002 * (1 + 1j * f / 20e6) / (1 + 1j * f / 600e6)

    swept = np.geomspace(1e4, 1e9, 101)
    grid = np.geomspace(LOW, HIGH, 241)
    found = jitter.response_on_grid(grid, swept, rejection(swept))
    assert np.abs(found) == pytest.approx(np.abs(rejection(grid)), rel=2e-3)
    assert np.angle(found) == pytest.approx(np.angle(rejection(grid)), abs=2e-3)
    # a negative gain keeps its sign
    assert jitter.response_on_grid(grid, swept, -rejection(swept)) == pytest.approx(-found, rel=1e-9)


def test_rejection_phase_is_unwrapped():
    # 20 ns of delay turns the phase through 2.5 whole turns by 125 MHz
    swept = np.geomspace(1e4, 1e9, 201)
    grid = np.geomspace(LOW, HIGH, 241)
    found = jitter.response_on_grid(grid, swept, 0.002 * np.exp(-2j * np.pi * swept * 20e-9))
    assert np.abs(found) == pytest.approx(np.full(grid.size, 0.002), rel=1e-9)
    error = np.angle(found * np.exp(2j * np.pi * grid * 20e-9))
    assert np.max(np.abs(error)) < 0.02
    with pytest.raises(MeasurementError):
        jitter.response_on_grid(grid, swept[:50], np.full(50, 0.002 + 0j))


def test_worst_rejection_in_either_order():
    f = np.array([1e4, 1e6, 1e8, 1e9])
    weak_high = np.array([0.1, 10 ** -3, 10 ** -2, 1.0])
    weak_low = np.array([0.1, 10 ** -2, 10 ** -3, 1.0])
    # the points outside the band do not count
    assert jitter.worst_rejection(f, weak_high) == (pytest.approx(-40.0), 1e8)
    assert jitter.worst_rejection(f, weak_low) == (pytest.approx(-40.0), 1e6)
    assert jitter.worst_rejection(f, -1j * weak_high) == (pytest.approx(-40.0), 1e8)
    with pytest.raises(MeasurementError):
        jitter.worst_rejection(np.array([1e4, 1e9]), np.array([0.1, 0.1]))


# ISF from kicks


PERIOD = 222e-12


def synthetic_edges(kicks, steps, count=60, alternate=0.15e-12, unsettled=0.05e-12):
    """Rising edges of a ring that each kick delays by its step, with alternate periods
    0.3 ps apart and the first edge after each kick not settled yet."""
    n = np.arange(count)
    edges = 1e-10 + n * PERIOD + alternate * (-1.0) ** n
    for kick, step in zip(kicks, steps):
        later = edges > kick
        edges[later] += step
        edges[np.argmax(later)] += unsettled
    return edges


def kick_plan(count=20, span=1.1):
    phases = (0.03 + np.arange(count) * span / count) % 1.0
    kicks = 1e-10 + (3 + 2 * np.arange(count)) * PERIOD + phases * PERIOD
    return kicks, phases


def test_kick_steps_recover_known_steps():
    kicks, phases = kick_plan()
    steps = 0.3e-12 * np.sin(2 * np.pi * phases) - 0.05e-12
    period, found, residual = jitter.kick_steps(synthetic_edges(kicks, steps), kicks, PERIOD * 1.003)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert found == pytest.approx(steps, abs=1e-17)
    assert residual < 1e-18


def test_kick_steps_keep_the_sign():
    kicks, phases = kick_plan()
    steps = 0.05e-12 + 0.03e-12 * np.cos(2 * np.pi * phases)
    _, later, _ = jitter.kick_steps(synthetic_edges(kicks, steps), kicks, PERIOD)
    _, earlier, _ = jitter.kick_steps(synthetic_edges(kicks, -steps), kicks, PERIOD)
    assert np.all(later > 0) and np.all(earlier < 0)
    assert earlier == pytest.approx(-later, abs=1e-17)


def test_isf_table_divides_by_the_charge():
    kicks, phases = kick_plan()
    steps = 0.3e-12 * np.sin(2 * np.pi * phases)
    one = jitter.isf_table(phases, steps, 1e-15)
    two = jitter.isf_table(phases, steps, 2e-15)
    assert np.all(np.diff(one[0]) >= 0)
    assert two[1] == pytest.approx(one[1] / 2)
    assert np.max(one[1]) == pytest.approx(300.0, rel=0.02)
    # interpolated around the cycle, also past its end
    assert jitter.isf_at(one, [0.25, 1.25]) == pytest.approx([300.0, 300.0], rel=0.03)


def test_kick_phases_from_the_reference_crossings():
    reference = 1e-10 + np.arange(10) * PERIOD
    kicks = reference[[2, 5, 7]] + np.array([0.1, 0.5, 0.9]) * PERIOD
    assert jitter.kick_phases(kicks, reference, PERIOD) == pytest.approx([0.1, 0.5, 0.9])
    with pytest.raises(MeasurementError):
        jitter.kick_phases([0.5e-10], reference, PERIOD)


def test_kick_steps_fail_on_a_missing_edge():
    kicks, phases = kick_plan()
    edges = synthetic_edges(kicks, np.full(kicks.size, 0.1e-12))
    with pytest.raises(MeasurementError):
        jitter.kick_steps(np.delete(edges, 30), kicks, PERIOD)


def test_kick_steps_fail_on_garbled_edges():
    kicks, _ = kick_plan()
    edges = synthetic_edges(kicks, np.full(kicks.size, 0.1e-12))
    edges[10] = np.nan
    with pytest.raises(MeasurementError):
        jitter.kick_steps(edges, kicks, PERIOD)
    with pytest.raises(MeasurementError):
        jitter.kick_steps(edges[:5], kicks, PERIOD)


def test_kicks_too_close_to_tell_apart():
    kicks, _ = kick_plan()
    crowded = np.sort(np.append(kicks, kicks[4] + 0.3 * PERIOD))
    edges = synthetic_edges(kicks, np.full(kicks.size, 0.1e-12))
    with pytest.raises(MeasurementError):
        jitter.kick_steps(edges, crowded, PERIOD)


def test_isf_table_fails_on_a_gap():
    phases = np.linspace(0, 0.6, 20)
    with pytest.raises(MeasurementError, match="without a sample"):
        jitter.isf_table(phases, np.ones(20) * 1e-13, 1e-15)
    with pytest.raises(MeasurementError):
        jitter.isf_table(np.linspace(0, 0.95, 20), np.ones(20), 0.0)


# cyclostationary sums


def test_rate_of_a_steady_source():
    h = np.full(8, 200.0)
    node = {"m": {"white": np.full(8, 1e-11), "flicker": np.full((8, 2), 2e-11)}}
    white, flicker = jitter.rate_densities(h, node, {}, -100.0)
    assert white == pytest.approx((200 * 1e-11) ** 2)
    assert flicker == pytest.approx([(200 * 2e-11) ** 2] * 2)


def test_flicker_averages_out_where_the_isf_changes_sign():
    h = np.array([200.0, -200.0] * 4)
    node = {"m": {"white": np.full(8, 1e-11), "flicker": np.full((8, 1), 1e-11)}}
    white, flicker = jitter.rate_densities(h, node, {}, 0.0)
    assert white == pytest.approx((200 * 1e-11) ** 2)
    assert flicker == pytest.approx([0.0], abs=1e-40)


def test_a_device_between_node_and_rail_sees_the_difference():
    h = np.full(4, 300.0)
    entry = {"white": np.full(4, 1e-11), "flicker": np.full((4, 1), 1e-11)}
    white, _ = jitter.rate_densities(h, {"p": entry}, {"p": entry}, 100.0)
    assert white == pytest.approx((200 * 1e-11) ** 2)
    same, _ = jitter.rate_densities(h, {"p": entry}, {"p": entry}, 300.0)
    assert same == pytest.approx(0.0, abs=1e-40)


# noise output files


def test_read_noise_splits_white_and_flicker():
    frequencies, devices = noise.read_noise(CASES / "noise_good.txt")
    assert frequencies == pytest.approx([1e5, 1e6])
    tail = devices["n.xcp_n18.nuptail"]
    # the two id entries add in power
    assert tail["white"] == pytest.approx([math.sqrt(5) * 1e-12] * 2)
    assert tail["flicker"] == pytest.approx([4e-12, 4e-12 / math.sqrt(10)])
    assert devices["n.xbias_n18.nref"]["flicker"][0] == pytest.approx(3e-12)


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_short.txt", "noise_unbalanced.txt", "noise_missing.txt"])
def test_read_noise_fails_on_bad_output(name):
    with pytest.raises(spice.SimulationError):
        noise.read_noise(CASES / name)


def test_read_noise_fails_on_a_transient_file():
    with pytest.raises(spice.SimulationError):
        noise.read_noise(CASES / "pump_nodes_good.txt")


def test_pump_currents_keep_the_pump_and_bias_apart():
    # densities at 0.1, 1 and 10 MHz, flicker falling as 1/f in power
    slope = np.array([math.sqrt(10), 1, 1 / math.sqrt(10)])
    devices = {
        "n.xcp_n18.nuptail": {"white": np.full(3, 2e-12), "flicker": 3e-12 * slope},
        "n.xbias_n18.nref": {"white": np.full(3, 1e-12), "flicker": 1e-12 * slope},
        "n.xcp_n14.nuptail": {"white": np.full(3, 9e-12), "flicker": 9e-12 * slope},
    }
    share = 60e-12 * 250e6
    found = noise.pump_currents(np.array([1e6, 1e5]), devices, 18, 60e-12, 250e6)
    assert found["pump"] == pytest.approx([share * 4e-24 + share ** 2 * 9e-24,
                                           share * 4e-24 + share ** 2 * 9e-23], rel=1e-6)
    assert found["bias"][0] == pytest.approx(share * 1e-24 + share ** 2 * 1e-24, rel=1e-6)
    with pytest.raises(spice.SimulationError):
        noise.pump_currents(np.array([1e6]), devices, 16, 60e-12, 250e6)


def test_phase_noise_file(tmp_path, point):
    f = np.geomspace(LOW, HIGH, 4)
    parts = {name: np.full(f.size, 1e-32) for name in (*jitter.SOURCES, "total")}
    parts["supply"] = np.full(f.size, 4e-32)
    path = tmp_path / "phase_noise.csv"
    jitter.write_phase_noise(path, f, parts, 4.5e9, "the model bench")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# written by the model bench")
    assert lines[1] == "frequency_hz,vco,pump,resistor,bias,reference,regulator,total,supply"
    values = [float(x) for x in lines[2].split(",")]
    assert values[0] == pytest.approx(1e5)
    assert values[1] == pytest.approx(10 * math.log10(0.5 * (2 * math.pi * 4.5e9) ** 2 * 1e-32), abs=1e-3)
    assert values[-1] - values[1] == pytest.approx(10 * math.log10(4), abs=1e-3)
    assert len(lines) == 2 + f.size
    del parts["supply"]
    with pytest.raises(KeyError):
        jitter.write_phase_noise(path, f, parts, 4.5e9, "the model bench")


# ISF from a synthetic run


def synthetic_run(step_of_phase, vdd=0.7, period=222e-12, settled=0.0):
    """Waveforms of an ISF run whose edges each kick delays by step_of_phase(phase of the kick).
    Before SETTLED the ring runs 1 % slow."""
    node, rail = noise.kick_times(period * 1.002, 0.8e-9 + settled)
    kicks = np.array(node + rail)
    delays = np.zeros(kicks.size)
    time = np.arange(0, kicks[-1] + 3 * period, 0.25e-12)
    shift = np.where(time < settled, 0.01 * (settled - time), 0.0)
    for k, kick in enumerate(kicks):
        before = float(np.sum(delays[:k]))
        phase = ((kick - before) / period) % 1.0
        delays[k] = step_of_phase(phase) if k < len(node) else 50e-15
        shift[time > kick] += delays[k]
    angle = 2 * np.pi * (time - shift) / period
    columns = {"v(vco_out)": vdd / 2 * (1 + np.sin(angle)), "v(vring)": 0.45 + 0.002 * np.sin(2 * angle),
               f"i({noise.fit.RING_METER})": np.full(time.size, 1.5e-3)}
    for index, name in enumerate(noise.RING_NODES):
        columns[f"v(xvco.{name})"] = 0.25 * (1 + np.sin(angle - 2 * np.pi * index / 8))
    return time, columns, node, rail, period * 1.002


def test_measure_isf_on_a_synthetic_run():
    step = lambda phase: 0.3e-12 * math.sin(2 * math.pi * phase) - 0.05e-12
    time, columns, node, rail, guess = synthetic_run(step)
    isf = noise.measure_isf(time, columns, node, rail, guess, 0.7, 0.3e-9)
    phases, h = isf["table"]
    expected = np.array([step(p) for p in phases]) / noise.KICK_CHARGE
    assert isf["period"] == pytest.approx(222e-12, rel=1e-6)
    assert h == pytest.approx(expected, abs=3.0)
    assert isf["rail"] == pytest.approx([50.0, 50.0], abs=3.0)
    assert isf["samples"]["a1"].size == noise.NOISE_PHASES
    # the samples start on a1's rising crossing, and the rail's are vring's
    assert isf["samples"]["a1"][0] == pytest.approx(0.25, abs=0.01)
    assert isf["samples"]["rail"] == pytest.approx(np.full(noise.NOISE_PHASES, 0.45), abs=0.0021)


def test_measure_isf_fits_from_the_settled_time_on():
    step = lambda phase: 0.2e-12 * math.cos(2 * math.pi * phase)
    time, columns, node, rail, guess = synthetic_run(step, settled=1.5e-9)
    isf = noise.measure_isf(time, columns, node, rail, guess, 0.7, 1.5e-9)
    assert isf["period"] == pytest.approx(222e-12, rel=1e-6)
    assert isf["table"][1] == pytest.approx(np.array([step(p) for p in isf["table"][0]]) / noise.KICK_CHARGE, abs=3.0)
    # the slow start left in the fit spoils it
    with pytest.raises(MeasurementError):
        noise.measure_isf(time, columns, node, rail, guess, 0.7, 0.1e-9)


def test_measure_isf_sign_follows_the_steps():
    time, columns, node, rail, guess = synthetic_run(lambda phase: -0.2e-12)
    isf = noise.measure_isf(time, columns, node, rail, guess, 0.7, 0.3e-9)
    assert isf["table"][1] == pytest.approx(np.full(len(node), -200.0), abs=3.0)


def test_measure_isf_fails_without_kicked_edges():
    time, columns, node, rail, guess = synthetic_run(lambda phase: 0.1e-12)
    keep = time < node[5]
    with pytest.raises(MeasurementError):
        noise.measure_isf(time[keep], {k: v[keep] for k, v in columns.items()}, node, rail, guess, 0.7, 0.3e-9)


def ring_isf():
    phases = noise.NOISE_PHASES
    return {"table": (np.linspace(0, 1, 8, endpoint=False), np.full(8, 200.0)),
            "phases": np.arange(phases) / phases, "rail": np.array([-2.0, -2.0])}


def test_vco_timing_adds_the_ring_nodes():
    phases = noise.NOISE_PHASES
    flicker = 1e-12 * np.array([math.sqrt(10), 1, 1 / math.sqrt(10)])
    steady = {"white": np.full(3, 1e-11), "flicker": flicker}
    # the next stage's PMOS only leaks into a1 through its gate, and belongs to its own node
    foreign = {"white": np.full(3, 2e-15), "flicker": 1e-3 * flicker}
    node = {"n.xvco.na1n1": steady, "n.xvco.na1p1": steady, "n.xvco.na2p1": foreign}
    # a1's PMOS carries its current out of vring, whose kick sensitivity is -2 s/C
    rail = {"n.xvco.na1p1": steady, "n.xvco.na2p1": {"white": np.full(3, 1e-11), "flicker": flicker}}
    data = {(p, "node"): node for p in range(phases)} | {(p, "rail"): rail for p in range(phases)}
    f = np.array([1e6])
    timing, parts = noise.vco_timing(ring_isf(), data, f)
    white = 8 * ((200 * 1e-11) ** 2 + (202 * 1e-11) ** 2)
    flick = 8 * ((200 * 1e-12) ** 2 + (202 * 1e-12) ** 2)
    assert parts["white"] == pytest.approx(white)
    assert parts["flicker_1mhz"] == pytest.approx(flick)
    assert parts["exponent"] == pytest.approx(1.0)
    assert timing == pytest.approx((white + flick) / (2 * math.pi * 1e6) ** 2)
    missing = dict(data)
    missing[(3, "node")] = {"n.xvco.na1n1": steady}
    with pytest.raises(spice.SimulationError):
        noise.vco_timing(ring_isf(), missing, f)


def test_vco_timing_refuses_a_false_operating_point():
    phases = noise.NOISE_PHASES
    flicker = 1e-12 * np.array([math.sqrt(10), 1, 1 / math.sqrt(10)])
    quiet = {"n.xvco.na1n1": {"white": np.full(3, 1e-11), "flicker": flicker},
             "n.xvco.na1p1": {"white": np.full(3, 1e-11), "flicker": flicker}}
    wild = {**quiet, "n.xvco.na1p1": {"white": np.full(3, 4e-9), "flicker": flicker}}
    data = {(p, "node"): (wild if p == 5 else quiet) for p in range(phases)}
    data |= {(p, "rail"): quiet for p in range(phases)}
    with pytest.raises(spice.SimulationError, match="phase 5"):
        noise.vco_timing(ring_isf(), data, np.array([1e6]))
    # a device that is only loud for a few phases of the cycle is not refused
    loud = {**quiet, "n.xvco.na1p1": {"white": np.full(3, 8e-11), "flicker": flicker}}
    data = {(p, "node"): (loud if p < 4 else quiet) for p in range(phases)}
    data |= {(p, "rail"): quiet for p in range(phases)}
    noise.vco_timing(ring_isf(), data, np.array([1e6]))


def test_isf_point_takes_the_trimmed_band_or_the_nearest_one():
    model = design_point()
    band = next(b for b in range(16) if 0.2 <= model.lock_vctrl(b, 4.5e9) <= 0.5)
    assert noise.isf_point(model, band) == (band, pytest.approx(model.lock_vctrl(band, 4.5e9)))
    chosen, vctrl = noise.isf_point(model, -1)
    assert abs(vctrl - model.taps[2]) == pytest.approx(
        min(abs(model.lock_vctrl(b, 4.5e9) - model.taps[2]) for b in range(16)
            if math.isfinite(model.lock_vctrl(b, 4.5e9))))


def test_ring_head_puts_the_ring_on_its_regulator(monkeypatch):
    monkeypatch.setattr(spice, "preamble", lambda: "* preamble\n")
    head = noise.ring_head(5, 0.3227, 0.7)
    assert "xvreg vdd 0 vctrl hi lo vring vreg" in head and "vcontrol vctrl 0 0.32270" in head
    assert f"xvco vdd 0 vring_ring " in head and f"{noise.fit.RING_METER} vring vring_ring 0" in head
    assert "vsupply vdd 0 {vdd}\n" in head and ".ic v(xvco.a1)=0" in head
    moved = noise.ring_head(5, 0.3227, 0.7, supply=0.707)
    assert "vsupply vdd 0 0.70700\n" in moved and "vbench vddb 0 {vdd}" in moved
    deck = noise.ring_deck("test", head, 1.1e-12, 3e-9, "gminsteps=0", [("rail", "vring", [2e-9])])
    assert "ikick_rail 0 vring pwl(" in deck and ".option method=trap gminsteps=0" in deck
    assert ".save v(vco_out) v(vring) i(vmeter_ring) v(xvco.a1)" in deck
    assert ".tran 1.1e-12 3.000000e-09 0 1.1e-12\n" in deck and "uic" not in deck


def test_level_between_takes_whole_double_periods():
    period = 222e-12
    time = np.arange(0, 3e-9, 0.5e-12)
    angle = 2 * np.pi * time / period
    columns = {"v(vco_out)": 0.35 * (1 + np.sin(angle)), "v(vring)": 0.43 + 0.003 * np.sin(2 * angle),
               f"i({noise.fit.RING_METER})": 1.2e-3 * (1 + 0.5 * np.cos(angle))}
    edges = waveform.crossings(time, columns["v(vco_out)"], 0.35, "rise")
    found = noise.level_between(time, columns, 0.7, edges[3] - 1e-12, edges[10] + 1e-12, "test")
    assert found["settled_s"] == pytest.approx(edges[3]) and found["end_s"] == pytest.approx(edges[9])
    assert found["hz"] == pytest.approx(1 / period, rel=1e-5)
    assert found["vring"] == pytest.approx(0.43, abs=2e-6)
    assert found["current"] == pytest.approx(1.2e-3, rel=1e-4)
    with pytest.raises(MeasurementError):
        noise.level_between(time, columns, 0.7, edges[3], edges[4], "test")


def test_solve_group_shares_the_solver_settings(monkeypatch, tmp_path):
    # the second deck loses its operating point with the first settings, so both are tried again
    calls = []
    settings = noise.fit.HELD_OPTIONS

    def run_cut(name, body, names, cut, folder):
        calls.append(body)
        if body == "b:" + settings[0]:
            raise spice.OperatingPointLost(f"{name}: Error: Transient op failed")
        # the short runs stop a few time steps after the operating point
        assert cut(np.array([0.0, 5e-12]), {}) is None and cut(np.array([0.0, 20e-12]), {}) == 20e-12
        return None

    monkeypatch.setattr(spice, "run_cut", run_cut)
    monkeypatch.setattr(noise.fit, "solver_order", lambda: [0, 1])
    decks = [("a", lambda options: "a:" + options), ("b", lambda options: "b:" + options)]
    assert noise.solve_group(decks, tmp_path, 1e-12) == settings[1]
    assert calls == ["a:" + settings[0], "b:" + settings[0], "a:" + settings[1], "b:" + settings[1]]
    # a set is dropped at its first failure
    calls.clear()
    assert noise.solve_group(decks[::-1], tmp_path, 1e-12) == settings[1]
    assert calls == ["b:" + settings[0], "b:" + settings[1], "a:" + settings[1]]
    # a deck that no settings solve fails the bench
    monkeypatch.setattr(spice, "run_cut", lambda *args: (_ for _ in ()).throw(spice.OperatingPointLost("lost")))
    with pytest.raises(spice.SimulationError, match="no solver settings"):
        noise.solve_group(decks, tmp_path, 1e-12)


# the regulator's AC and noise runs


def test_regulator_deck(monkeypatch):
    monkeypatch.setattr(spice, "preamble", lambda: "* preamble\n")
    deck = noise.regulator_deck(0.7, 0.3227, 390.0, 1.5e-12, "ac.txt", "noise.raw", "gminsteps=0")
    assert "vsupply vdd 0 0.70000 ac 1\n" in deck and "xvreg vdd 0 vctrl hi lo vring vreg" in deck
    assert "rring vring 0 390 noisy=0\n" in deck and "cring vring 0 1.5e-12\n" in deck
    assert "noise v(vring) vsupply dec 20 10000 1e+09 1" in deck and ".option gminsteps=0" in deck
    assert "ac dec 20 10000 1e+09" in deck and "v(xvreg.gate)=0.500" in deck


def test_regulator_deck_moves_on_after_a_lost_operating_point(monkeypatch, tmp_path):
    # an AC run reports its lost operating point as a lost time step at frequency 0
    tried = []

    def run(name, body, folder):
        tried.append(body)
        if len(tried) == 1:
            raise spice.SimulationError(f'{name}: doAnalyses: AC:  Timestep too small; frequency = 0: trouble')
        return "log"

    monkeypatch.setattr(spice, "run", run)
    assert noise.run_solved("jitter_regulator", lambda options: options, tmp_path) == "log"
    assert tried == noise.REGULATOR_OPTIONS[:2]
    monkeypatch.setattr(spice, "run", lambda *args: (_ for _ in ()).throw(spice.SimulationError("lost")))
    with pytest.raises(spice.SimulationError, match="no solver settings"):
        noise.run_solved("jitter_regulator", lambda options: options, tmp_path)


def test_regulator_density_keeps_the_regulator_alone():
    frequencies, density, devices = noise.regulator_density(CASES / "noise_regulator.txt")
    assert frequencies == pytest.approx([1e5, 1e6])
    # the pass device's two entries add in power, the tie cell is left out
    assert density == pytest.approx([(3e-8) ** 2 + (4e-8) ** 2 + (1e-8) ** 2, (1e-8) ** 2 + (1e-8) ** 2], rel=1e-9)
    assert sorted(devices) == ["npass", "rfilter"]
    with pytest.raises(spice.SimulationError):
        noise.regulator_density(CASES / "noise_good.txt")


def test_largest_shares_in_either_order():
    f = np.array([1e5, 1e6])
    devices = {"npass": np.array([25e-16, 1e-16]), "rfilter": np.array([1e-16, 3e-16]), "rtop": np.array([0.0, 0.0])}
    assert noise.largest_shares(f, devices, 1.1e5, 2) == [("npass", pytest.approx(25 / 26)),
                                                          ("rfilter", pytest.approx(1 / 26))]
    assert noise.largest_shares(f, devices, 0.9e6, 2) == [("rfilter", pytest.approx(0.75)),
                                                          ("npass", pytest.approx(0.25))]
    with pytest.raises(spice.SimulationError):
        noise.largest_shares(f, {"rtop": np.zeros(2)}, 1e6)


def test_rejection_file():
    frequencies, rejection = noise.read_rejection(CASES / "jitter_rejection.txt")
    assert frequencies == pytest.approx([1e4, 1e6, 1e8])
    assert rejection == pytest.approx([0.002 - 2e-5j, 0.0016 + 1e-4j, 0.005 + 0.01j])
    with pytest.raises(spice.SimulationError):
        noise.read_rejection(CASES / "jitter_rejection_garbled.txt")
    with pytest.raises(spice.SimulationError):
        noise.read_rejection(CASES / "jitter_rejection_missing.txt")
