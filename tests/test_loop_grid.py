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


REGULATOR = {"pole_hz": 400e6, "midband": 0.77, "slow_s": 0.7e-6}


def settle_lines(monkeypatch):
    monkeypatch.setattr(loop.spice, "preamble", lambda: "* preamble\n")
    preset = {**CASES[0], "band": 5, "icp": 40, "vctrl": 0.3}
    deck = loop.settle_deck(preset, FIT, REGULATOR, "settle.txt", ["v(vctrl)"], STOP)
    return {line.split()[0]: line for line in deck.splitlines() if line.strip() and line[0] not in "*+."}, preset


def test_settle_deck_oscillator_is_the_fitted_cubic(monkeypatch):
    lines, preset = settle_lines(monkeypatch)
    expression = lines["bvco"].split("i = ", 1)[1]
    nominal = preset["divide"] * loop.REFERENCE_HZ
    for vctrl in (0.25, 0.3, 0.37):
        found = eval(expression.replace("v(drive)", repr(vctrl))) * 1e12 + nominal
        expected = sum(c * (vctrl - 0.3) ** k for k, c in enumerate(FIT))
        assert found == pytest.approx(expected, rel=1e-9)


def test_settle_deck_oscillator_follows_vctrl_through_the_regulator(monkeypatch):
    lines, _ = settle_lines(monkeypatch)
    # each lag is a 1 mS source into its capacitor, so the time constant is C / 1 mS
    assert "v(vctrl)-v(rfast)" in lines["bfast"].replace(" ", "") and "1e-3" in lines["bfast"]
    assert "v(rfast)-v(rslow)" in lines["bslow"].replace(" ", "") and "1e-3" in lines["bslow"]
    fast = float(lines["cfast"].split()[-1]) / 1e-3
    slow = float(lines["cslow"].split()[-1]) / 1e-3
    assert fast == pytest.approx(1 / (2 * np.pi * 400e6), rel=1e-5)
    assert slow == pytest.approx(0.7e-6, rel=1e-5)
    drive = lines["bdrive"].split("v = ", 1)[1]
    assert eval(drive.replace("v(rfast)", "1.0").replace("v(rslow)", "0.0")) == pytest.approx(0.77, rel=1e-6)
    assert eval(drive.replace("v(rfast)", "0.0").replace("v(rslow)", "1.0")) == pytest.approx(0.23, rel=1e-6)


def test_lock_drive_is_where_the_fitted_oscillator_runs_at_n_times_the_reference():
    preset = {**CASES[0], "vctrl": 0.3}
    drive = loop.lock_drive(preset, FIT)
    found = sum(c * (drive - 0.3) ** k for k, c in enumerate(FIT))
    assert found == pytest.approx(18 * loop.REFERENCE_HZ, rel=1e-9)
    assert 0.3 < drive < 0.4
    # a band that never reaches it within 0.1 V leaves the preset
    assert loop.lock_drive(preset, (6e9, -1e9, 0.0, 0.0)) == 0.3


def test_settle_deck_starts_the_doublet_at_the_lock_point(monkeypatch):
    monkeypatch.setattr(loop.spice, "preamble", lambda: "* preamble\n")
    preset = {**CASES[0], "band": 5, "icp": 40, "vctrl": 0.3}
    deck = loop.settle_deck(preset, FIT, REGULATOR, "settle.txt", ["v(vctrl)"], STOP)
    line = next(line for line in deck.splitlines() if line.startswith(".ic v(vctrl)"))
    values = dict(item.split("=") for item in line.split()[1:])
    assert float(values["v(rfast)"]) == pytest.approx(0.3)
    assert float(values["v(rslow)"]) == pytest.approx(loop.lock_drive(preset, FIT), abs=1e-6)


def test_settling_run_that_loses_its_step_runs_again_fine(monkeypatch, tmp_path):
    calls = []

    def run(folder, preset, fit, regulator, vdd, stop, fine=False):
        calls.append(fine)
        if not fine:
            # the log's tail holds only the failed measures, as in a real run
            (folder / "loop_settle.log").write_text(
                "doAnalyses: TRAN:  Timestep too small; time = 6.58861e-08, timestep = 6.25e-23\n"
                + "Error: measure  state1  find(AT) : out of interval\n" * 100)
            raise loop.spice.SimulationError("loop_settle: ngspice exit 1\nError: measure  state1  find(AT)")
        return {"fine": True}, {}, np.array([])

    monkeypatch.setattr(loop, "settle_run", run)
    result, _ = loop.settle(tmp_path, CASES[0], FIT, REGULATOR, 0.7, STOP)
    assert calls == [False, True] and result == {"fine": True}

    def broken(folder, preset, fit, regulator, vdd, stop, fine=False):
        (folder / "loop_settle.log").write_text("Error: unknown subckt: pfd\n")
        raise loop.spice.SimulationError("loop_settle: ngspice exit 1")

    monkeypatch.setattr(loop, "settle_run", broken)
    with pytest.raises(loop.spice.SimulationError):
        loop.settle(tmp_path, CASES[0], FIT, REGULATOR, 0.7, STOP)


def test_lost_step_keeps_time_and_node_without_ngspice_wording():
    line = 'doAnalyses: TRAN:  Timestep too small; time = 6.37319e-09, timestep = 2.5e-24: trouble with node "xcount.n_m0_d"'
    assert loop.lost_step(line) == "time step lost at 6.373 ns on xcount.n_m0_d"
    assert "Timestep too small" not in loop.lost_step(line)
    assert loop.lost_step("no detail") == "time step lost"


def test_step_lost_in_reads_the_run_log(tmp_path):
    (tmp_path / "loop_check.log").write_text(
        'Note: x\ndoAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1e-24: trouble with node "n1"\n')
    assert loop.step_lost_in(tmp_path, "loop_check") == "time step lost at 1.200 ns on n1"
    (tmp_path / "loop_settle.log").write_text("Error: singular matrix\n")
    assert loop.step_lost_in(tmp_path, "loop_settle") is None
    assert loop.step_lost_in(tmp_path, "missing") is None
