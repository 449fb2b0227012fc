import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from maklink import jitter, model, noise, spice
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
                                    np.full(f.size, 4e-26), np.full(f.size, 1e-32), 25.0)
    total = sum(parts[name] for name in jitter.SOURCES)
    assert parts["total"] == pytest.approx(total)
    assert parts["bias"] == pytest.approx(parts["pump"] * 0.04)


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


def test_supply_devices():
    rail = {"header": {"white": np.full(4, 2e-11), "flicker": np.full((4, 1), 3e-11)}}
    white, flicker = jitter.supply_densities(rail, -200.0)
    assert white == pytest.approx((200 * 2e-11) ** 2)
    assert flicker == pytest.approx([(200 * 3e-11) ** 2])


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
    path = tmp_path / "phase_noise.csv"
    jitter.write_phase_noise(path, f, parts, 4.5e9, "the model bench")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# written by the model bench")
    assert lines[1] == "frequency_hz,vco,pump,resistor,bias,reference,total"
    values = [float(x) for x in lines[2].split(",")]
    assert values[0] == pytest.approx(1e5)
    assert values[1] == pytest.approx(10 * math.log10(0.5 * (2 * math.pi * 4.5e9) ** 2 * 1e-32), abs=1e-3)
    assert len(lines) == 2 + f.size


# ISF from a synthetic run


def synthetic_run(step_of_phase, vdd=0.7, period=222e-12):
    """Waveforms of an ISF run whose edges each kick delays by step_of_phase(phase of the kick)."""
    node, rail = noise.kick_times(period * 1.002)
    kicks = np.array(node + rail)
    delays = np.zeros(kicks.size)
    time = np.arange(0, kicks[-1] + 3 * period, 0.25e-12)
    shift = np.zeros(time.size)
    for k, kick in enumerate(kicks):
        before = float(np.sum(delays[:k]))
        phase = ((kick - before) / period) % 1.0
        delays[k] = step_of_phase(phase) if k < len(node) else 50e-15
        shift[time > kick] += delays[k]
    angle = 2 * np.pi * (time - shift) / period
    columns = {"v(vco_out)": vdd / 2 * (1 + np.sin(angle)), "v(xvco.rail)": np.full(time.size, 0.51)}
    for index, name in enumerate(noise.RING_NODES):
        columns[f"v(xvco.{name})"] = 0.25 * (1 + np.sin(angle - 2 * np.pi * index / 8))
    for name in noise.HEADER_NODES:
        columns[f"v(xvco.{name})"] = np.full(time.size, 0.6)
    return time, columns, node, rail, period * 1.002


def test_measure_isf_on_a_synthetic_run():
    step = lambda phase: 0.3e-12 * math.sin(2 * math.pi * phase) - 0.05e-12
    time, columns, node, rail, guess = synthetic_run(step)
    isf = noise.measure_isf(time, columns, node, rail, guess, 0.7)
    phases, h = isf["table"]
    expected = np.array([step(p) for p in phases]) / noise.KICK_CHARGE
    assert isf["period"] == pytest.approx(222e-12, rel=1e-6)
    assert h == pytest.approx(expected, abs=3.0)
    assert isf["rail"] == pytest.approx([50.0, 50.0], abs=3.0)
    assert isf["samples"]["a1"].size == noise.NOISE_PHASES
    # the samples start on a1's rising crossing
    assert isf["samples"]["a1"][0] == pytest.approx(0.25, abs=0.01)


def test_measure_isf_sign_follows_the_steps():
    time, columns, node, rail, guess = synthetic_run(lambda phase: -0.2e-12)
    isf = noise.measure_isf(time, columns, node, rail, guess, 0.7)
    assert isf["table"][1] == pytest.approx(np.full(len(node), -200.0), abs=3.0)


def test_measure_isf_fails_without_kicked_edges():
    time, columns, node, rail, guess = synthetic_run(lambda phase: 0.1e-12)
    keep = time < node[5]
    with pytest.raises(MeasurementError):
        noise.measure_isf(time[keep], {k: v[keep] for k, v in columns.items()}, node, rail, guess, 0.7)


def test_vco_timing_adds_the_ring_and_its_supply():
    phases = noise.NOISE_PHASES
    isf = {"table": (np.linspace(0, 1, 8, endpoint=False), np.full(8, 200.0)),
           "phases": np.arange(phases) / phases, "rail": np.array([-100.0, -100.0])}
    flicker = 1e-12 * np.array([math.sqrt(10), 1, 1 / math.sqrt(10)])
    steady = {"white": np.full(3, 1e-11), "flicker": flicker}
    # the next stage's PMOS only leaks into a1 through its gate, and belongs to its own node
    foreign = {"white": np.full(3, 2e-15), "flicker": 1e-3 * flicker}
    node = {"n.xvco.na1n1": steady, "n.xvco.na2p1": foreign}
    rail = {f"n.xvco.{name}": {"white": np.full(3, 2e-11), "flicker": flicker} for name in noise.SUPPLY_DEVICES}
    rail["n.xvco.na2p1"] = {"white": np.full(3, 1e-11), "flicker": flicker}
    data = {(p, "node"): node for p in range(phases)} | {(p, "rail"): rail for p in range(phases)}
    f = np.array([1e6])
    timing, parts = noise.vco_timing(isf, data, f)
    white = 8 * (200 * 1e-11) ** 2 + 6 * (100 * 2e-11) ** 2
    flick = 8 * (200 * 1e-12) ** 2 + 6 * (100 * 1e-12) ** 2
    assert parts["white"] == pytest.approx(white)
    assert parts["flicker_1mhz"] == pytest.approx(flick)
    assert parts["exponent"] == pytest.approx(1.0)
    assert timing == pytest.approx((white + flick) / (2 * math.pi * 1e6) ** 2)
    del rail["n.xvco.nfloor1"]
    with pytest.raises(spice.SimulationError):
        noise.vco_timing(isf, data, f)


def test_vco_timing_refuses_a_false_operating_point():
    phases = noise.NOISE_PHASES
    isf = {"table": (np.linspace(0, 1, 8, endpoint=False), np.full(8, 200.0)),
           "phases": np.arange(phases) / phases, "rail": np.array([-100.0, -100.0])}
    flicker = 1e-12 * np.array([math.sqrt(10), 1, 1 / math.sqrt(10)])
    rail = {f"n.xvco.{name}": {"white": np.full(3, 1e-11), "flicker": flicker} for name in noise.SUPPLY_DEVICES}
    wild = {**rail, "n.xvco.nfloor1": {"white": np.full(3, 4e-9), "flicker": flicker}}
    node = {"n.xvco.na1n1": {"white": np.full(3, 1e-11), "flicker": flicker}}
    data = {(p, "node"): node for p in range(phases)}
    data |= {(p, "rail"): (wild if p == 5 else rail) for p in range(phases)}
    with pytest.raises(spice.SimulationError, match="phase 5"):
        noise.vco_timing(isf, data, np.array([1e6]))


def test_isf_point_takes_the_trimmed_band_or_the_nearest_one():
    model = design_point()
    band = next(b for b in range(16) if 0.2 <= model.lock_vctrl(b, 4.5e9) <= 0.5)
    assert noise.isf_point(model, band) == (band, pytest.approx(model.lock_vctrl(band, 4.5e9)))
    chosen, vctrl = noise.isf_point(model, -1)
    assert abs(vctrl - model.taps[2]) == pytest.approx(
        min(abs(model.lock_vctrl(b, 4.5e9) - model.taps[2]) for b in range(16)
            if math.isfinite(model.lock_vctrl(b, 4.5e9))))
