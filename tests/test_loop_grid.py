import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402
from maklink import waveform  # noqa: E402

PS = 1e-12
FIT = (4.572e9, -2.65e9, 1.84e9, 4.1e9)
STOP = 120e-9
CASES = [{"divide": 18, "step": 100 * PS}, {"divide": 14, "step": -100 * PS}]


def grid_points(text):
    numbers = [float(word) for word in text.split("pwl(", 1)[1].replace("+", " ").replace(")", " ").split()]
    return np.array(numbers[0::2])


@pytest.mark.parametrize("preset", CASES)
def test_feedback_times_follow_the_fitted_oscillator(preset):
    times = np.array(loop.feedback_times(preset, FIT, 70e-9))
    half = preset["divide"] / 2 / FIT[0]
    assert times[-1] == pytest.approx(loop.STEP_EDGE + preset["step"], abs=0.01 * PS)
    assert np.diff(times) == pytest.approx(half, abs=0.01 * PS)
    assert 0 <= times[0] < half
    assert np.min(np.abs(times - loop.reset_edge(preset, FIT))) < 0.01 * PS


@pytest.mark.parametrize("preset", CASES)
def test_windows_hold_every_planned_edge(preset):
    windows = loop.grid_windows(preset, FIT, STOP)
    starts = np.array([begin for begin, _ in windows])
    ends = np.array([end for _, end in windows])
    assert starts[0] == 0 and ends[-1] <= STOP
    assert np.all(ends > starts) and np.all(starts[1:] > ends[:-1])
    first = loop.reset_edge(preset, FIT)
    planned = [edge + shift for edge in loop.reference_times([first, loop.STEP_EDGE], STOP)
               for shift in (0, loop.PERIOD / 2)]
    planned += loop.feedback_times(preset, FIT, loop.STEP_EDGE + preset["step"] + 1e-12)
    planned = np.array([edge for edge in planned if loop.GRID_BEFORE < edge < STOP - loop.GRID_AFTER])
    assert loop.outside_windows(planned, windows).size == 0
    assert loop.outside_windows(planned - loop.GRID_BEFORE + 60 * PS, windows).size == 0
    assert loop.outside_windows(planned + loop.GRID_AFTER - 160 * PS, windows).size == 0


def test_grid_spacing_inside_windows_only():
    windows = loop.grid_windows(CASES[0], FIT, STOP)
    points = grid_points(loop.time_grid(windows))
    assert np.all(np.diff(points) > 0)
    # the deck gives times to six digits
    index = np.searchsorted([begin - 1 * PS for begin, _ in windows], points, side="right") - 1
    assert np.all([windows[i][0] - PS <= point <= windows[i][1] + PS for i, point in zip(index, points)])
    gaps = np.diff(points)
    inside = index[1:] == index[:-1]
    assert gaps[inside].max() <= loop.GRID_SPACING + 0.2 * PS
    assert gaps[inside].max() > loop.GRID_SPACING / 2


@pytest.mark.parametrize("order", [1, -1])
def test_outside_windows_finds_early_and_late_edges(order):
    windows = [(10e-9, 10.75e-9), (12e-9, 12.75e-9)]
    inside = [10e-9 + 60 * PS, 10.75e-9 - 160 * PS, 12.3e-9]
    early = [10e-9 + 40 * PS, 9e-9]
    late = [12.75e-9 - 140 * PS, 11e-9, 13e-9]
    edges = (inside + early + late)[::order]
    strays = loop.outside_windows(sorted(edges), windows)
    assert sorted(strays) == pytest.approx(sorted(early + late), abs=0.01 * PS)


def test_outside_windows_refuses_garbled_input():
    with pytest.raises(waveform.MeasurementError):
        loop.outside_windows([10e-9, np.nan], [(9e-9, 11e-9)])
    with pytest.raises(waveform.MeasurementError):
        loop.outside_windows([10e-9], [])


@pytest.mark.parametrize("preset", CASES)
def test_stray_edges_skip_power_up_and_the_last_quarter_period(preset):
    stop = 975e-9
    quiet = loop.STEP_EDGE + 1e-9
    edges = [0.05e-9, quiet, stop - 3 * PS, loop.STEP_EDGE + preset["step"]]
    assert loop.stray_edges(edges, preset, FIT, stop) == pytest.approx([quiet], abs=0.01 * PS)
    assert loop.stray_edges(edges[::-1], preset, FIT, stop) == pytest.approx([quiet], abs=0.01 * PS)


def test_case_override(monkeypatch):
    monkeypatch.setenv(loop.CASE_OVERRIDE, "divide=14 band=8 vctrl=0.43 step_ps=-100")
    preset = loop.case("tt")
    assert (preset["divide"], preset["band"], preset["icp"]) == (14, 8, loop.PRESETS["tt"]["icp"])
    assert preset["vctrl"] == 0.43 and preset["step"] == pytest.approx(-100 * PS)
    assert loop.codes(preset)["div_sel0"] == "lo" and loop.codes(preset)["div_sel1"] == "lo"
    monkeypatch.setenv(loop.CASE_OVERRIDE, "divide=15")
    with pytest.raises(SystemExit):
        loop.case("tt")
    monkeypatch.setenv(loop.CASE_OVERRIDE, "gain=2")
    with pytest.raises(SystemExit):
        loop.case("tt")


# first feedback edge of the pre-run

def feedback(time, rise, vdd=0.7):
    """fb with a power-up glitch at 0.1 ns and one rising edge at RISE."""
    glitch = np.where(np.abs(time - 0.1e-9) < 0.02e-9, vdd, 0.0)
    return np.clip((time - rise) / (20 * PS) + 0.5, 0, 1) * vdd + glitch


def test_first_feedback_edge_skips_the_power_up_glitch():
    time = np.arange(0, 5e-9, 2 * PS)
    columns = {"v(xpll.fb)": feedback(time, 2.345e-9)}
    assert loop.first_feedback_edge(time, columns, 0.7) == pytest.approx(2.345e-9, abs=0.01 * PS)
    early = time < 2.3e-9
    assert loop.first_feedback_edge(time[early], {"v(xpll.fb)": columns["v(xpll.fb)"][early]}, 0.7) is None


def test_first_feedback_edge_takes_the_earlier_of_two():
    time = np.arange(0, 5e-9, 2 * PS)
    wave = feedback(time, 1.1e-9) - feedback(time, 2.0e-9) + feedback(time, 3.0e-9)
    assert loop.first_feedback_edge(time, {"v(xpll.fb)": wave}, 0.7) == pytest.approx(1.1e-9, abs=0.01 * PS)


def test_first_feedback_edge_needs_its_column():
    time = np.arange(0, 1e-9, 2 * PS)
    with pytest.raises(KeyError):
        loop.first_feedback_edge(time, {"v(fb)": time * 0}, 0.7)


def test_settle_deck_oscillator_is_the_fitted_cubic(monkeypatch):
    monkeypatch.setattr(loop.spice, "preamble", lambda: "* preamble\n")
    preset = {**CASES[0], "band": 5, "icp": 40, "vctrl": 0.3}
    deck = loop.settle_deck(preset, FIT, "settle.txt", ["v(vctrl)"], STOP)
    line = next(line for line in deck.splitlines() if line.startswith("bvco"))
    expression = line.split("i = ", 1)[1]
    nominal = preset["divide"] * loop.REFERENCE_HZ
    for vctrl in (0.25, 0.3, 0.37):
        found = eval(expression.replace("v(vctrl)", repr(vctrl))) * 1e12 + nominal
        expected = sum(c * (vctrl - 0.3) ** k for k, c in enumerate(FIT))
        assert found == pytest.approx(expected, rel=1e-9)
