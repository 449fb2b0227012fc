import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import spur as bench  # noqa: E402
from maklink import spur  # noqa: E402
from maklink.waveform import MeasurementError  # noqa: E402

PERIOD = 4e-9
OMEGA = 2 * np.pi / PERIOD


def simulator_axis(stop, seed=3, longest=20e-12):
    """A strictly increasing axis with steps of 0.5 ps to LONGEST, as a variable-step run gives."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5e-12, longest, int(stop / 5e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def vctrl(time, amplitude=300e-6, slope=2e3):
    """A ramp of SLOPE V/s with a 250 MHz tone of AMPLITUDE and its 2nd and 5th harmonics."""
    return (0.24 + slope * time + amplitude * np.sin(OMEGA * time + 0.7)
            + 0.8 * amplitude * np.cos(2 * OMEGA * time) + 0.5 * amplitude * np.sin(5 * OMEGA * time + 0.2))


def measured(time, value, start=1.3e-9, cycles=2):
    grid, samples = spur.resample(time, value, start, PERIOD, cycles)
    return spur.ripple_amplitude(grid, samples, PERIOD)


def test_tone_on_a_ramp_with_harmonics():
    time = simulator_axis(12e-9)
    # the ramp moves vctrl by 16 uV a period, which a least-squares line would partly take as tone
    assert measured(time, vctrl(time)) == pytest.approx(300e-6, rel=2e-3)


def test_tone_at_the_bench_step_limit():
    # the lock run allows 50 ps steps between the edge pairs
    time = simulator_axis(12e-9, seed=4, longest=50e-12)
    assert measured(time, vctrl(time)) == pytest.approx(300e-6, rel=2e-3)


def test_one_period_and_other_amplitudes():
    time = simulator_axis(12e-9, seed=5)
    assert measured(time, vctrl(time, amplitude=40e-6, slope=-5e3), cycles=1) == pytest.approx(40e-6, rel=5e-3)


def test_large_drift_is_removed():
    time = simulator_axis(12e-9)
    # 0.4 mV a period, larger than the tone
    assert measured(time, vctrl(time, amplitude=50e-6, slope=1e5)) == pytest.approx(50e-6, rel=5e-3)


def test_only_the_reference_frequency_counts():
    time = simulator_axis(12e-9)
    # harmonics and a ramp alone give no tone at 250 MHz
    value = 0.3 + 1e4 * time + 1e-3 * np.cos(2 * OMEGA * time) + 1e-3 * np.sin(3 * OMEGA * time)
    assert measured(time, value) < 1e-6


def test_the_period_given_picks_the_tone():
    time = simulator_axis(12e-9)
    grid, samples = spur.resample(time, vctrl(time), 1.3e-9, PERIOD / 2, 4)
    assert spur.ripple_amplitude(grid, samples, PERIOD / 2) == pytest.approx(0.8 * 300e-6, rel=2e-3)


def test_drift_removed_through_period_boundaries():
    time = np.linspace(0, 2 * PERIOD, 4001)
    value = 1e5 * time + 100e-6 * np.sin(OMEGA * time)
    # a least-squares line over all samples would take 15 % of the tone with it
    assert spur.ripple_amplitude(time, value, PERIOD) == pytest.approx(100e-6, rel=1e-6)


def test_spur_against_hand_figure():
    # 1.5 mV at 3 GHz/V: 1.5e-3 * 3e9 / (2 * 250e6) = 9e-3, so -40.92 dBc
    assert spur.spur_dbc(1.5e-3, 2 * math.pi * 3e9, 250e6) == pytest.approx(-40.915, abs=1e-3)
    # 3 mV at 3 GHz/V is about the limit, and the gain's sign does not matter
    assert spur.spur_dbc(3e-3, -2 * math.pi * 3e9, 250e6) == pytest.approx(-34.895, abs=1e-3)


@pytest.mark.parametrize("amplitude, gain", [(0.0, 1e10), (-1e-3, 1e10), (math.nan, 1e10), (1e-3, 0.0), (1e-3, math.inf)])
def test_spur_needs_a_tone_and_a_gain(amplitude, gain):
    with pytest.raises(MeasurementError):
        spur.spur_dbc(amplitude, gain, 250e6)


def test_worst_picks_the_highest_in_both_orders():
    low = {"seed": 1, "spur_dbc": -62.0}
    high = {"seed": 2, "spur_dbc": -48.5}
    assert spur.worst([low, high])["seed"] == 2
    assert spur.worst([high, low])["seed"] == 2


@pytest.mark.parametrize("cases", [[], [{"spur_dbc": -50.0}, {"spur_dbc": math.nan}], [{"spur_dbc": None}]])
def test_worst_refuses_missing_values(cases):
    with pytest.raises(MeasurementError):
        spur.worst(cases)


def test_offset_cancels_the_charge():
    # UP lowers vctrl: a late edge adds -84 uA times the delay, an early one -100 uA times it
    late, early = -84e-6, -100e-6
    # 0.4 fC out of vctrl: the feedback edge must lead by 0.4 fC / 100 uA = 4 ps
    assert spur.zero_charge_offset(-0.4e-15, late, early) == pytest.approx(-4e-12)
    # 0.42 fC into vctrl: it must lag by 0.42 fC / 84 uA = 5 ps
    assert spur.zero_charge_offset(0.42e-15, late, early) == pytest.approx(5e-12)
    # a reversed pump swaps the signs of both the charge and the slopes
    assert spur.zero_charge_offset(0.4e-15, 84e-6, 100e-6) == pytest.approx(-4e-12)
    assert spur.zero_charge_offset(-0.42e-15, 84e-6, 100e-6) == pytest.approx(5e-12)


@pytest.mark.parametrize("late, early", [(-84e-6, 100e-6), (0.0, -100e-6), (-84e-6, math.nan)])
def test_offset_refuses_slopes_of_no_common_sign(late, early):
    with pytest.raises(MeasurementError):
        spur.zero_charge_offset(0.4e-15, late, early)


def test_static_error_of_a_known_case():
    # -8 ps cancels the first pair; 0.02 fC still leaves vctrl over the period, which an
    # early edge at -100 uA cancels with 0.2 ps more lead
    assert spur.static_error(-8e-12, -0.02e-15, -84e-6, -100e-6) == pytest.approx(-8.2e-12)
    # the late side's slope on a lagging edge, and charge into vctrl gives more lag
    assert spur.static_error(5e-12, 0.042e-15, -84e-6, -100e-6) == pytest.approx(5.5e-12)
    assert spur.static_error(5e-12, -0.042e-15, -84e-6, -100e-6) == pytest.approx(4.5e-12)


@pytest.mark.parametrize("values", [
    (math.nan, 0.0, -84e-6, -100e-6),
    (-8e-12, None, -84e-6, -100e-6),
    (-8e-12, 0.0, -84e-6, 100e-6),
    (-8e-12, 0.0, -84e-6, math.inf),
])
def test_static_error_refuses_missing_or_bad_input(values):
    with pytest.raises(MeasurementError):
        spur.static_error(*values)


def test_largest_error_picks_the_magnitude_with_its_sign_in_both_orders():
    lead = {"seed": 7, "static_error_ps": -8.2}
    lag = {"seed": 4, "static_error_ps": 6.6}
    small = {"seed": 1, "static_error_ps": -0.3}
    for cases in ([lead, lag, small], [small, lag, lead]):
        assert spur.worst(cases, "static_error_ps", magnitude=True) is lead
    bigger_lag = {"seed": 4, "static_error_ps": 8.3}
    for cases in ([lead, bigger_lag], [bigger_lag, lead]):
        assert spur.worst(cases, "static_error_ps", magnitude=True) is bigger_lag
    # the highest value alone would have picked the lagging case
    assert spur.worst([lead, lag], "static_error_ps")["seed"] == 4


@pytest.mark.parametrize("cases", [[], [{"static_error_ps": -8.2}, {"seed": 2}], [{"static_error_ps": math.nan}]])
def test_largest_error_refuses_missing_cases(cases):
    with pytest.raises(MeasurementError):
        spur.worst(cases, "static_error_ps", magnitude=True)


def test_too_short_raises():
    time = simulator_axis(6e-9)
    with pytest.raises(MeasurementError):
        spur.resample(time, vctrl(time), 1.3e-9, PERIOD, 2)
    with pytest.raises(MeasurementError):
        spur.ripple_amplitude(np.linspace(0, PERIOD, 9), np.zeros(9), PERIOD)


def test_partial_period_raises():
    time = np.linspace(0, 1.5 * PERIOD, 3001)
    with pytest.raises(MeasurementError):
        spur.ripple_amplitude(time, np.sin(OMEGA * time), PERIOD)


def test_non_uniform_samples_raise():
    time = simulator_axis(8e-9)
    window = (time >= 0) & (time <= PERIOD)
    with pytest.raises(MeasurementError):
        spur.ripple_amplitude(time[window], vctrl(time[window]), PERIOD)


def test_sparse_waveform_raises():
    time = np.linspace(0, 12e-9, 50)
    with pytest.raises(MeasurementError):
        spur.resample(time, vctrl(time), 1.3e-9, PERIOD, 2)


def test_nan_and_backwards_time_raise():
    time = simulator_axis(12e-9)
    value = vctrl(time)
    value[500] = np.nan
    with pytest.raises(MeasurementError):
        spur.resample(time, value, 1.3e-9, PERIOD, 2)
    backwards = time.copy()
    backwards[[400, 401]] = backwards[[401, 400]]
    with pytest.raises(MeasurementError):
        spur.resample(backwards, vctrl(time), 1.3e-9, PERIOD, 2)
    grid = np.linspace(0, PERIOD, 2001)
    samples = np.sin(OMEGA * grid)
    samples[7] = np.nan
    with pytest.raises(MeasurementError):
        spur.ripple_amplitude(grid, samples, PERIOD)


def ring(time, first, later=None, skew=0.0):
    """A 0 to 0.7 V sine at 2 GHz up to 0.2 ns, at FIRST Hz after that and at LATER Hz from
    0.9 ns, whose even periods last SKEW longer and odd ones SKEW shorter."""
    rate = np.where(time < 0.2e-9, 2e9, np.where((time < 0.9e-9) | (later is None), first, later or 0.0))
    phase = np.zeros_like(time)
    for k in range(1, time.size):
        sign = 1 if int(phase[k - 1]) % 2 == 0 else -1
        phase[k] = phase[k - 1] + rate[k - 1] / (1 + sign * skew) * (time[k] - time[k - 1])
    return 0.35 - 0.35 * np.cos(2 * np.pi * phase)


def test_leading_frequency_of_a_ring():
    time = np.arange(0, 1.2e-9, 1.5e-12)
    assert spur.leading_frequency(time, ring(time, 4.4e9), 0.35, 0.2e-9) == pytest.approx(4.4e9, rel=1e-4)
    # the start-up and the later periods do not count
    assert spur.leading_frequency(time, ring(time, 4.4e9, later=3e9), 0.35, 0.2e-9) == pytest.approx(4.4e9, rel=1e-4)
    assert spur.leading_frequency(time, ring(time, 4.4e9, later=3e9), 0.35, 0.2e-9, 3) < 4.2e9


def test_leading_frequency_averages_alternate_periods():
    time = np.arange(0, 1.2e-9, 0.5e-12)
    wave = ring(time, 4.4e9, skew=0.05)
    assert spur.leading_frequency(time, wave, 0.35, 0.2e-9) == pytest.approx(4.4e9, rel=1e-3)
    assert spur.leading_frequency(time, wave, 0.35, 0.2e-9, 1) != pytest.approx(4.4e9, rel=1e-2)


def test_leading_frequency_needs_whole_periods():
    time = np.arange(0, 0.7e-9, 1.5e-12)
    with pytest.raises(MeasurementError):
        spur.leading_frequency(time, ring(time, 4.4e9), 0.35, 0.2e-9, 3)
    with pytest.raises(MeasurementError):
        spur.leading_frequency(time, np.full(time.size, 0.7), 0.35, 0.2e-9)
    wave = ring(time, 4.4e9)
    wave[300] = np.nan
    with pytest.raises(MeasurementError):
        spur.leading_frequency(time, wave, 0.35, 0.2e-9)


NETLIST = """* cells
.subckt cp vdd vss up vctrl
Nsw vctrl up tail vss nmos_lvt nfin=12 l=20n $ switch
.ends cp
.subckt pfd vdd vss ref up
Ninv up ref vss vss nmos_lvt nfin=2 l=20n
.ends pfd
.subckt other a
.ends other
"""


def test_subcircuits_renamed_for_a_seed():
    text = spur.rename_subcircuits(NETLIST, ["pfd", "cp"], 4)
    assert ".subckt pfd_s4 vdd vss ref up" in text and ".ends pfd_s4" in text
    assert ".subckt cp_s4 vdd vss up vctrl" in text and ".ends cp_s4" in text
    assert "Nsw vctrl up tail vss" in text
    assert "other" not in text


def test_missing_subcircuit_raises():
    with pytest.raises(MeasurementError):
        spur.rename_subcircuits(NETLIST, ["bias"], 1)


def breakpoints(source):
    pairs = source.split("pwl(")[1].split(")")[0].split()
    return np.array([float(time) for time in pairs[::2]])


def test_step_grid_around_each_pair():
    points = breakpoints(bench.step_grid(bench.RIPPLE_START + bench.PERIOD, bench.SETTLE_GRID_STEP))
    first = points[(points > 0) & (points < 1e-9)]
    second = points[points > 4e-9]
    # 10 ps apart around the settling pair, 4 ps around the measured one, none between
    assert np.diff(first) == pytest.approx(np.full(first.size - 1, 10e-12))
    assert np.diff(second) == pytest.approx(np.full(second.size - 1, 4e-12))
    assert first[0] == pytest.approx(180e-12) and 389e-12 < first[-1] < 401e-12
    assert second[0] == pytest.approx(4.18e-9) and 4.395e-9 < second[-1] < 4.401e-9
    assert points.size == 1 + first.size + second.size


def test_charge_run_grid_is_fine_throughout():
    points = breakpoints(bench.step_grid(bench.CHARGE_STOP))[1:]
    assert np.diff(points) == pytest.approx(np.full(points.size - 1, 4e-12))
    assert points[0] == pytest.approx(180e-12) and 395e-12 < points[-1] < 401e-12


def settled(hz, vring):
    return {"hz": hz, "vring": vring, "current": 1e-3, "settled_s": 2e-9}


def test_gain_from_two_settled_points():
    frequency, vring, kvco = bench.gain_from_points([0.21, 0.27], [settled(4.6e9, 0.442), settled(4.4e9, 0.432)])
    assert frequency == pytest.approx(4.5e9)
    assert vring == pytest.approx(0.437)
    # the ring slows as vctrl rises, so the gain is negative
    assert kvco == pytest.approx(2 * math.pi * -0.2e9 / 0.06)
    _, _, rising = bench.gain_from_points([0.21, 0.27], [settled(4.4e9, 0.432), settled(4.6e9, 0.442)])
    assert rising == pytest.approx(-kvco)


@pytest.mark.parametrize("volts, points", [
    ([0.27, 0.21], [settled(4.6e9, 0.44), settled(4.4e9, 0.43)]),
    ([0.21, 0.27], [settled(4.6e9, 0.44)]),
    ([0.21, 0.24, 0.27], [settled(4.6e9, 0.44), settled(4.5e9, 0.44), settled(4.4e9, 0.43)]),
    ([0.21, 0.27], [settled(0.0, 0.44), settled(4.4e9, 0.43)]),
    ([0.21, 0.27], [settled(float("nan"), 0.44), settled(4.4e9, 0.43)]),
])
def test_gain_refuses_bad_points(volts, points):
    with pytest.raises(ValueError):
        bench.gain_from_points(volts, points)


def test_gain_runs_both_points_of_the_band(monkeypatch, tmp_path):
    asked = []

    def ring_point(folder, name, band, vctrl, vdd):
        asked.append((name, band, vctrl))
        return settled(4.6e9 if vctrl < 0.24 else 4.4e9, 0.44)

    monkeypatch.setattr(bench.fit, "ring_point", ring_point)
    frequency, _, kvco = bench.vco_gain(tmp_path / "v0p24", 4, 0.24, 0.7, "tt")
    assert sorted((band, round(vctrl, 6)) for _, band, vctrl in asked) == [(4, 0.21), (4, 0.27)]
    assert len({name for name, _, _ in asked}) == 2
    assert (tmp_path / "v0p24").is_dir()
    assert frequency == pytest.approx(4.5e9) and kvco < 0


def test_unsolved_point_runs_again_with_vring_held(monkeypatch, tmp_path, capsys):
    held = []

    def ring_point(folder, name, band, vctrl, vdd):
        if vctrl > 0.24:
            raise bench.spice.OperatingPointLost(f"{name}: no solver settings solved the operating point")
        return settled(4.6e9, 0.45)

    def held_ring_point(folder, name, band, vctrl, vdd, vring):
        held.append((name, vring))
        return settled(4.4e9, vring)

    monkeypatch.setattr(bench.fit, "ring_point", ring_point)
    monkeypatch.setattr(bench, "held_ring_point", held_ring_point)
    level, slope = bench.VRING_LINE["ss_cold"]
    hold = level + slope * (0.27 - 0.30)
    _, vring, kvco = bench.vco_gain(tmp_path, 4, 0.24, 0.7, "ss_cold")
    assert held == [("spur_vco_b4_1_held", pytest.approx(hold))]
    assert vring == pytest.approx((0.45 + hold) / 2)
    assert kvco < 0
    assert f"run again with vring held at {hold:.4f} V" in capsys.readouterr().out


def test_held_rail_follows_the_corner_line():
    assert bench.held_rail("tt", 0.30) == pytest.approx(bench.VRING_LINE["tt"][0])
    level, slope = bench.VRING_LINE["tt"]
    assert bench.held_rail("tt", 0.40) == pytest.approx(level + 0.1 * slope)
    assert bench.held_rail("tt", 0.40) < bench.held_rail("tt", 0.20)
    assert set(bench.VRING_LINE) == set(bench.BANDS)
    with pytest.raises(KeyError):
        bench.held_rail("tt_cold", 0.3)


def test_held_rail_goes_before_the_end_of_the_deck():
    deck = "title\n.ic v(xvco.a1)=0 v(xvco.b1)=0.7\n.tran 1.5p 6e-09 0 1.5p\n.end\n"
    held = bench.with_held_rail(deck, 0.44321)
    assert held.endswith(".ic v(vring)=0.4432\n.end\n")
    assert held.count(".end") == 1 and held.startswith(deck[:-5])
    with pytest.raises(bench.spice.SimulationError):
        bench.with_held_rail("title\n.tran 1p 1n\n", 0.44)


def test_held_run_tries_each_setting_with_vring_held(monkeypatch, tmp_path):
    decks = []
    time = np.arange(0.0, 3e-9, 1e-12)

    def run_cut(name, body, names, cut, folder):
        decks.append((name, body))
        if len(decks) < 3:
            raise bench.spice.OperatingPointLost(f"{name}: Error: Transient op failed")
        return time, {"v(vco_out)": np.zeros(time.size)}, None

    monkeypatch.setattr(bench.fit, "ring_run_deck", lambda band, vctrl, vdd, options: f"ring {options}\n.end\n")
    monkeypatch.setattr(bench.spice, "run_cut", run_cut)
    monkeypatch.setattr(bench.fit, "settled_point", lambda time, columns, vdd, label: settled(4.5e9, 0.44))
    point = bench.held_ring_point(tmp_path, "spur_vco_b5_0_held", 5, 0.21, 0.735, 0.4378)
    assert [name for name, _ in decks] == ["spur_vco_b5_0_held0", "spur_vco_b5_0_held1", "spur_vco_b5_0_held2"]
    assert all(".ic v(vring)=0.4378\n.end" in body for _, body in decks)
    assert decks[2][1].startswith(f"ring {bench.spice.SOLVER_OPTIONS[2]}")
    assert point["hz"] == 4.5e9
    decks.clear()
    monkeypatch.setattr(bench.spice, "run_cut", lambda *args: (_ for _ in ()).throw(bench.spice.OperatingPointLost("op")))
    with pytest.raises(bench.spice.OperatingPointLost, match="no solver settings"):
        bench.held_ring_point(tmp_path, "spur_vco_b5_0_held", 5, 0.21, 0.735, 0.4378)
