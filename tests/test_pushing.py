from pathlib import Path

import numpy as np
import pytest

from maklink import pushing, waveform
from maklink.waveform import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
VREG = (CASES / "pushing_vreg.sp").read_text()
VCO = (CASES / "pushing_vco.sp").read_text()


# split netlists

def test_every_vdd_of_the_regulator_moves_to_its_group():
    text, members = pushing.split_netlist(VREG, "vreg")
    assert members == {"pass": ["Npass"], "amplifier": ["Nloaddiode"], "tuning": ["Ncasdiode", "Ntunencas"],
                       "startup": ["Nenp", "rdetect"], "other": ["Nspare"]}
    lines = text.splitlines()
    assert lines[1] == (".subckt vreg_split vdd vss vctrl en start vring vdd_pass vdd_amplifier vdd_tuning "
                        "vdd_startup vdd_other")
    assert lines[-1] == ".ends vreg_split"
    assert "rdetect vdd_startup detect 1e6" in lines
    assert "Npass vring gate vdd_pass vdd_pass pmos_slvt nfin=2000 l=20n $ 2000 fins" in lines
    assert "Ntunencas tune cascp tunenc vdd_tuning pmos_slvt nfin=32 l=40n" in lines
    # vdd in a comment is no connection
    kept = "Ncasref gate vring casref vss nmos_slvt nfin=256 l=20n $ holds the drains, so the gate only sees vdd"
    assert kept in lines
    body = [line.split("$")[0].split() for line in lines[2:-1] if not line.startswith("*")]
    assert not any("vdd" in words for words in body)


def test_every_vdd_of_the_vco_moves_to_its_group():
    text, members = pushing.split_netlist(VCO, "vco")
    assert members == {"output": ["Na1_tail", "Na1_b2p"], "start": ["Nstart_bp", "Nstart_a1_dummy"]}
    lines = text.splitlines()
    assert lines[1] == ".subckt vco_split vdd vss vring band0 band1 band2 band3 out outb start vdd_output vdd_start"
    # the dummy's gate is its only vdd connection
    assert "Nstart_a1_dummy a1 vdd_start vring vring pmos_lvt nfin=48 l=20n" in lines
    assert "Na1p1 a1 b4 a1_pmid vring pmos_lvt nfin=200 l=20n" in lines


def test_a_group_with_no_device_fails():
    with pytest.raises(pushing.PushingError, match="pass"):
        pushing.split_netlist(VREG.replace("Npass ", "Nbypass_gone "), "vreg")
    with pytest.raises(pushing.PushingError, match="subckt vco"):
        pushing.split_netlist(VCO.replace(".ends vco", ""), "vco")
    with pytest.raises(pushing.PushingError, match="subckt vreg"):
        pushing.split_netlist(VCO, "vreg")
    with pytest.raises(pushing.PushingError, match="continuation"):
        pushing.split_netlist(VREG.replace("rdetect vdd detect 1e6", "rdetect detect\n+ vdd 1e6"), "vreg")


def test_the_repository_netlists_split_into_every_group():
    groups = {}
    for cell, path in pushing.NETLISTS.items():
        _, members = pushing.split_netlist(path.read_text(), cell)
        groups.update(members)
    assert list(groups) == list(pushing.GROUPS)
    assert groups["pass"] == ["Npass"]
    assert len(groups["output"]) == 40


DECK = """title
vdd_source vdd 0 0.70000
Xvreg vdd vss vctrl ring_en start vring vreg
Xvco vdd vss vring band0 band1 band2 band3 out outb start vco
.save v(out) v(outb) v(vring)
.tran 1.5e-12 8e-09
.end
"""


def test_the_deck_feeds_each_group_from_its_own_source():
    groups = {"vreg": ["pass", "other"], "vco": ["output", "other"]}
    supplies = {"pass": 0.707, "other": 0.7, "output": 0.7}
    moved = pushing.split_deck(DECK, {"vreg": "/x/vreg_split.sp", "vco": "/x/vco_split.sp"}, groups, supplies)
    lines = moved.splitlines()
    assert "Xvreg vdd vss vctrl ring_en start vring vdd_pass vdd_other vreg_split" in lines
    assert "Xvco vdd vss vring band0 band1 band2 band3 out outb start vdd_output vdd_other vco_split" in lines
    assert ".save v(out) v(outb) v(vring) i(vgroup_pass) i(vgroup_other) i(vgroup_output)" in lines
    assert (".include /x/vreg_split.sp\n.include /x/vco_split.sp\nvdd_source vdd 0 0.70000\n"
            "vgroup_pass vdd_pass 0 0.70700\nvgroup_other vdd_other 0 0.70000\n"
            "vgroup_output vdd_output 0 0.70000\n") in moved
    with pytest.raises(pushing.PushingError, match="Xvco"):
        pushing.split_deck(DECK.replace("Xvco", "Xring"), {"vco": "/x/vco_split.sp"}, groups, supplies)
    with pytest.raises(pushing.PushingError, match="save"):
        pushing.split_deck(DECK.replace(".save", "*"), {"vco": "/x/vco_split.sp"}, groups, supplies)


# frequency from edges

def clock(periods, start=0.1e-9, step=0.5e-12, edge=10e-12, vdd=0.7):
    """A clock with the given successive PERIODS from its first rise at START, high for the first
    half of each, with linear edges so that interpolated crossings are exact. Returns the time,
    the value and the rises."""
    rises = start + np.concatenate(([0.0], np.cumsum(periods)))
    corners = [(0.0, 0.0)]
    for rise, period in zip(rises, periods):
        fall = rise + period / 2
        corners += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd), (fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    corners += [(rises[-1] - edge / 2, 0.0), (rises[-1] + edge / 2, vdd), (rises[-1] + periods[-1] / 2, vdd)]
    time = np.arange(0, corners[-1][0], step)
    value = np.interp(time, *zip(*corners))
    return time, value, rises


def test_window_frequency_cancels_an_alternating_load():
    # 220 and 224 ps in turn average to 222 ps over any even count
    time, value, _ = clock([220e-12, 224e-12] * 20)
    frequency = pushing.window_frequency(time, value, 0.35, 1e-9, 7e-9)
    assert frequency == pytest.approx(1 / 222e-12, rel=1e-6)


def test_window_frequency_needs_the_window_inside_the_waveform():
    time, value, _ = clock([222e-12] * 10)
    with pytest.raises(MeasurementError, match="outside"):
        pushing.window_frequency(time, value, 0.35, 1e-9, 5e-9)
    with pytest.raises(MeasurementError, match="two whole periods"):
        pushing.window_frequency(time, value, 0.35, 1e-9, 1.3e-9)
    with pytest.raises(MeasurementError, match="empty"):
        pushing.window_frequency(time, value, 0.35, 1e-9, 1e-9)
    with pytest.raises(MeasurementError):
        pushing.window_frequency(time[::-1], value, 0.35, 1e-9, 2e-9)


def test_step_slope_against_the_reference():
    # 4.5 GHz against 4.5 GHz + 0.7 MHz after a 7 mV step: +0.1 MHz/mV
    reference = clock([1 / 4.5e9] * 50)[:2]
    stepped = clock([1 / 4.5007e9] * 50)[:2]
    runs = [(time, {"v(out)": value}) for time, value in (reference, stepped)]
    found = pushing.step_slope(runs[0], runs[1], 0.35, 0.2e-9, 0.007, (2e-9, 10e-9))
    assert found.reference == pytest.approx(4.5e9, rel=2e-6)
    assert found.stepped == pytest.approx(4.5007e9, rel=2e-6)
    assert found.slope / 1e9 == pytest.approx(0.1, rel=1e-3)
    swapped = pushing.step_slope(runs[1], runs[0], 0.35, 0.2e-9, 0.007, (2e-9, 10e-9))
    assert swapped.slope / 1e9 == pytest.approx(-0.1, rel=1e-3)
    with pytest.raises(MeasurementError, match="non-zero"):
        pushing.step_slope(runs[0], runs[1], 0.35, 0.2e-9, 0.0, (2e-9, 10e-9))


def test_common_frequencies_start_at_the_same_rise():
    # the first run settles a period later; both are read from its settled rise
    slow = [230e-12] * 3 + [222e-12, 226e-12] * 12
    fast = [230e-12] * 2 + [222e-12, 226e-12] * 12 + [222e-12]
    runs, starts = [], []
    for periods, settled in ((slow, 3), (fast, 2)):
        time, value, _ = clock(periods)
        runs.append((time, value))
        starts.append(waveform.crossings(time, value, 0.35, "rise")[settled])
    found = pushing.common_frequencies(runs, 0.35, starts, 8)
    assert found[0][0] == pytest.approx(1 / 224e-12, rel=1e-6)
    # from rise 3 the fast run starts on its 226 ps period
    assert found[1][0] == pytest.approx(1 / 224e-12, rel=1e-6)
    assert found[1][1] == pytest.approx(runs[1][0][0] + 0.1e-9 + 2 * 230e-12 + 222e-12, abs=1e-12)
    assert found[0][2] - found[0][1] == pytest.approx(8 * 224e-12, rel=1e-4)


def test_common_frequencies_need_the_start_rise_and_enough_periods():
    time, value, _ = clock([222e-12] * 10)
    rises = waveform.crossings(time, value, 0.35, "rise")
    with pytest.raises(MeasurementError, match="no rising edge"):
        pushing.common_frequencies([(time, value)], 0.35, [rises[2] + 50e-12], 4)
    with pytest.raises(MeasurementError, match="needed"):
        pushing.common_frequencies([(time, value)], 0.35, [rises[2]], 9)
    with pytest.raises(MeasurementError, match="start times"):
        pushing.common_frequencies([(time, value)], 0.35, [], 4)


def test_larger_magnitude_in_either_order():
    assert pushing.larger_magnitude(0.1, -0.3) == pytest.approx(0.3)
    assert pushing.larger_magnitude(-0.3, 0.1) == pytest.approx(0.3)
    assert pushing.larger_magnitude(0.2, 0.05) == pytest.approx(0.2)
    with pytest.raises(MeasurementError):
        pushing.larger_magnitude(float("nan"), 0.1)
