import json
import math

import control
import numpy as np
import pytest

from maklink import fit, model, spice
from maklink.model import CornerModel, ModelError, Plant


@pytest.fixture
def corner():
    return model.design_point()


def band_near_mid(corner, div_sel):
    target = model.DIVIDE[div_sel] * corner.fref
    return min(range(16), key=lambda band: abs(corner.vco_hz(band, corner.taps[2]) - target))


def locked_plant(corner, div_sel=1, **state):
    band = band_near_mid(corner, div_sel)
    vctrl = corner.lock_vctrl(band, model.DIVIDE[div_sel] * corner.fref)
    return Plant(corner, vctrl=vctrl, band=band, div_sel=div_sel, **state), band


# open loop


def test_sampled_open_loop_meets_the_continuous_form_when_sampling_is_fast():
    # R, C1, C2 of the design point with 100 uA and 2.47 GHz/V at N = 16, sampled at 100 GHz
    args = (100e-6, -2.47e9, 6.5e3, 11.8e-12, 0.34e-12, 16)
    for f in (1e6, 12.5e6, 60e6):
        continuous = model.continuous_open_loop(f, *args)
        sampled = model.sampled_open_loop(f, *args, period=1e-11)
        assert abs(sampled / continuous - 1) < 1e-3


def test_continuous_open_loop_closed_form():
    # |L| = Icp Kvco |1 + jw R C1| / (w^2 N (C1 + C2) |1 + jw R Cs|), checked by hand at 12.5 MHz
    icp, kvco, r, c1, c2, n = 100e-6, 2.47e9, 6.5e3, 11.8e-12, 0.34e-12, 16
    w = 2 * math.pi * 12.5e6
    cs = c1 * c2 / (c1 + c2)
    hand = icp * kvco * math.hypot(1, w * r * c1) / (w * w * n * (c1 + c2) * math.hypot(1, w * r * cs))
    assert abs(model.continuous_open_loop(12.5e6, icp, kvco, r, c1, c2, n)) == pytest.approx(hand, rel=1e-9)


def test_sampled_open_loop_is_the_aliased_continuous_one():
    # impulse sampling: L(e^jwT) = sum over k of L(j(w + k ws))
    args = (100e-6, -2.0e9, 6.5e3, 11.8e-12, 0.34e-12, 16)
    for f in (3e6, 12.5e6, 40e6):
        images = f + 250e6 * np.arange(-20000, 20001)
        aliased = np.sum(model.continuous_open_loop(images, *args))
        sampled = model.sampled_open_loop(f, *args, period=4e-9)
        assert abs(sampled / aliased - 1) < 1e-3


def test_design_point_crossover_and_margin():
    # the design point crosses at 12.56 MHz with 71.0 deg in continuous time, 12.74 MHz with 68.4 deg sampled
    args = (100e-6, -2.0e9, 6.5e3, 11.8e-12, 0.34e-12, 16)
    fc_c, pm_c = model.margins(model.continuous_loop(*args))
    fc_s, pm_s = model.margins(model.sampled_loop(*args, period=4e-9))
    assert fc_c == pytest.approx(12.56e6, rel=2e-3)
    assert pm_c == pytest.approx(71.0, abs=0.1)
    assert fc_s == pytest.approx(12.74e6, rel=2e-3)
    assert pm_s == pytest.approx(68.4, abs=0.1)


def test_loop_gain_scales_the_crossover():
    args = (6.5e3, 11.8e-12, 0.34e-12, 16)
    low, _ = model.margins(model.sampled_loop(50e-6, 2e9, *args, period=4e-9))
    high, _ = model.margins(model.sampled_loop(100e-6, 2e9, *args, period=4e-9))
    assert 1.6 < high / low < 2.1


def type_two_loop(crossover_hz, margin_deg, total_f=15e-12, divide=16, kvco_hz=2e9):
    """Pump current and filter whose continuous loop crosses at CROSSOVER_HZ with MARGIN_DEG,
    the zero and pole placed about the crossover so that the phase peaks there."""
    w = 2 * math.pi * crossover_hz
    sine = math.sin(math.radians(margin_deg))
    ratio = (1 + sine) / (1 - sine)
    tz, tp = math.sqrt(ratio) / w, 1 / (math.sqrt(ratio) * w)
    c2 = total_f / ratio
    c1 = total_f - c2
    gain = w * w / math.sqrt(ratio)
    return gain * divide * total_f / kvco_hz, kvco_hz, tz / c1, c1, c2, divide


# control warns that it falls back to its frequency-grid method for a loop sampled this fast
@pytest.mark.filterwarnings("ignore:stability_margins")
def test_type_two_loop_meets_its_analytic_crossover_and_margin():
    args = type_two_loop(12.5e6, 60.0)
    fc, pm = model.margins(model.continuous_loop(*args))
    assert fc == pytest.approx(12.5e6, rel=1e-6)
    assert pm == pytest.approx(60.0, abs=1e-4)

    # sampled 2000 times faster than the crossover, the discrete loop is the continuous one
    fc, pm = model.margins(model.sampled_loop(*args, period=1 / (2000 * 12.5e6)))
    assert fc == pytest.approx(12.5e6, rel=2e-3)
    assert pm == pytest.approx(60.0, abs=0.3)


@pytest.mark.filterwarnings("ignore:stability_margins")
def test_type_two_loop_figures_catch_a_doubled_gain_and_a_swapped_sign():
    icp, *rest = type_two_loop(12.5e6, 60.0)
    period = 1 / (2000 * 12.5e6)
    fc, pm = model.margins(model.sampled_loop(2 * icp, *rest, period=period))
    assert not fc == pytest.approx(12.5e6, rel=0.1)
    assert not pm == pytest.approx(60.0, abs=1)
    fc, pm = model.margins(model.sampled_loop(icp, *rest, period=period, polarity=-1))
    assert fc == pytest.approx(12.5e6, rel=2e-3)
    assert pm == pytest.approx(60.0 - 180, abs=0.3)


def test_sampled_loop_is_the_impulse_invariant_continuous_one():
    # control's own impulse-invariant sampling of L(s) at 250 MHz, against the closed form
    args = type_two_loop(12.5e6, 60.0)
    ours = model.sampled_loop(*args, period=4e-9)
    theirs = control.sample_system(model.continuous_loop(*args), 4e-9, method="impulse")
    grid = np.geomspace(1e5, 124e6, 50)
    assert np.allclose(model.respond(ours, grid), model.respond(theirs, grid), rtol=1e-9, atol=0)
    assert model.margins(ours) == pytest.approx(model.margins(theirs), rel=1e-6)
    # the sampling costs phase, which is why the bench reads the sampled loop
    assert model.margins(ours)[1] < 59


def test_sampled_loop_with_a_rail_pole_is_the_impulse_invariant_continuous_one():
    # the closed form with the regulator's pole against control's own impulse-invariant sampling
    args = type_two_loop(12.5e6, 60.0)
    grid = np.geomspace(1e5, 124e6, 50)
    for pole_hz in (60e6, 300e6, 750e6):
        ours = model.sampled_loop(*args, period=4e-9, pole_hz=pole_hz)
        theirs = control.sample_system(model.continuous_loop(*args, pole_hz=pole_hz), 4e-9, method="impulse")
        assert np.allclose(model.respond(ours, grid), model.respond(theirs, grid), rtol=1e-8, atol=0)


def test_sampled_loop_with_a_rail_pole_is_the_aliased_continuous_one():
    args = (100e-6, -2.0e9, 6.5e3, 11.8e-12, 0.34e-12, 16)
    for f in (3e6, 12.5e6, 40e6):
        images = f + 250e6 * np.arange(-20000, 20001)
        aliased = np.sum(model.continuous_open_loop(images, *args, pole_hz=300e6))
        sampled = model.sampled_open_loop(f, *args, period=4e-9, pole_hz=300e6)
        assert abs(sampled / aliased - 1) < 1e-3


def test_sampled_loop_without_a_rail_pole_is_the_old_one():
    args = (100e-6, -2.0e9, 6.5e3, 11.8e-12, 0.34e-12, 16)
    grid = np.geomspace(1e5, 124e6, 50)
    old = model.respond(model.sampled_loop(*args, period=4e-9), grid)
    far = model.respond(model.sampled_loop(*args, period=4e-9, pole_hz=1e15), grid)
    assert np.allclose(far, old, rtol=1e-6, atol=0)


def test_rail_pole_costs_phase_at_the_crossover():
    # A pole well above the crossover leaves the crossover nearly alone. Sampled, it costs less
    # than the atan(fc / fp) of the continuous loop, about half of it here, as the sampling
    # itself costs less than a hold.
    args = (100e-6, -2.0e9, 6.5e3, 11.8e-12, 0.34e-12, 16)
    fc, margin = model.margins(model.sampled_loop(*args, period=4e-9))
    losses = []
    for pole_hz in (150e6, 500e6):
        fc_pole, margin_pole = model.margins(model.sampled_loop(*args, period=4e-9, pole_hz=pole_hz))
        assert fc_pole == pytest.approx(fc, rel=0.03)
        losses.append(margin - margin_pole)
        assert 0.3 < losses[-1] / math.degrees(math.atan(fc / pole_hz)) < 0.7
    assert losses[0] > 2 * losses[1]
    # the same loop with twice the gain or the opposite sign must not look the same
    fc_double, _ = model.margins(model.sampled_loop(200e-6, *args[1:], period=4e-9, pole_hz=300e6))
    assert fc_double / fc > 1.6
    _, margin_swapped = model.margins(model.sampled_loop(*args, period=4e-9, polarity=-1, pole_hz=300e6))
    assert margin_swapped < 0


def regulated(corner, band=None, pole_hz=300e6, midband=0.77, slow_s=0.72e-6):
    band = band_near_mid(corner, 1) if band is None else band
    return corner.with_regulator(band, pole_hz, midband, slow_s), band


def test_loop_figures_read_the_midband_gain_and_the_pole(corner):
    plain_band = band_near_mid(corner, 1)
    plain = model.loop_figures(corner, plain_band, 36, 1)
    local, band = regulated(corner, midband=1.0)
    pole = model.loop_figures(local, band, 36, 1)
    assert pole["bandwidth_hz"] == pytest.approx(plain["bandwidth_hz"], rel=0.02)
    assert 0.3 < plain["phase_margin_deg"] - pole["phase_margin_deg"] < math.degrees(
        math.atan(plain["bandwidth_hz"] / 300e6))
    local, band = regulated(corner)
    lower = model.loop_figures(local, band, 36, 1)
    assert lower["kvco_loop_hz"] == pytest.approx(0.77 * lower["kvco_hz"], rel=1e-12)
    assert lower["kvco_hz"] == pytest.approx(plain["kvco_hz"], rel=1e-12)
    assert 0.7 < lower["bandwidth_hz"] / plain["bandwidth_hz"] < 0.9
    # the same gain on a plain model gives the same loop
    scaled = model.loop_figures(corner.moved(gain=0.77), plain_band, 36, 1)
    assert scaled["bandwidth_hz"] == pytest.approx(lower["bandwidth_hz"], rel=0.02)


def test_regulator_of_the_nearest_measured_band(corner):
    assert corner.regulator(3) is None
    local = corner.with_regulator(4, 300e6, 0.8, 1e-6).with_regulator(9, 500e6, 0.7, 2e-6)
    assert local.regulator(4) == (300e6, 0.8, 1e-6)
    assert local.regulator(6) == (300e6, 0.8, 1e-6)
    assert local.regulator(7) == (500e6, 0.7, 2e-6)
    assert local.regulator(15) == (500e6, 0.7, 2e-6)
    assert corner.regulators == {}


def test_regulators_survive_json(tmp_path, corner):
    local, band = regulated(corner)
    path = tmp_path / "corner.json"
    local.to_json(path)
    again = CornerModel.from_json(path)
    assert again.regulators == local.regulators
    assert again.regulator(band) == (300e6, 0.77, 0.72e-6)


@pytest.mark.parametrize("entry", [
    {"pole_hz": 0.0, "midband": 0.8, "slow_s": 1e-6},
    {"pole_hz": float("inf"), "midband": 0.8, "slow_s": 1e-6},
    {"pole_hz": 3e8, "midband": 2.0, "slow_s": 1e-6},
    {"pole_hz": 3e8, "midband": 0.8, "slow_s": -1e-6},
    {"pole_hz": 3e8, "midband": 0.8},
])
def test_bad_regulators_raise(corner, entry):
    with pytest.raises(ModelError):
        CornerModel(**{**vars_of(corner), "regulators": {3: entry}})
    with pytest.raises(ModelError):
        CornerModel(**{**vars_of(corner), "regulators": {16: {"pole_hz": 3e8, "midband": 0.8, "slow_s": 1e-6}}})


def test_plant_with_a_far_pole_and_no_doublet_is_the_plain_plant(corner):
    band = band_near_mid(corner, 1)
    vctrl = corner.lock_vctrl(band, 16 * corner.fref)
    plain = model.phase_step_response(corner, band, 36, 1, 80, 100e-12, vctrl, vctrl)
    far = corner.with_regulator(band, 1e13, 1.0, 0.0)
    regulated_errors = model.phase_step_response(far, band, 36, 1, 80, 100e-12, vctrl, vctrl)
    assert np.max(np.abs(regulated_errors - plain)) < 0.01e-12


def z_domain_step(corner, band, icp, divide, pole_hz, gain_share, cycles, step):
    """Phase errors of the sampled closed loop after STEP, with the ring's gain scaled by
    GAIN_SHARE and the rail's pole."""
    from scipy.signal import lfilter

    vctrl = corner.lock_vctrl(band, divide * corner.fref)
    up, dn = corner.pump_current(vctrl, icp)
    loop = model.sampled_loop(0.5 * (up + dn), gain_share * corner.kvco(band, vctrl), corner.r_ohm, corner.c1_f,
                              corner.c2_f, divide, 1 / corner.fref, 1, pole_hz)
    numerator, denominator = np.ravel(loop.num[0][0]), np.ravel(loop.den[0][0])
    numerator = np.concatenate([np.zeros(denominator.size - numerator.size), numerator])
    return lfilter(denominator, denominator + numerator, np.full(cycles, step))


@pytest.mark.parametrize("pole_hz", [60e6, 300e6])
def test_plant_with_a_rail_pole_meets_the_z_domain_for_a_small_step(corner, pole_hz):
    local, band = regulated(corner, pole_hz=pole_hz, midband=1.0, slow_s=0.0)
    vctrl = local.lock_vctrl(band, 16 * local.fref)
    expected = z_domain_step(local, band, 36, 16, pole_hz, 1.0, 60, 5e-12)
    errors = model.phase_step_response(local, band, 36, 1, 60, 5e-12, vctrl, vctrl)
    assert np.max(np.abs(errors - expected)) < 0.05 * 5e-12
    # against the loop without the pole the difference shows
    plain = z_domain_step(local, band, 36, 16, math.inf, 1.0, 60, 5e-12)
    if pole_hz < 100e6:
        assert np.max(np.abs(errors - plain)) > 0.1 * 5e-12


def test_plant_doublet_leaves_the_midband_gain_in_the_loop(corner):
    # with the doublet far slower than the run, the loop sees the midband share of the gain
    local, band = regulated(corner, pole_hz=1e12, midband=0.77, slow_s=1e-3)
    vctrl = local.lock_vctrl(band, 16 * local.fref)
    expected = z_domain_step(local, band, 36, 16, math.inf, 0.77, 60, 5e-12)
    errors = model.phase_step_response(local, band, 36, 1, 60, 5e-12, vctrl, vctrl)
    assert np.max(np.abs(errors - expected)) < 0.05 * 5e-12
    full = z_domain_step(local, band, 36, 16, math.inf, 1.0, 60, 5e-12)
    assert np.max(np.abs(errors - full)) > 0.1 * 5e-12


def test_plant_doublet_settles_to_the_static_gain(corner):
    # held force tap: after a few slow time constants the ring runs at the table's frequency
    local, band = regulated(corner, pole_hz=300e6, midband=0.77, slow_s=50e-9)
    plant = Plant(local, vctrl=corner.taps[2], band=band)
    for _ in range(200):
        plant.step(band, 36, 1, False, 3)
    assert plant.vco_hz == pytest.approx(local.vco_hz(band, corner.taps[3]), rel=1e-5)
    assert plant.drive() == pytest.approx(corner.taps[3], abs=1e-5)


def test_margins_without_a_crossover_are_nan():
    # 1 A of pump keeps |L| near 900 at half the reference, so the loop never crosses
    fc, pm = model.margins(model.sampled_loop(1.0, 2e9, 5.23e3, 14.6e-12, 0.417e-12, 16, 4e-9))
    assert math.isnan(fc) and math.isnan(pm)


def test_swapped_pump_leaves_no_margin(corner):
    band = band_near_mid(corner, 1)
    good = model.loop_figures(corner, band, 36, 1)
    swapped = model.loop_figures(CornerModel(**{**vars_of(corner), "pump_sign": -1}), band, 36, 1)
    assert good["phase_margin_deg"] > 55
    assert swapped["bandwidth_hz"] == pytest.approx(good["bandwidth_hz"], rel=1e-6)
    assert swapped["phase_margin_deg"] < 0


def test_time_domain_meets_the_z_domain_for_a_small_step(corner):
    # E(z) = e0 (1 - z^-1)(1 - a z^-1) / (D(z) + N(z)), the closed loop of sampled_open_loop
    from scipy.signal import lfilter

    plant, band = locked_plant(corner)
    vctrl = plant.vctrl
    up, dn = corner.pump_current(vctrl, 36)
    period = 1 / corner.fref
    total = corner.c1_f + corner.c2_f
    tz = corner.r_ohm * corner.c1_f
    tp = tz * corner.c2_f / total
    gain = 0.5 * (up + dn) * abs(corner.kvco(band, vctrl)) / (16 * total)
    a = math.exp(-period / tp)
    denominator = np.polymul([1, -2, 1], [1, -a])
    numerator = period * gain * (period * np.array([0, 1, -a]) + (tz - tp) * (1 - a) * np.array([0, 1, -1]))
    closed = denominator + np.append(numerator, 0.0)
    expected = lfilter(denominator, closed, np.full(60, 5e-12))
    errors = model.phase_step_response(corner, band, 36, 1, 60, 5e-12, vctrl, vctrl)
    assert np.max(np.abs(errors - expected)) < 0.05 * 5e-12


def vars_of(corner):
    return {name: getattr(corner, name) for name in corner.__dataclass_fields__}


# time domain


def test_phase_step_decays_with_the_right_sign(corner):
    band = band_near_mid(corner, 1)
    vctrl = corner.lock_vctrl(band, 16 * corner.fref)
    errors = model.phase_step_response(corner, band, 36, 1, 150, 100e-12, vctrl, vctrl)
    assert errors[0] == pytest.approx(100e-12, abs=2e-12)
    assert errors[1] < errors[0]
    assert abs(errors[-1]) < 2e-12
    # a feedback edge that lags makes UP pull vctrl down, which speeds up this VCO
    plant, band = locked_plant(corner, phase_error=100e-12)
    before = plant.vctrl
    plant.step(band, 36, 1, True, 0)
    assert plant.vctrl < before


def test_leading_feedback_raises_vctrl(corner):
    plant, band = locked_plant(corner, phase_error=-100e-12)
    before = plant.vctrl
    # the DN pulse before the first reference edge is counted in the starting vctrl, so the
    # correction shows from the third edge
    errors = []
    for _ in range(3):
        plant.step(band, 36, 1, True, 0)
        errors.append(plant.phase_error)
    assert plant.vctrl > before
    assert errors[0] == pytest.approx(-100e-12, abs=1e-15)
    assert -100e-12 < errors[2] < -50e-12


def test_swapped_pump_sign_runs_away(corner):
    swapped = CornerModel(**{**vars_of(corner), "pump_sign": -1})
    band = band_near_mid(swapped, 1)
    vctrl = swapped.lock_vctrl(band, 16 * swapped.fref)
    errors = model.phase_step_response(swapped, band, 36, 1, 40, 20e-12, vctrl, vctrl)
    assert np.max(np.abs(errors)) > 500e-12


def test_cnt_clk_counts_8n_in_16_cycles_at_lock(corner):
    for div_sel in (0, 1, 2):
        n = model.DIVIDE[div_sel]
        plant, band = locked_plant(corner, div_sel=div_sel)
        counts = [len(plant.step(band, 36, div_sel, True, 0)) for _ in range(48)]
        assert sum(counts[16:32]) == 8 * n
        assert sum(counts[16:48]) == 16 * n


def test_cnt_clk_edges_lie_in_the_period_and_follow_the_vco(corner):
    plant = Plant(corner, band=4)
    edges = []
    for k in range(4):
        times = plant.step(4, 36, 1, False, 2)
        assert all(0 <= t < plant.reference_period for t in times)
        edges += [t + k * plant.reference_period for t in times]
    spacing = np.diff(edges)
    assert np.allclose(spacing, 2 / corner.vco_hz(4, corner.taps[2]), rtol=1e-3)


def test_force_taps_pull_vctrl_and_c1(corner):
    plant = Plant(corner, vctrl=0.6, c1top=0.1)
    for _ in range(16):
        plant.step(8, 36, 1, False, 3)
    assert plant.vctrl == pytest.approx(corner.taps[3], abs=1e-4)
    assert plant.c1top == pytest.approx(corner.taps[3], abs=1e-4)


def test_stopped_reference_drives_dn_only(corner):
    plant, band = locked_plant(corner)
    before = plant.vctrl
    for _ in range(4):
        plant.step(band, 36, 1, True, 0, reference=False)
    # feedback edges keep coming without reference edges, so DN holds and vctrl climbs
    assert plant.vctrl > before + 0.05


def test_reference_shift_moves_the_phase_error(corner):
    plant, band = locked_plant(corner)
    plant.step(band, 36, 1, True, 0)
    plant.shift_reference(50e-12)
    plant.step(band, 36, 1, True, 0)
    assert plant.phase_error == pytest.approx(-50e-12, abs=3e-12)


def test_moved_scales_gain_and_frequency(corner):
    moved = corner.moved(gain=1.5, frequency=0.8)
    assert moved.kvco(5, 0.35) == pytest.approx(1.5 * 0.8 * corner.kvco(5, 0.35), rel=1e-6)
    assert moved.vco_hz(5, corner.taps[2]) == pytest.approx(0.8 * corner.vco_hz(5, corner.taps[2]), rel=1e-9)


def test_pump_current_interpolates_in_code_and_vctrl(corner):
    up, dn = corner.pump_current(0.5, 36)
    assert up == pytest.approx(100e-6, rel=1e-6)
    up, _ = corner.pump_current(0.2, 36)
    assert up == pytest.approx(90.1e-6, rel=1e-3)
    up, _ = corner.pump_current(0.35, 44)
    assert up == pytest.approx(44 / 36 * corner.pump_current(0.35, 36)[0], rel=1e-6)
    assert corner.pump_current(0.35, 0) == (0.0, 0.0)


# storage


def test_json_round_trip(tmp_path, corner):
    path = tmp_path / "corner.json"
    corner.to_json(path)
    again = CornerModel.from_json(path)
    assert again.taps == corner.taps
    assert again.vco_hz(11, 0.31) == corner.vco_hz(11, 0.31)


def test_missing_json_raises(tmp_path):
    with pytest.raises(ModelError):
        CornerModel.from_json(tmp_path / "none.json")


@pytest.mark.parametrize("text", ["{\"name\": \"tt\",", "[]", "", "\x00\x01"])
def test_garbled_json_raises(tmp_path, text):
    path = tmp_path / "garbled.json"
    path.write_text(text)
    with pytest.raises(ModelError):
        CornerModel.from_json(path)


@pytest.mark.parametrize("change", [
    {"pump_sign": 0},
    {"band_hz": "drop"},
    {"i_up": "negative"},
    {"taps": {"1": 0.25, "2": 0.35}},
    {"c1_f": -1.0},
    {"extra": 1},
])
def test_bad_fields_raise(tmp_path, corner, change):
    path = tmp_path / "corner.json"
    corner.to_json(path)
    record = json.loads(path.read_text())
    for key, value in change.items():
        if value == "drop":
            record[key] = record[key][:-1]
        elif value == "negative":
            record[key][0][0] = -1e-6
        else:
            record[key] = value
    path.write_text(json.dumps(record))
    with pytest.raises(ModelError):
        CornerModel.from_json(path)


def test_committed_tt_model_loads_and_names_its_generator():
    path = fit.Path(__file__).parent / "cases" / "plant_tt.json"
    corner = CornerModel.from_json(path)
    assert "model --corner tt" in corner.generator
    assert corner.pump_sign == 1


# fit helpers


def test_pump_table_reads_the_sign_both_ways():
    codes, volts = [36], [0.2, 0.5]
    normal = {(36, "up"): np.array([-90e-6, -99e-6]), (36, "dn"): np.array([91e-6, 100e-6])}
    swapped = {(36, "up"): np.array([91e-6, 100e-6]), (36, "dn"): np.array([-90e-6, -99e-6])}
    assert fit.pump_table(codes, volts, normal, {})["sign"] == 1
    table = fit.pump_table(codes, volts, swapped, {})
    assert table["sign"] == -1
    assert table["i_up"] == [[91e-6, 100e-6]]
    broken = {(36, "up"): np.array([-90e-6, 5e-6]), (36, "dn"): np.array([91e-6, 100e-6])}
    with pytest.raises(Exception):
        fit.pump_table(codes, volts, broken, {})


def test_bank_interpolation_is_exact_for_a_linear_capacitance():
    inverse = np.linspace(1 / 6e9 ** 2, 1 / 2.5e9 ** 2, 16)
    measured = {band: [inverse[band] ** -0.5, 0.9 * inverse[band] ** -0.5] for band in (0, 7, 15)}
    rows = fit.interpolate_bank(measured)
    assert rows[:, 0] == pytest.approx(inverse ** -0.5, rel=1e-9)
    assert rows[:, 1] == pytest.approx(0.9 * inverse ** -0.5, rel=1e-9)


def offset_record(charges, up_width=60e-12, dn_width=80e-12, stop=None):
    """Current pulses of the given charges, one a cycle, and UP and DN pulses at each edge."""
    first, period = fit.OFFSET_FIRST_EDGE, fit.OFFSET_PERIOD
    stop = stop or first + len(charges) * period - period / 4
    time = np.arange(0.0, stop + 0.5e-12, 1e-12)
    current = np.zeros_like(time)
    up = np.zeros_like(time)
    dn = np.zeros_like(time)
    for cycle, charge in enumerate(charges):
        edge = first + cycle * period
        current[(time >= edge + 200e-12) & (time < edge + 300e-12)] = charge / 100e-12
        up[(time >= edge + 20e-12) & (time < edge + 20e-12 + up_width)] = 0.7
        dn[(time >= edge + 20e-12) & (time < edge + 20e-12 + dn_width)] = 0.7
    return time, {"i(vmeter)": current, "v(up)": up, "v(dn)": dn}


def test_offset_figures_average_the_last_four_cycles():
    charges = [-5e-15, -3e-15, -1e-15, 0.0, -0.2e-15, -0.1e-15, 0.3e-15, -0.4e-15]
    time, columns = offset_record(charges)
    q_offset, t_on, widths, found = fit.offset_figures(time, columns, 0.7, cycles=8)
    assert found == pytest.approx(charges[4:], abs=0.01e-15)
    assert q_offset == pytest.approx(-0.1e-15, abs=0.01e-15)
    assert widths == pytest.approx([60e-12, 80e-12], abs=1.5e-12)
    assert t_on == pytest.approx(70e-12, abs=1.5e-12)


def test_offset_figures_keep_up_and_dn_apart():
    time, columns = offset_record([0.0] * 8, up_width=90e-12, dn_width=50e-12)
    widths = fit.offset_figures(time, columns, 0.7, cycles=8)[2]
    assert widths == pytest.approx([90e-12, 50e-12], abs=1.5e-12)


def test_offset_figures_fail_on_a_short_run_or_missing_pulses():
    time, columns = offset_record([0.1e-15] * 8, stop=29e-9)
    with pytest.raises(fit.spice.SimulationError):
        fit.offset_figures(time, columns, 0.7, cycles=8)
    time, columns = offset_record([0.1e-15] * 8, up_width=0.0)
    with pytest.raises(Exception):
        fit.offset_figures(time, columns, 0.7, cycles=8)


def test_offset_deck_holds_the_rest_state_instead_of_uic(monkeypatch):
    monkeypatch.setattr(fit.spice, "preamble", lambda: "* preamble\n")
    deck = fit.offset_deck(0.35, fit.Path("offset.txt"), ["i(vmeter)"], 31.5e-9, 0.5e-9, {"xcp.bp": 0.2}, 0.7)
    tran = [line for line in deck.splitlines() if line.startswith(".tran")]
    assert len(tran) == 1 and "uic" not in tran[0]
    for held in ("v(xcp.bp)=0.200000", "v(xpfd.rstb)=0.700000", "v(xpfd.rst)=0.000000",
                 "v(up)=0.000000", "v(upb)=0.700000", "v(dn)=0.000000", "v(dnb)=0.700000"):
        assert held in deck


# model against a settling run


def settle_from(corner_model, band, icp, cycles, step, vctrl, c1top):
    """The model's own response to STEP from rest, as the bench hands a settling run over. A
    feedback edge that leads is reached from a quiet period before it, with DN on from there."""
    period = 1 / corner_model.fref
    if step >= 0:
        offsets = model.phase_step_response(corner_model, band, icp, 2, cycles, step, vctrl, c1top)
        quiet = -0.5e-9
    else:
        plant = model.Plant(corner_model, vctrl=vctrl, c1top=c1top, phase_error=period + step, band=band, div_sel=2)
        plant.step(band, icp, 2, True, 0, reference=False)
        offsets = []
        for _ in range(cycles):
            plant.step(band, icp, 2, True, 0)
            offsets.append(plant.phase_error)
        offsets = np.array(offsets)
        quiet = -period
    return {"ref_edges": np.arange(cycles) * period, "offsets": offsets,
            "vctrl": np.full(cycles, vctrl), "c1top": np.full(cycles, c1top), "divide": 18,
            "start": {"time": quiet, "vctrl": vctrl, "c1top": c1top}}


def bench_inputs(corner):
    band = band_near_mid(corner, 2)
    vctrl = corner.lock_vctrl(band, 18 * corner.fref)
    volts = [vctrl - 0.02, vctrl, vctrl + 0.02]
    lock = {"volts": volts, "hz": [corner.vco_hz(band, v) for v in volts]}
    pump = {"codes": corner.pump_codes, "vctrl": corner.pump_vctrl, "i_up": corner.i_up,
            "i_dn": corner.i_dn, "sign": 1, "taps": corner.taps}
    place = {"name": "tt", "vdd": 0.7, "res_scale": corner.r_ohm / fit.R_OHM, "cap_scale": corner.c1_f / fit.C1_F}
    return band, vctrl, lock, pump, place


@pytest.mark.parametrize("step", [100e-12, -100e-12])
def test_model_error_is_small_against_itself(tmp_path, step):
    corner = CornerModel(**{**vars_of(model.design_point()), "r_ohm": fit.R_OHM, "c1_f": fit.C1_F, "c2_f": fit.C2_F})
    band, vctrl, lock, pump, place = bench_inputs(corner)
    settle = settle_from(corner, band, 36, 100, step, vctrl, vctrl)
    assert settle["offsets"][0] == pytest.approx(step, abs=1e-12)
    result = fit.loop_model_error(tmp_path, {"band": band, "icp": 36, "vctrl": vctrl}, lock, settle, pump, place)
    assert result["model_error_pct"] < 2


@pytest.mark.parametrize("step", [100e-12, -100e-12])
def test_model_error_catches_a_doubled_gain(tmp_path, step):
    corner = CornerModel(**{**vars_of(model.design_point()), "r_ohm": fit.R_OHM, "c1_f": fit.C1_F, "c2_f": fit.C2_F})
    band, vctrl, lock, pump, place = bench_inputs(corner)
    doubled = corner.moved(gain=2.0)
    settle = settle_from(doubled, band, 36, 100, step, vctrl, vctrl)
    result = fit.loop_model_error(tmp_path, {"band": band, "icp": 36, "vctrl": vctrl}, lock, settle, pump, place)
    assert result["model_error_pct"] > 20


@pytest.mark.parametrize("step", [100e-12, -100e-12])
def test_model_error_carries_the_regulator(tmp_path, step):
    corner = CornerModel(**{**vars_of(model.design_point()), "r_ohm": fit.R_OHM, "c1_f": fit.C1_F, "c2_f": fit.C2_F})
    band, vctrl, lock, pump, place = bench_inputs(corner)
    regulator = {"pole_hz": 300e6, "midband": 0.77, "slow_s": 0.72e-6}
    local = corner.near_lock(band, lock["volts"], lock["hz"]).with_regulator(band, **regulator)
    settle = settle_from(local, band, 36, 100, step, vctrl, vctrl)
    preset = {"band": band, "icp": 36, "vctrl": vctrl}
    result = fit.loop_model_error(tmp_path, preset, lock, settle, pump, place, regulator=regulator)
    assert result["model_error_pct"] < 2
    result = fit.loop_model_error(tmp_path, preset, lock, settle, pump, place)
    assert result["model_error_pct"] > 5


def test_quiet_start_carries_the_regulator_states(corner):
    local, band = regulated(corner, pole_hz=300e6, midband=0.77, slow_s=5e-6)
    vctrl = local.lock_vctrl(band, 16 * local.fref)
    settled = fit.quiet_start(local, band, 36, (vctrl, vctrl), 1e-9, 2e-9)
    assert settled == pytest.approx((vctrl, vctrl, vctrl, vctrl), abs=1e-9)
    lagging = fit.quiet_start(local, band, 36, (vctrl, vctrl, vctrl, vctrl + 0.02), 1e-9, 2e-9)
    # the slow state keeps nearly all of its 20 mV over 1 ns, and the plain model has no states
    assert lagging[3] - vctrl == pytest.approx(0.02, rel=1e-3)
    assert len(fit.quiet_start(corner, band, 36, (vctrl, vctrl, vctrl, vctrl + 0.02), 1e-9, 2e-9)) == 2


def test_model_error_counts_the_dn_charge_before_a_leading_feedback_edge(tmp_path):
    corner = CornerModel(**{**vars_of(model.design_point()), "r_ohm": fit.R_OHM, "c1_f": fit.C1_F, "c2_f": fit.C2_F})
    band, vctrl, lock, pump, place = bench_inputs(corner)
    settle = settle_from(corner, band, 36, 40, -100e-12, vctrl, vctrl)
    # the same run with its start moved to the reference edge leaves out 100 ps of DN
    late = {**settle, "start": {"time": -1e-12, "vctrl": vctrl, "c1top": vctrl}}
    with pytest.raises(ModelError):
        fit.loop_model_error(tmp_path, {"band": band, "icp": 36, "vctrl": vctrl}, lock, late, pump, place)
    first = fit.quiet_start(corner, band, 36, (vctrl, vctrl), 4e-9, 4e-9 - 100e-12)
    _, dn = corner.pump_current(vctrl, 36)
    charge = (first[0] * fit.C2_F + first[1] * fit.C1_F) - vctrl * (fit.C1_F + fit.C2_F)
    assert charge == pytest.approx(dn * 100e-12, rel=0.01)


def test_model_error_refuses_a_short_or_broken_run(tmp_path, corner):
    band, vctrl, lock, pump, place = bench_inputs(corner)
    settle = settle_from(corner, band, 36, 5, 100e-12, vctrl, vctrl)
    with pytest.raises(ModelError):
        fit.loop_model_error(tmp_path, {"band": band, "icp": 36, "vctrl": vctrl}, lock, settle, pump, place)
    settle = settle_from(corner, band, 36, 20, 100e-12, vctrl, vctrl)
    settle["vctrl"][3] = float("nan")
    with pytest.raises(ModelError):
        fit.loop_model_error(tmp_path, {"band": band, "icp": 36, "vctrl": vctrl}, lock, settle, pump, place)
    settle = settle_from(corner, band, 36, 20, 100e-12, vctrl, vctrl)
    del settle["start"]
    with pytest.raises(ModelError):
        fit.loop_model_error(tmp_path, {"band": band, "icp": 36, "vctrl": vctrl}, lock, settle, pump, place)


# gain near lock


def test_gain_from_points_reads_the_slope_at_vctrl():
    # f = 4.5 GHz - 2.4 GHz/V (v - 0.33) - 3 GHz/V^2 (v - 0.33)^2, so the slope at 0.35 V is -2.52 GHz/V
    volts = [0.33, 0.35, 0.37]
    hz = [4.5e9 - 2.4e9 * (v - 0.33) - 3e9 * (v - 0.33) ** 2 for v in volts]
    found = fit.gain_from_points(volts, hz, 0.35)
    assert found["kvco_hz_per_v"] == pytest.approx(-2.52e9, rel=1e-9)
    assert found["hz_at_vctrl"] == pytest.approx(hz[1], rel=1e-12)
    assert found["curvature_hz_per_v2"] == pytest.approx(-3e9, rel=1e-6)


def test_gain_from_points_is_not_the_chord():
    # the chord through the outer points gives -2.4 GHz/V at 0.33 V, the slope there is -2.28
    volts = [0.31, 0.33, 0.35]
    hz = [4.5e9 - 2.4e9 * (v - 0.33) - 3e9 * (v - 0.33) ** 2 for v in volts]
    found = fit.gain_from_points(volts, hz, 0.31)
    assert found["kvco_hz_per_v"] == pytest.approx(-2.28e9, rel=1e-9)


@pytest.mark.parametrize("volts, hz, vctrl", [
    ([0.33], [4.5e9], 0.33),
    ([0.33, 0.35, 0.37], [4.5e9, float("nan"), 4.4e9], 0.35),
    ([0.33, 0.35, 0.37], [4.5e9, 0.0, 4.4e9], 0.35),
    ([0.37, 0.35, 0.33], [4.4e9, 4.45e9, 4.5e9], 0.35),
    ([0.33, 0.35, 0.37], [4.5e9, 4.45e9, 4.4e9], 0.40),
])
def test_gain_from_points_refuses_bad_points(volts, hz, vctrl):
    with pytest.raises(ModelError):
        fit.gain_from_points(volts, hz, vctrl)


def test_near_lock_takes_the_measured_gain_for_that_band_only(corner):
    band = band_near_mid(corner, 1)
    vctrl = corner.lock_vctrl(band, 4e9)
    volts = [vctrl - 0.02, vctrl, vctrl + 0.02]
    hz = [4e9 - 1.5e9 * (v - vctrl) for v in volts]
    local = corner.near_lock(band, volts, hz)
    assert local.kvco(band, vctrl) == pytest.approx(-1.5e9, rel=1e-9)
    assert local.lock_vctrl(band, 4e9) == pytest.approx(vctrl, abs=1e-6)
    assert local.kvco(band + 1, vctrl) == corner.kvco(band + 1, vctrl)
    # straight beyond the outer points
    assert local.vco_hz(band, vctrl + 0.1) == pytest.approx(4e9 - 1.5e9 * 0.1, rel=1e-9)
    assert corner.lock_tables == {}


def test_near_lock_keeps_both_cases_in_one_band(corner):
    band = band_near_mid(corner, 1)
    slope = lambda v: 4e9 - 2e9 * (v - 0.35) - 4e9 * (v - 0.35) ** 2
    local = corner.near_lock(band, [0.28, 0.30, 0.32], [slope(v) for v in (0.28, 0.30, 0.32)])
    local = local.near_lock(band, [0.38, 0.40, 0.42], [slope(v) for v in (0.38, 0.40, 0.42)])
    assert local.lock_tables[band]["vctrl"] == [0.28, 0.30, 0.32, 0.38, 0.40, 0.42]
    assert local.kvco(band, 0.30) == pytest.approx(-2e9 + 0.4e9, rel=1e-6)
    assert local.kvco(band, 0.40) == pytest.approx(-2e9 - 0.4e9, rel=1e-6)


def test_lock_tables_survive_json(tmp_path, corner):
    band = band_near_mid(corner, 1)
    local = corner.near_lock(band, [0.3, 0.32, 0.34], [4.1e9, 4.05e9, 4.0e9])
    path = tmp_path / "corner.json"
    local.to_json(path)
    again = CornerModel.from_json(path)
    assert again.lock_tables == local.lock_tables
    assert again.kvco(band, 0.32) == pytest.approx(local.kvco(band, 0.32), rel=1e-12)


@pytest.mark.parametrize("table", [
    {"vctrl": [0.3], "hz": [4.1e9]},
    {"vctrl": [0.3, 0.32, 0.34], "hz": [4.1e9, -1.0, 4.0e9]},
    {"vctrl": [0.34, 0.32, 0.3], "hz": [4.0e9, 4.05e9, 4.1e9]},
    {"hz": [4.1e9, 4.05e9, 4.0e9]},
])
def test_bad_lock_tables_raise(corner, table):
    with pytest.raises(ModelError):
        CornerModel(**{**vars_of(corner), "lock_tables": {3: table}})


def test_lock_table_outside_the_bank_raises(corner):
    with pytest.raises(ModelError):
        CornerModel(**{**vars_of(corner), "lock_tables": {16: {"vctrl": [0.3, 0.32, 0.34], "hz": [4.1e9, 4.05e9, 4.0e9]}}})


def test_lock_gain_runs_the_band_either_side_of_vctrl(monkeypatch, tmp_path):
    asked = []

    def points(folder, jobs, vdd, step=fit.VCO_STEP):
        asked.append((list(jobs), vdd))
        return [{"hz": 4.5e9 - 2.2e9 * (v - 0.31), "vring": 0.44 - 0.15 * (v - 0.31), "current": 1.2e-3 + 0.01 * (v - 0.31),
                 "settled_s": 1e-9 + v * 1e-9} for _, _, v in jobs]

    monkeypatch.setattr(fit, "ring_points", points)
    found = fit.lock_gain(tmp_path, 5, 0.31, 0.7)
    (jobs, vdd), = asked
    assert vdd == 0.7 and [band for _, band, _ in jobs] == [5, 5]
    assert [v for _, _, v in jobs] == pytest.approx([0.29, 0.33])
    assert len({name for name, _, _ in jobs}) == 2
    assert found["kvco_hz_per_v"] == pytest.approx(-2.2e9, rel=1e-9)
    assert found["hz_at_vctrl"] == pytest.approx(4.5e9, rel=1e-12)
    assert found["vring"] == pytest.approx(0.44, rel=1e-12)
    assert found["current"] == pytest.approx(1.2e-3, rel=1e-12)
    assert found["settled_s"] == pytest.approx(1.33e-9, rel=1e-12)

    asked.clear()
    found = fit.lock_gain(tmp_path, 5, 0.31, 0.7, centre=True)
    assert [v for _, _, v in asked[0][0]] == pytest.approx([0.29, 0.31, 0.33])
    assert found["volts"] == pytest.approx([0.29, 0.31, 0.33]) and len(found["hz"]) == 3


# settled ring runs


def settling_edges(count=60, period=250e-12, dip=0.01, tau=0.4e-9, alternate=6e-4):
    """Rising edges of a ring whose period starts DIP long and settles with TAU, alternate
    periods ALTERNATE apart."""
    edges = [30e-12]
    for k in range(count):
        stretch = 1 + dip * np.exp(-edges[-1] / tau) + (alternate / 2 if k % 2 else -alternate / 2)
        edges.append(edges[-1] + period * stretch)
    return np.array(edges)


def square(edges, high=0.7):
    """A square wave with rising EDGES, each high for 40 % of its period."""
    times, values = [0.0], [0.0]
    for begin, end in zip(edges[:-1], edges[1:]):
        fall = begin + 0.4 * (end - begin)
        times += [begin - 1e-12, begin + 1e-12, fall - 1e-12, fall + 1e-12]
        values += [0.0, high, high, 0.0]
    return np.array(times), np.array(values)


def test_settled_window_waits_for_the_dip_to_pass():
    edges = settling_edges()
    first, last = fit.settled_window(edges)
    assert last - first == 2 * fit.SETTLED_PAIRS
    # the period's excess is under 1e-4 of it from 1.84 ns on, and the window starts near there
    assert 1.3e-9 < edges[first] < 2.2e-9
    double = np.diff(edges[first:last + 1:2])
    assert np.ptp(double) < fit.SETTLE_SHARE * np.mean(double)


def test_settled_window_needs_six_quiet_periods():
    assert fit.settled_window(settling_edges(count=8)) is None
    assert fit.settled_window(settling_edges(dip=0.0, count=6)) == (0, 6)
    assert fit.settled_window(settling_edges(dip=0.0, count=5)) is None


def test_settled_window_refuses_garbled_edges():
    edges = settling_edges(dip=0.0, count=10)
    with pytest.raises(fit.waveform.MeasurementError):
        fit.settled_window(edges[::-1])
    with pytest.raises(fit.waveform.MeasurementError):
        fit.settled_window(np.append(edges, np.nan))


def test_settled_point_reads_frequency_rail_and_current():
    edges = settling_edges()
    time, wave = square(edges)
    columns = {"v(vco_out)": wave, "v(vring)": 0.44 + 0.01 * np.exp(-time / 0.4e-9),
               f"i({fit.RING_METER})": np.full(time.size, 1.5e-3)}
    found = fit.settled_point(time, columns, 0.7)
    # a settled double period is 500 ps, so 4 GHz and not 2 or 8
    assert found["hz"] == pytest.approx(4e9, rel=2e-4)
    assert found["vring"] == pytest.approx(0.44, abs=5e-5)
    assert found["current"] == pytest.approx(1.5e-3, rel=1e-9)
    cut = fit.settled_cut(0.7)(time, columns)
    assert found["settled_s"] < cut < time[-1]


def test_settled_point_fails_on_a_run_that_never_settles():
    edges = settling_edges(count=12, tau=10e-9)
    time, wave = square(edges)
    columns = {"v(vco_out)": wave, "v(vring)": time * 0 + 0.44, f"i({fit.RING_METER})": time * 0 + 1e-3}
    with pytest.raises(fit.waveform.MeasurementError, match="not settled"):
        fit.settled_point(time, columns, 0.7)
    assert fit.settled_cut(0.7)(time, columns) is None


def test_run_held_tries_each_solver_setting_and_keeps_the_one_that_solved(monkeypatch, tmp_path):
    tried = []

    def run_cut(name, body, names, cut, folder):
        tried.append(body)
        if body != fit.HELD_OPTIONS[2]:
            raise fit.spice.OperatingPointLost(f"{name}: Error: Transient op failed")
        return np.zeros(2), {}, None

    monkeypatch.setattr(fit.spice, "run_cut", run_cut)
    monkeypatch.setitem(fit._solver, "first", 0)
    fit.run_held("held", lambda options: options, [], None, tmp_path)
    assert tried == fit.HELD_OPTIONS[:3]
    tried.clear()
    fit.run_held("held", lambda options: options, [], None, tmp_path)
    assert tried == [fit.HELD_OPTIONS[2]]
    assert len(set(fit.HELD_OPTIONS)) == len(fit.HELD_OPTIONS)


def test_ring_group_gives_every_point_the_same_settings(monkeypatch, tmp_path):
    runs = []

    def point(folder, name, band, vctrl, vdd, step, share, options):
        runs.append((name, options))
        if name == "second" and options == fit.HELD_OPTIONS[0]:
            raise fit.spice.OperatingPointLost(f"{name}: no solver settings solved the operating point")
        return {"hz": 4e9, "options": options}

    monkeypatch.setattr(fit, "ring_point", point)
    monkeypatch.setitem(fit._solver, "first", 0)
    found = fit.ring_group(tmp_path, [("first", 5, 0.3), ("second", 5, 0.34)], 0.7)
    assert runs == [("first", fit.HELD_OPTIONS[0]), ("second", fit.HELD_OPTIONS[0]),
                    ("first", fit.HELD_OPTIONS[1]), ("second", fit.HELD_OPTIONS[1])]
    assert [point["options"] for point in found] == [fit.HELD_OPTIONS[1]] * 2
    # the next group starts with the settings that solved this one
    runs.clear()
    fit.ring_group(tmp_path, [("third", 5, 0.3)], 0.7)
    assert runs == [("third", fit.HELD_OPTIONS[1])]


def test_ring_group_that_no_one_setting_solves_mixes_or_fails(monkeypatch, tmp_path):
    def point(folder, name, band, vctrl, vdd, step, share, options=None):
        if options is not None and (name == "second") == (options == fit.HELD_OPTIONS[0]):
            raise fit.spice.OperatingPointLost(f"{name}: no solver settings solved the operating point")
        return {"hz": 4e9, "options": fit.HELD_OPTIONS[0] if name == "first" else fit.HELD_OPTIONS[1]}

    monkeypatch.setattr(fit, "ring_point", point)
    monkeypatch.setitem(fit._solver, "first", 0)
    jobs = [("first", 5, 0.3), ("second", 5, 0.34)]
    found = fit.ring_group(tmp_path, jobs, 0.7, mixed=True)
    assert [p["options"] for p in found] == fit.HELD_OPTIONS[:2]
    assert fit.lock_result(5, 0.32, [0.3, 0.34], [{**p, "vring": 0.43, "current": 1e-3, "settled_s": 1e-9}
                                                  for p in found])["mixed"]
    with pytest.raises(fit.spice.OperatingPointLost):
        fit.ring_group(tmp_path, jobs, 0.7, mixed=False)


def test_run_held_fails_when_no_setting_solves(monkeypatch, tmp_path):
    def run_cut(name, body, names, cut, folder):
        raise fit.spice.OperatingPointLost(f"{name}: Error: Transient op failed")

    monkeypatch.setattr(fit.spice, "run_cut", run_cut)
    with pytest.raises(fit.spice.OperatingPointLost, match="no solver settings"):
        fit.run_held("held", lambda options: options, [], None, tmp_path)


def test_regulator_nodes_of_the_netlist(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(fit.Path(__file__).parent / "cases" / "model_vreg_cells.sp"))
    assert fit.regulator_nodes() == ["coren", "gate", "refraw", "tail", "tail_en", "vref"]
    monkeypatch.setenv("SIGNOFF_NETLIST", str(fit.Path(__file__).parent / "cases" / "area_block.sp"))
    with pytest.raises(fit.spice.SimulationError):
        fit.regulator_nodes()


def test_regulator_start_takes_a_settled_state():
    lines = fit.regulator_start(0.7, {"vring": 0.4351, "xvreg.gate": 0.52, "xvreg.vref": 0.27}).splitlines()
    assert lines == [".nodeset v(vring)=0.43510 v(xvreg.gate)=0.52000 v(xvreg.vref)=0.27000"]
    assert fit.regulator_start(0.7) == fit.spice.regulator_nodeset("xvreg", "vring", 0.7)


def test_ring_decks_carry_the_regulator_and_start_held(monkeypatch):
    monkeypatch.setattr(fit.spice, "preamble", lambda: "* preamble\n")
    monkeypatch.setattr(fit, "regulator_nodes", lambda: ["gate", "vref"])
    deck = fit.vco_deck(5, [0.30, 0.34], 0.7, ["a.txt", "b.txt"])
    lines = deck.splitlines()
    assert "xvreg vdd 0 vctrl hi lo vring vreg" in lines
    assert any(line.startswith("xvco vdd 0 vring ") for line in lines)
    assert ".ic v(xvco.a1)=0 v(xvco.b1)=0.7" in lines
    assert any(line.startswith(".nodeset ") and "v(xvreg.gate)" in line for line in lines)
    assert not any("uic" in line for line in lines)
    assert sum(line.startswith("tran ") for line in lines) == 2
    assert fit.RING_METER not in deck

    deck = fit.ring_run_deck(5, 0.32, 0.7, "gminsteps=0")
    lines = deck.splitlines()
    assert any(line.startswith("xvco vdd 0 vring_ring ") for line in lines)
    assert f"{fit.RING_METER} vring vring_ring 0" in lines
    assert ".option method=trap gminsteps=0" in lines
    assert f".save {' '.join(fit.RING_PROBES)} v(xvreg.gate) v(xvreg.vref)" in lines
    assert not any("uic" in line for line in lines)


# regulator between vctrl and the ring


def regulator_sweep(dc=-0.146, midband=0.77, slow_s=0.72e-6, pole_hz=600e6, extra_hz=None):
    points, low, high = fit.REGULATOR_SWEEP
    frequency = np.geomspace(low, high, int(round(points * np.log10(high / low))) + 1)
    transfer = fit.regulator_response(frequency, dc, midband, slow_s, pole_hz)
    if extra_hz:
        transfer = transfer / (1 + 1j * frequency / extra_hz)
    return frequency, transfer


@pytest.mark.parametrize("pole_hz", [150e6, 600e6])
def test_regulator_fit_recovers_its_own_form(pole_hz):
    # the sweep's lowest point, 1 kHz, stands for DC and reads 1e-6 under it
    found = fit.regulator_fit(*regulator_sweep(pole_hz=pole_hz))
    assert found["pole_hz"] == pytest.approx(pole_hz, rel=1e-4)
    assert found["midband"] == pytest.approx(0.77, rel=1e-4)
    assert found["dc_gain"] == pytest.approx(-0.146, rel=1e-4)
    assert found["slow_s"] == pytest.approx(0.72e-6, rel=0.01)
    assert found["error_pct"] < 0.2 and abs(found["phase_error_deg"]) < 0.1


def test_regulator_fit_tells_a_pole_from_one_twice_as_high():
    low = fit.regulator_fit(*regulator_sweep(pole_hz=300e6))
    high = fit.regulator_fit(*regulator_sweep(pole_hz=600e6))
    assert high["pole_hz"] / low["pole_hz"] == pytest.approx(2, rel=1e-3)


def test_regulator_fit_without_a_doublet():
    found = fit.regulator_fit(*regulator_sweep(midband=1.0))
    assert found["midband"] == pytest.approx(1.0, rel=1e-6)
    assert found["slow_s"] == 0


def test_regulator_fit_error_shows_a_second_pole():
    # a second pole at 1.5 GHz adds about 0.5 deg at the crossover, which one pole takes up
    # only in part
    found = fit.regulator_fit(*regulator_sweep(extra_hz=1.5e9))
    assert 600e6 * 0.6 < found["pole_hz"] < 600e6
    assert found["error_pct"] < 1


@pytest.mark.parametrize("change", ["short", "nan", "zero", "backwards", "few"])
def test_regulator_fit_refuses_a_broken_sweep(change):
    frequency, transfer = regulator_sweep()
    if change == "short":
        keep = frequency < 50e6
        frequency, transfer = frequency[keep], transfer[keep]
    elif change == "nan":
        transfer[40] = np.nan
    elif change == "zero":
        transfer = transfer * 0
    elif change == "backwards":
        frequency, transfer = frequency[::-1], transfer[::-1]
    else:
        frequency, transfer = frequency[:5], transfer[:5]
    with pytest.raises(ModelError):
        fit.regulator_fit(frequency, transfer)


def test_regulator_fit_of_a_run_at_tt():
    # vreg at vctrl 0.35 V loaded by band 7's ring (385 Ohm, 0.773 pF), from measure_regulator's
    # deck at tt with the earlier 100 kOhm reference filter: a pole near 780 MHz, and 0.77 of the
    # DC gain left above the doublet
    found = fit.regulator_fit(*fit.read_transfer(fit.Path(__file__).parent / "cases" / "model_regulator_tt.txt"))
    assert found["dc_gain"] == pytest.approx(-0.1453, rel=1e-3)
    assert found["pole_hz"] == pytest.approx(781e6, rel=0.01)
    assert found["midband"] == pytest.approx(0.770, rel=0.005)
    assert found["slow_s"] == pytest.approx(0.72e-6, rel=0.02)
    assert found["error_pct"] < 0.5 and abs(found["phase_error_deg"]) < 0.2


def fake_regulator_runs(monkeypatch, levels):
    """spice.run for measure_regulator: the ring's capacitance, then one regulator deck for each
    of LEVELS, its rail at that level and its response of the form with a 600 MHz pole."""
    frequency, transfer = regulator_sweep()
    runs = []

    def run(name, body, folder):
        if name.endswith("_ring_c"):
            return "ring_capacitance = 7.5e-13\n"
        record = folder / f"{name}_ac.txt"
        rows = "\n".join(f" {f:.10e} {h.real:.10e} {h.imag:.10e}" for f, h in zip(frequency, transfer))
        record.write_text(" frequency gain_re gain_im\n" + rows + "\n")
        runs.append(body)
        return f"vring_dc = {levels[len(runs) - 1]}\n"

    monkeypatch.setattr(fit.spice, "run", run)
    monkeypatch.setattr(fit.spice, "preamble", lambda: "* preamble\n")
    return runs


def test_measure_regulator_passes_over_an_operating_point_off_regulation(monkeypatch, tmp_path):
    runs = fake_regulator_runs(monkeypatch, [0.7, 0.436])
    found = fit.measure_regulator(tmp_path, "vreg", 5, 0.33, 0.43, 1.2e-3, 0.7)
    assert len(runs) == 2 and found["options"] == fit.SMALL_OPTIONS[1]
    assert found["pole_hz"] == pytest.approx(600e6, rel=1e-3)
    assert found["resistance_ohm"] == pytest.approx(0.43 / 1.2e-3, rel=1e-12)
    assert found["capacitance_f"] == pytest.approx(7.5e-13, rel=1e-12)
    # the ring's current as a load and its capacitance are in the deck
    assert "rring vring 0 358.333" in runs[0] and "cring vring 0 7.5e-13" in runs[0]


def test_measure_regulator_fails_when_no_operating_point_regulates(monkeypatch, tmp_path):
    fake_regulator_runs(monkeypatch, [0.7] * len(fit.SMALL_OPTIONS))
    with pytest.raises(fit.spice.SimulationError, match="regulating"):
        fit.measure_regulator(tmp_path, "vreg", 5, 0.33, 0.43, 1.2e-3, 0.7)
    with pytest.raises(fit.spice.SimulationError):
        fit.measure_regulator(tmp_path, "vreg", 5, 0.33, 0.43, 0.0, 0.7)


def test_read_transfer_refuses_a_garbled_record():
    with pytest.raises(fit.spice.SimulationError):
        fit.read_transfer(fit.Path(__file__).parent / "cases" / "model_regulator_garbled.txt")


def test_read_transfer_needs_its_record(tmp_path):
    with pytest.raises(fit.spice.SimulationError):
        fit.read_transfer(tmp_path / "missing.txt")
    path = tmp_path / "short.txt"
    path.write_text(" frequency gain_re gain_im\n 1e3 -0.14 0\n 1e4 -0.14 0\n")
    with pytest.raises(fit.spice.SimulationError):
        fit.read_transfer(path)


def test_gain_from_two_points_is_their_chord():
    found = fit.gain_from_points([0.30, 0.34], [4.6e9, 4.5e9], 0.32)
    assert found["kvco_hz_per_v"] == pytest.approx(-2.5e9, rel=1e-9)
    assert found["hz_at_vctrl"] == pytest.approx(4.55e9, rel=1e-12)


def test_cold_start_limit_is_the_harness_limit():
    from maklink import cosim

    assert fit.COLD_START_LIMIT_PERIODS == cosim.MAX_PERIODS
    # the limit a failed cold start prints must fail the 3 us row
    assert fit.COLD_START_LIMIT_PERIODS / fit.REFERENCE_HZ > 3e-6
