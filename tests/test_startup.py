import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import startup as bench  # noqa: E402
from maklink import startup  # noqa: E402
from maklink.waveform import MeasurementError  # noqa: E402

STEP = 1e-12


def clock(start, period, stop, duty=0.5, high=0.7):
    """Rail-to-rail clock that starts at START with a rising edge, flat low before it."""
    time = np.arange(0.0, stop, STEP)
    phase = ((time - start) / period) % 1.0
    value = np.where((time >= start) & (phase < duty), high, 0.0)
    return time, value


def test_known_clock():
    time, value = clock(1.0e-9, 222e-12, 4e-9)
    found = startup.first_steady_cycle(time, value, 0.35, after=0.5e-9)
    assert found.first == pytest.approx(1.0e-9, abs=2 * STEP)
    assert found.period == pytest.approx(222e-12, rel=0.01)
    assert found.end == pytest.approx(1.0e-9 + 3 * 222e-12, abs=2 * STEP)


def test_only_edges_after_the_release_count():
    time, value = clock(0.2e-9, 200e-12, 4e-9)
    found = startup.first_steady_cycle(time, value, 0.35, after=1.05e-9)
    assert found.first == pytest.approx(1.2e-9, abs=2 * STEP)


def test_stuck_high_and_low():
    time = np.arange(0.0, 3e-9, STEP)
    assert startup.first_steady_cycle(time, np.full(time.size, 0.7), 0.35, after=0.0) is None
    assert startup.first_steady_cycle(time, np.full(time.size, 0.03), 0.35, after=0.0) is None


def test_slow_start_waits_for_steady_periods():
    # periods of 400, 330, 280 ps, then 250 ps from 2.01 ns on
    edges = [1.0e-9, 1.4e-9, 1.73e-9, 2.01e-9]
    edges += [2.01e-9 + 250e-12 * k for k in range(1, 9)]
    time = np.arange(0.0, 4.4e-9, STEP)
    value = np.zeros(time.size)
    for begin, end in zip(edges[:-1], edges[1:]):
        value[(time >= begin) & (time < (begin + end) / 2)] = 0.7
    found = startup.first_steady_cycle(time, value, 0.35, after=0.5e-9)
    assert found.first == pytest.approx(2.01e-9, abs=2 * STEP)
    assert found.period == pytest.approx(250e-12, rel=0.01)


def test_too_few_cycles():
    time, value = clock(2.5e-9, 250e-12, 3.2e-9)
    assert startup.first_steady_cycle(time, value, 0.35, after=0.0) is None


def test_partial_swing_is_not_a_start():
    time, value = clock(1.0e-9, 250e-12, 4e-9, high=0.3)
    assert startup.first_steady_cycle(time, value, 0.35, after=0.0) is None


def test_garbled_and_missing_input():
    time, value = clock(1.0e-9, 250e-12, 3e-9)
    broken = value.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        startup.first_steady_cycle(time, broken, 0.35, after=0.0)
    with pytest.raises(MeasurementError):
        startup.first_steady_cycle(time[:-1], value, 0.35, after=0.0)
    with pytest.raises(MeasurementError):
        startup.first_steady_cycle(np.array([]), np.array([]), 0.35, after=0.0)
    with pytest.raises(MeasurementError):
        startup.first_steady_cycle(time, value, 0.35, after=0.0, cycles=1)


def test_worst_in_both_orders():
    assert startup.worst({"a": 1e-9, "b": 2e-9, "c": None}) == (1, 2e-9)
    assert startup.worst({"c": None, "b": 2e-9, "a": 1e-9}) == (1, 2e-9)
    assert startup.worst({"a": 3e-9, "b": 1e-9}) == (0, 3e-9)
    assert startup.worst({"a": None}) == (1, None)
    with pytest.raises(MeasurementError):
        startup.worst({})


# decks

def held_nodes(text):
    line = next(line for line in text.splitlines() if line.startswith(".ic "))
    return {node: float(value) for node, value in re.findall(r"v\(([^)]+)\)=(\S+)", line)}


def test_latched_state_holds_the_rings_in_phase_and_vring():
    text = bench.latched_state(0.7)
    held = held_nodes(text)
    for stage in (1, 3):
        assert held[f"xvco.a{stage}"] == held[f"xvco.b{stage}"] == 0
    for stage in (2, 4):
        assert held[f"xvco.a{stage}"] == held[f"xvco.b{stage}"] > 0.3
    assert 0.35 < held["vring"] < 0.55
    assert ".nodeset v(vring)=" in text and "v(xvreg.vref)=" in text


def test_deck_carries_the_regulator_between_vctrl_and_the_ring(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    text = bench.deck("ramp", "cells.spice", 1e-9, 1.1e-9, 0.0, 4.1e-9, 0.7, "", "3p")
    assert "xvreg vdd 0 vctrl high start vring vreg" in text
    assert "xvco vdd 0 vring band0 band1 band2 band3 out outb start vco" in text
    assert "cw_vring vring 0 {3e-15*wire_scale}" in text
    assert ".save v(out) v(vring)" in text
    assert ".ic" not in text


def test_ramp_cases_release_after_the_bias_wait_and_seed_the_regulator():
    listed = {name: (seed, ramp, release) for name, seed, ramp, release, _, _ in bench.cases("ramps", 0.7)}
    assert listed["ramp0p1_s1"] == (1, 0.1e-9, pytest.approx(64.1e-9))
    assert listed["ramp1_s2"] == (2, 1e-9, pytest.approx(65e-9))
    assert listed["ramp3_s1"] == (1, 3e-9, pytest.approx(67e-9))
    assert len(listed) == 6
    assert set(bench.MISMATCH_CELLS) == {"vco", "vreg"}
    (latched,) = bench.cases("latched", 0.7)
    assert latched[0] == "latched" and latched[3] == pytest.approx(0.6e-9)
