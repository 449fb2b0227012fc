import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import supply  # noqa: E402
from maklink import charge, regulator  # noqa: E402
from maklink.waveform import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
STEP = 0.5e-12


def rail(period, stop, level=0.45, dip=2e-3, tau=0.3e-9, ripple=0.8e-3, alternate=0.0):
    """A rail that recovers from DIP with time constant TAU, with RIPPLE at the ring's period and
    ALTERNATE added on every other period, and the ring's rising edges."""
    time = np.arange(0.0, stop, STEP)
    cycle = np.floor(time / period)
    value = (level - dip * np.exp(-time / tau) + ripple * np.sin(2 * np.pi * time / period)
             + alternate * np.where(cycle % 2, 1.0, -1.0))
    edges = np.arange(period, stop - period / 2, period)
    return time, value, edges


# rail settling

def test_settled_rail_is_found_after_the_dip_has_decayed():
    time, value, edges = rail(200e-12, 4e-9)
    found = regulator.first_settled(time, value, edges, 2, 3, 25e-6)
    # the dip is 25 uV at tau ln(80), 1.31 ns, and the windows must lie past about that
    assert 1.0e-9 < found.start < 1.6e-9
    assert found.end == pytest.approx(found.start + 4 * 200e-12, abs=1e-15)
    assert found.level == pytest.approx(0.45, abs=25e-6)


def test_a_slower_dip_settles_later():
    time, fast, edges = rail(200e-12, 6e-9, tau=0.3e-9)
    _, slow, _ = rail(200e-12, 6e-9, tau=0.6e-9)
    early = regulator.first_settled(time, fast, edges, 2, 3, 25e-6)
    late = regulator.first_settled(time, slow, edges, 2, 3, 25e-6)
    assert late.start > early.start + 0.5e-9


def test_pairs_of_periods_take_out_the_alternate_period_load():
    time, value, edges = rail(200e-12, 4e-9, dip=0.0, alternate=0.2e-3)
    assert regulator.first_settled(time, value, edges, 1, 3, 25e-6) is None
    found = regulator.first_settled(time, value, edges, 2, 3, 25e-6)
    assert found.start == pytest.approx(edges[0])
    assert found.level == pytest.approx(0.45, abs=5e-6)


def test_a_rail_that_keeps_moving_is_not_settled():
    time = np.arange(0.0, 3e-9, STEP)
    edges = np.arange(200e-12, 2.9e-9, 200e-12)
    ramp = 0.45 + 0.1 * time / 1e-9
    assert regulator.first_settled(time, ramp, edges, 2, 3, 25e-6) is None
    assert regulator.first_settled(time, ramp, edges[:4], 2, 3, 25e-6) is None


def test_last_settled_reads_the_level_before_a_step():
    time, value, edges = rail(200e-12, 6e-9)
    value = value + np.where(time > 4e-9, 1e-3, 0.0)
    before = regulator.last_settled(time, value, edges, 2, 3, 25e-6, 4e-9)
    assert before.end <= 4e-9
    assert before.level == pytest.approx(0.45, abs=5e-6)
    assert regulator.last_settled(time, value, edges, 2, 3, 25e-6, 4.5e-9) is None


def test_settling_arguments_and_edges_are_checked():
    time, value, edges = rail(200e-12, 3e-9)
    with pytest.raises(MeasurementError):
        regulator.first_settled(time, value, edges[::-1], 2, 3, 25e-6)
    with pytest.raises(MeasurementError):
        regulator.first_settled(time, value, edges, 2, 1, 25e-6)
    with pytest.raises(MeasurementError):
        charge.mean_level(time, value, 1e-9, 1e-9)
    with pytest.raises(MeasurementError):
        charge.mean_level(time, value, 1e-9, 9e-9)


def test_moving_average_takes_out_a_whole_period():
    time = np.arange(0.0, 2e-9, STEP)
    value = 0.45 + 1e-3 * np.sin(2 * np.pi * time / 250e-12)
    centre, average = regulator.moving_average(time, value, 250e-12)
    assert centre[0] == pytest.approx(125e-12, abs=STEP)
    assert centre[-1] == pytest.approx(time[-1] - 125e-12, abs=STEP)
    assert np.max(np.abs(average - 0.45)) < 1e-6
    with pytest.raises(MeasurementError):
        regulator.moving_average(time, value, 3e-9)


def test_settle_time_of_a_decay_from_either_side():
    time = np.arange(0.0, 5e-9, STEP)
    for sign in (1, -1):
        value = 0.43 + sign * 1e-3 * np.exp(-np.clip(time - 1e-9, 0, None) / 0.4e-9)
        value[time < 1e-9] = 0.43
        settle = regulator.settle_time(time, value, 0.43, 0.1e-3, 1e-9, 5e-9)
        assert settle == pytest.approx(0.4e-9 * math.log(10), rel=0.01)
        assert regulator.peak_deviation(time, value, 0.43, 1e-9, 5e-9) == pytest.approx(1e-3, rel=1e-3)


def test_settle_time_when_still_outside_or_never_out():
    time = np.arange(0.0, 2e-9, STEP)
    value = 0.43 + 1e-3 * np.exp(-time / 1e-9)
    assert regulator.settle_time(time, value, 0.43, 0.1e-3, 0.0, 2e-9) is None
    assert regulator.settle_time(time, np.full(time.size, 0.43), 0.43, 0.1e-3, 0.0, 2e-9) == 0.0
    with pytest.raises(MeasurementError):
        regulator.settle_time(time, value, 0.43, 0.1e-3, 3e-9, 4e-9)


# loads

def test_extremes_in_either_order():
    currents = {(0, 0.5): 0.92e-3, (15, 0.2): 1.36e-3, (0, 0.2): 1.30e-3, (15, 0.5): 0.96e-3}
    assert regulator.extremes(currents) == ((0, 0.5), (15, 0.2))
    reordered = dict(reversed(list(currents.items())))
    assert regulator.extremes(reordered) == ((0, 0.5), (15, 0.2))
    swapped = {(0, 0.5): 1.36e-3, (15, 0.2): 0.92e-3, (0, 0.2): 1.30e-3, (15, 0.5): 0.96e-3}
    assert regulator.extremes(swapped) == ((15, 0.2), (0, 0.5))
    with pytest.raises(MeasurementError):
        regulator.extremes({(0, 0.5): 1e-3})
    with pytest.raises(MeasurementError):
        regulator.extremes({(0, 0.5): 1e-3, (0, 0.2): float("nan")})


def test_conductance_between_two_points():
    assert regulator.conductance((0.455, 1.30e-3), (0.415, 0.92e-3)) == pytest.approx(9.5e-3)
    assert regulator.conductance((0.415, 0.92e-3), (0.455, 1.30e-3)) == pytest.approx(9.5e-3)
    with pytest.raises(MeasurementError):
        regulator.conductance((0.455, 1.30e-3), (0.455, 0.92e-3))


# loop gain

def two_pole(frequencies, gain=100.0, first=1e6, second=200e6):
    s = 1j * frequencies
    return gain / ((1 + s / first) * (1 + s / second))


def test_margin_of_a_two_pole_loop():
    frequencies = np.geomspace(1e3, 1e11, 161)
    unity = optimize.brentq(lambda f: abs(two_pole(np.array(f))) - 1, 1e6, 1e10)
    expected = 180 + math.degrees(np.angle(two_pole(np.array(unity))))
    found = regulator.loop_margin(frequencies, two_pole(frequencies))
    assert found.dc_gain_db == pytest.approx(40.0, abs=0.01)
    assert found.unity_hz == pytest.approx(unity, rel=0.01)
    assert found.margin_deg == pytest.approx(expected, abs=0.3)
    # twice the gain crosses higher with less margin
    doubled = regulator.loop_margin(frequencies, 2 * two_pole(frequencies))
    assert doubled.unity_hz > 1.3 * found.unity_hz
    assert doubled.margin_deg < found.margin_deg - 8


def test_margin_is_the_least_over_several_crossings():
    frequencies = np.geomspace(1e3, 1e11, 321)
    detune = frequencies / 600e6 - 600e6 / frequencies
    # a resonance lifts the gain above 1 again between 530 and 640 MHz
    loop = two_pole(frequencies) * (1 + 30 / (1 + 10j * detune))
    found = regulator.loop_margin(frequencies, loop)
    single = regulator.loop_margin(frequencies, two_pole(frequencies))
    assert 600e6 < found.unity_hz < 650e6
    assert found.margin_deg < 0 < single.margin_deg


def test_loop_gain_with_the_wrong_sign_or_no_crossing_fails():
    frequencies = np.geomspace(1e3, 1e11, 161)
    with pytest.raises(MeasurementError, match="positive"):
        regulator.loop_margin(frequencies, -two_pole(frequencies))
    with pytest.raises(MeasurementError, match="not above 1"):
        regulator.loop_margin(frequencies, two_pole(frequencies, gain=0.5))
    with pytest.raises(MeasurementError, match="end of the sweep"):
        regulator.loop_margin(frequencies[:60], two_pole(frequencies[:60]))
    with pytest.raises(MeasurementError):
        regulator.loop_margin(frequencies[::-1], two_pole(frequencies))
    broken = two_pole(frequencies)
    broken[5] = np.nan
    with pytest.raises(MeasurementError):
        regulator.loop_margin(frequencies, broken)


def test_double_injection_recovers_a_loaded_loop():
    # the driving side: gain G with one pole and 20 kOhm out; the driven side: 100 fF of gate
    frequencies = np.geomspace(1e3, 1e11, 161)
    s = 2j * np.pi * frequencies
    gain = 300 / (1 + s / (2 * np.pi * 2e6))
    out_impedance = 20e3
    in_impedance = 1 / (s * 100e-15)
    expected = gain * in_impedance / (in_impedance + out_impedance)

    # 1 V in the probe (+ at in)
    in_voltage = 1 / (1 + gain + out_impedance / in_impedance)
    out_voltage = in_voltage - 1
    # 1 A into in, and the current through the probe from in to out
    node = in_impedance / (1 + (1 + gain) * in_impedance / out_impedance)
    probe_current = (1 + gain) * node / out_impedance

    found = regulator.probe_loop_gain(out_voltage, in_voltage, probe_current)
    assert np.allclose(found, expected, rtol=1e-9)
    # the voltage ratio alone misses the gate's load near crossover
    assert not np.allclose(-out_voltage / in_voltage, expected, rtol=0.1)
    with pytest.raises(MeasurementError):
        regulator.probe_loop_gain(out_voltage[:-1], in_voltage, probe_current)


# frequency responses and noise

def test_rejection_at_points_and_its_worst_in_the_band():
    frequencies = np.geomspace(1e5, 1e9, 81)
    gain = 0.003 * (1 + 1j * frequencies / 30e6)
    rejection = regulator.rejection_db(gain)
    assert regulator.value_at(frequencies, rejection, 1e5) == pytest.approx(50.46, abs=0.01)
    assert regulator.value_at(frequencies, rejection, 30e6) == pytest.approx(50.46 - 3.01, abs=0.02)
    worst, where = regulator.least_between(frequencies, rejection, 1e5, 125e6)
    assert where == pytest.approx(125e6)
    assert worst == pytest.approx(-20 * math.log10(0.003 * abs(1 + 1j * 125 / 30)), abs=0.01)
    # a dip inside the band is found in either direction of the slope
    for shape in (rejection, rejection[::-1]):
        dipped = shape.copy()
        dipped[40] -= 40
        worst, where = regulator.least_between(frequencies, dipped, 1e5, 125e6)
        assert where == pytest.approx(frequencies[40])
    with pytest.raises(MeasurementError):
        regulator.value_at(frequencies, rejection, 2e9)
    with pytest.raises(MeasurementError):
        regulator.rejection_db(np.zeros(3))


def test_rms_of_a_flat_noise_density():
    frequencies = np.geomspace(1e5, 1e9, 81)
    density = np.full(frequencies.size, 2.8e-9)
    assert regulator.rms_noise(frequencies, density) == pytest.approx(2.8e-9 * math.sqrt(125e6 - 1e5), rel=1e-6)
    assert regulator.rms_noise(frequencies, 2 * density) == pytest.approx(2 * 31.3e-6, rel=0.01)
    with pytest.raises(MeasurementError):
        regulator.rms_noise(frequencies[10:], density[10:])


# dropout

def dropout_rail(supplies, level=0.455, knee=0.04):
    """A rail that holds LEVEL until the supply leaves KNEE over it, with a soft corner."""
    overdrive = supplies - level - knee
    return level - 0.01 * np.logaddexp(0, -overdrive / 0.01)


def test_dropout_supply_in_either_sweep_direction():
    supplies = np.arange(0.735, 0.434, -0.001)
    rails = dropout_rail(supplies)
    nominal = float(np.interp(0.7, supplies[::-1], rails[::-1]))
    expected = optimize.brentq(lambda v: float(dropout_rail(np.array(v))) - 0.99 * nominal, 0.44, 0.7)
    assert regulator.dropout_supply(supplies, rails, 0.7) == pytest.approx(expected, abs=0.2e-3)
    assert regulator.dropout_supply(supplies[::-1], rails[::-1], 0.7) == pytest.approx(expected, abs=0.2e-3)
    assert regulator.dropout_supply(supplies, rails, 0.7005) == pytest.approx(expected, abs=0.2e-3)
    # twice the share needs a lower supply
    assert regulator.dropout_supply(supplies, rails, 0.7, share=0.02) < expected - 2e-3


def test_dropout_supply_fails_outside_the_sweep():
    supplies = np.arange(0.735, 0.6, -0.001)
    with pytest.raises(MeasurementError, match="stays within"):
        regulator.dropout_supply(supplies, dropout_rail(supplies), 0.7)
    with pytest.raises(MeasurementError, match="does not hold"):
        regulator.dropout_supply(supplies, dropout_rail(supplies), 0.75)
    with pytest.raises(MeasurementError, match="repeats"):
        regulator.dropout_supply([0.7, 0.7, 0.6], [0.45, 0.45, 0.4], 0.7)


# netlist and tables

def test_break_loop_moves_the_pass_gate_alone():
    netlist = (ROOT / "spice" / "vreg.sp").read_text()
    copy = regulator.break_loop(netlist)
    lines = copy.splitlines()
    assert lines[0] == ".subckt vreg_loop vdd vss vctrl en start vring gate gate_loop"
    assert lines[-1] == ".ends vreg_loop"
    moved = [line for line in lines if "gate_loop" in line.split("$")[0].split()]
    assert len(moved) == 2
    assert moved[1].startswith("Npass vring gate_loop vdd vdd pmos_slvt nfin=2000")
    original = netlist.splitlines()
    body = original[original.index(".subckt vreg vdd vss vctrl en start vring") + 1:original.index(".ends vreg")]
    assert sum(a != b for a, b in zip(body, lines[1:-1])) == 1


def test_break_loop_needs_one_gate_on_the_net():
    netlist = (ROOT / "spice" / "vreg.sp").read_text()
    with pytest.raises(MeasurementError, match="2 MOS gates"):
        regulator.break_loop(netlist.replace("Npassoff gate en vdd", "Npassoff gate gate vdd"))
    with pytest.raises(MeasurementError, match="0 MOS gates"):
        regulator.break_loop(netlist.replace("Npass vring gate vdd", "Npass vring pgate vdd"))
    with pytest.raises(MeasurementError, match="subckts"):
        regulator.break_loop(netlist.replace(".subckt vreg ", ".subckt vreg2 "))


def test_read_table_in_the_order_written():
    scale, columns = regulator.read_table(CASES / "regulator_table_good.txt", ["v(vring)"])
    assert scale.tolist() == [0.7, 0.699, 0.698, 0.697]
    assert columns["v(vring)"][0] == pytest.approx(0.45422878495)


@pytest.mark.parametrize("name", ["garbled", "short", "unordered", "ragged", "missing"])
def test_read_table_rejects_a_bad_file(name):
    with pytest.raises(MeasurementError):
        regulator.read_table(CASES / f"regulator_table_{name}.txt", ["v(vring)"])


def test_read_table_checks_the_columns():
    with pytest.raises(MeasurementError, match="columns"):
        regulator.read_table(CASES / "regulator_table_good.txt", ["v(rail)"])


# bench decks

def test_band_drivers_switch_exactly_the_changed_bits():
    lines = supply.band_drivers(8, 7, 3e-9, 5e-9).splitlines()
    drivers = {line.split()[4]: line.split()[3] for line in lines if line.startswith("Xdrive")}
    # band 8 to 7 moves every bit: bit 3 falls, so its inverter's input rises
    assert drivers == {"band0": "fall", "band1": "fall", "band2": "fall", "band3": "rise"}
    lines = supply.band_drivers(8, 9, 3e-9, 5e-9).splitlines()
    assert [line.split()[4] for line in lines if line.startswith("Xdrive")] == ["band0"]
    assert "Xtie3 vss vdd_bench band3 TIEHIx1_ASAP7_75t_R" in lines
    assert "Xtie1 vss vdd_bench band1 TIELOx1_ASAP7_75t_R" in lines


def test_internal_nets_of_a_subckt():
    netlist = """* test input
.subckt reg vdd vss vring
Npass vring gate vdd vdd pmos_slvt nfin=4 l=20n $ the pass device on gate
rtop vring feedback {1e3*res_scale}
rbottom feedback vss 1k
cfilter gate vss 1p
Namp gate feedback tail vss nmos_slvt nfin=2 l=20n
.ends reg
"""
    assert regulator.internal_nets(netlist, "reg") == ["gate", "feedback", "tail"]
    with pytest.raises(MeasurementError, match="does not read"):
        regulator.internal_nets(netlist.replace("rbottom feedback vss 1k", "rbottom feedback"), "reg")
    with pytest.raises(MeasurementError, match="no .ends"):
        regulator.internal_nets(netlist.replace(".ends reg", ""), "reg")
    product = regulator.internal_nets((ROOT / "spice" / "vreg.sp").read_text())
    assert {"gate", "vref", "feedback", "railcap"} <= set(product)
    assert not {"vdd", "vss", "vctrl", "en", "start", "vring"} & set(product)


def test_state_nodeset_renames_the_rail_and_the_gate():
    state = {"vring": 0.45, "xvreg.gate": 0.5, "xvreg.vref": 0.27, "n.xvreg.npass#di": 0.7, "en": 0.7,
             "xtie_en.x_pm_tiehix1_asap7_75t_r%h.3": 0.7}
    assert supply.state_nodeset(state) == ".nodeset v(vring)=0.45 v(xvreg.gate)=0.5 v(xvreg.vref)=0.27 v(en)=0.7"
    line = supply.state_nodeset(state, "xvreg_volt", "vring_volt", ("gate_volt", "gate_loop_volt"))
    assert line == (".nodeset v(vring_volt)=0.45 v(gate_volt)=0.5 v(gate_loop_volt)=0.5 v(xvreg_volt.vref)=0.27 "
                    "v(en)=0.7")
    many = {f"xvreg.net{index}": 0.1 for index in range(10)}
    assert [len(line.split()) for line in supply.state_nodeset(many).splitlines()] == [9, 3]


def test_zero_crossing_nearest_the_guess():
    levels = np.linspace(0.40, 0.50, 101)
    assert regulator.zero_crossing(levels, 0.4234 - levels, 0.45) == pytest.approx(0.4234, abs=1e-9)
    assert regulator.zero_crossing(levels[::-1], (0.4234 - levels)[::-1], 0.45) == pytest.approx(0.4234, abs=1e-9)
    # two crossings, 0.41 and 0.47: the one nearer the guess in either order
    both = (levels - 0.41) * (levels - 0.47)
    assert regulator.zero_crossing(levels, both, 0.42) == pytest.approx(0.41, abs=1e-4)
    assert regulator.zero_crossing(levels, both, 0.46) == pytest.approx(0.47, abs=1e-4)
    with pytest.raises(MeasurementError, match="one sign"):
        regulator.zero_crossing(levels, levels, 0.45)


def test_read_ascii_raw():
    names, data = regulator.read_ascii_raw(CASES / "regulator_raw_good.txt")
    assert names == ["v(v-sweep)", "i(vhold)", "v(xvreg.vref)"]
    assert data.shape == (2, 3)
    assert data[1].tolist() == pytest.approx([0.403, 0.03632498, 0.27951])


@pytest.mark.parametrize("name", ["garbled", "short", "missing"])
def test_read_ascii_raw_rejects_a_bad_file(name):
    with pytest.raises(MeasurementError):
        regulator.read_ascii_raw(CASES / f"regulator_raw_{name}.txt")
