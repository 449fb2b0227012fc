import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import dcc  # noqa: E402
from maklink import spice, waveform  # noqa: E402

VDD = 0.7
CASES = Path(__file__).resolve().parent / "cases"


def clock(duty, cycles=30, step=0.5e-12, edge=15e-12):
    """Trapezoid clock at the bench's period that crosses mid-swing 10 ps into each period
    going up and DUTY of a period later going down."""
    corners, levels = [], []
    for start in 10e-12 + dcc.PERIOD * np.arange(cycles):
        fall = start + duty * dcc.PERIOD
        corners += [start - edge / 2, start + edge / 2, fall - edge / 2, fall + edge / 2]
        levels += [0, VDD, VDD, 0]
    time = np.arange(0.0, cycles * dcc.PERIOD, step)
    return time, np.interp(time, corners, levels)


# known answers

def test_duty_of_a_47_pct_clock():
    time, value = clock(0.47)
    assert waveform.duty(time, value, VDD / 2, cycles=20) == pytest.approx(0.47, abs=2e-4)
    _, duties = dcc.cycle_duties(time, value, VDD / 2)
    assert duties == pytest.approx(47, abs=0.02)


def test_duty_tells_rising_from_falling_edges():
    # A measure that ran fall to fall, or swapped the edges, would give 53 %.
    time, value = clock(0.47)
    assert waveform.duty(time, VDD - value, VDD / 2, cycles=20) == pytest.approx(0.53, abs=2e-4)
    _, duties = dcc.cycle_duties(time, VDD - value, VDD / 2)
    assert duties == pytest.approx(53, abs=0.02)


def test_duty_follows_the_level_on_slow_edges():
    # On 40 ps edges the high time at a quarter of the swing is 20 ps longer than at mid-swing.
    time, value = clock(0.47, edge=40e-12)
    assert 100 * waveform.duty(time, value, VDD / 4, cycles=20) == pytest.approx(47 + 100 * 20e-12 / dcc.PERIOD, abs=0.02)


# worst case and row

@pytest.mark.parametrize("duties, worst", [
    ([49.5, 51.2], 51.2), ([51.2, 49.5], 51.2),
    ([48.9, 50.6], 48.9), ([50.6, 48.9], 48.9),
    ([50.1, 33.9, 44.1], 33.9), ([44.1, 33.9, 50.1], 33.9),
])
def test_worst_duty_in_either_order(duties, worst):
    assert dcc.worst_duty(duties) == worst


def test_worst_duty_of_nothing_fails():
    with pytest.raises(waveform.MeasurementError):
        dcc.worst_duty([])


def test_within_the_row():
    assert dcc.within(48, (48, 52)) and dcc.within(52, (48, 52))
    assert not dcc.within(47.99, (48, 52))
    assert not dcc.within(52.01, (48, 52))


def test_duty_row_from_limits():
    assert dcc.duty_row(CASES / "limits_duty_good.toml") == (47.5, 52.5)
    low, high = dcc.duty_row()
    assert low < 50 < high


@pytest.mark.parametrize("name", ["limits_duty_no_max.toml", "limits_duty_garbled.toml", "missing.toml"])
def test_duty_row_rejects_bad_limits(name):
    with pytest.raises(spice.SimulationError, match="duty_cycle"):
        dcc.duty_row(CASES / name)


# bad waveforms

def test_duty_rejects_missing_or_garbled_waveforms():
    time, value = clock(0.47)
    with pytest.raises(waveform.MeasurementError):
        waveform.duty(time[:1], value[:1], VDD / 2)
    with pytest.raises(waveform.MeasurementError):
        waveform.duty(time, value[:-1], VDD / 2)
    with pytest.raises(waveform.MeasurementError):
        waveform.duty(time, np.full_like(value, VDD), VDD / 2)
    broken = value.copy()
    broken[500] = np.nan
    with pytest.raises(waveform.MeasurementError):
        waveform.duty(time, broken, VDD / 2)
    with pytest.raises(waveform.MeasurementError):
        dcc.cycle_duties(time[::-1], value, VDD / 2)


def test_duty_needs_its_periods():
    time, value = clock(0.47, cycles=5)
    with pytest.raises(waveform.MeasurementError, match="need 20 periods"):
        waveform.duty(time, value, VDD / 2, cycles=20)


# cut point on the pin's own periods

def shifted_clock(duty_at, period, stop=dcc.STOP, step=1e-12, edge=10e-12):
    """Clock of PERIOD whose high share in the period from START is DUTY_AT(START)."""
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    for start in np.arange(0.0, stop, period):
        fall = start + duty_at(start) * period
        up = np.clip((time - start + edge / 2) / edge, 0, 1)
        down = np.clip((fall + edge / 2 - time) / edge, 0, 1)
        value += VDD * np.minimum(up, down)
    return time, value


def test_periods_level_of_a_40_pct_clock():
    time, value = shifted_clock(lambda start: 0.4, 1.01 * dcc.PERIOD, stop=5e-9)
    area = np.concatenate([[0.0], np.cumsum((value[1:] + value[:-1]) / 2 * np.diff(time))])
    rises = waveform.crossings(time, value, VDD / 2, "rise")
    assert dcc.periods_level(time, value, area, rises, 4.9e-9) == pytest.approx(0.4 * VDD, abs=1e-4)
    assert dcc.periods_level(time, value, area, rises, 2e-9) is None


@pytest.mark.parametrize("scale", [1.0, 1.02, 1 / 1.02])
def test_settled_at_on_whole_periods(scale):
    # The 4 ns step of a 5 ns exponential from 5 % falls below 0.005 % near 36.6 ns,
    # and five passing checks end at 41 ns, whatever the clock's period.
    for sign in (1, -1):
        time, value = shifted_clock(lambda start: 0.5 - sign * 0.05 * np.exp(-start / 5e-9), scale * dcc.PERIOD)
        assert dcc.settled_at(time, value, VDD, whole_periods=True) == pytest.approx(41e-9, abs=1.01e-9)


def test_settled_at_a_larger_drift_cuts_earlier():
    # At four times the drift the same approach passes about 5 ns * ln 4 earlier, at 34 ns.
    time, value = shifted_clock(lambda start: 0.5 - 0.05 * np.exp(-start / 5e-9), dcc.PERIOD)
    assert dcc.settled_at(time, value, VDD, True, dcc.VCO_CHECK_DRIFT_PCT) == pytest.approx(34e-9, abs=1.01e-9)
    assert dcc.settled_at(time, value, VDD, True) == pytest.approx(41e-9, abs=1.01e-9)


def test_fixed_window_misses_a_clock_off_the_period():
    time, value = shifted_clock(lambda start: 0.5, 1.02 * dcc.PERIOD)
    assert dcc.settled_at(time, value, VDD) is None
    assert dcc.settled_at(time, value, VDD, whole_periods=True) == pytest.approx(14e-9, abs=1e-12)


def test_settled_at_whole_periods_none_while_moving():
    time, value = shifted_clock(lambda start: 0.45 + 0.1 * start / dcc.STOP, 1.02 * dcc.PERIOD)
    assert dcc.settled_at(time, value, VDD, whole_periods=True) is None


# VCO-driven bench

def run_main(monkeypatch, capsys, nominal=50.1, vco_case=None):
    """Run the VCO part with both nominal cases at NOMINAL and the VCO case VCO_CASE."""
    vco_runs = []

    def case(name, duty_pct, vdd, settle=True, seed=None, preset=None):
        result = {"in": duty_pct - 0.4, "out": nominal, "dcc_uw": 20.0, "outbuf_uw": 150.0,
                  "state": {node: duty_pct / 100 for node in dcc.INTEGRATOR}}
        return {**result, "settle_ns": 12.0} if settle else result

    def vco(corner_name, vdd, low, high):
        vco_runs.append((corner_name, low["in"], high["in"]))
        print("vco: a message of the run")
        return {**vco_case, "preset": dcc.vco_preset(low, high)}

    monkeypatch.setattr(dcc, "run_case", case)
    monkeypatch.setattr(dcc, "run_vco_case", vco)
    dcc.main(["vco"])
    text = capsys.readouterr().out
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}
    return vco_runs, figures, text


GOOD_VCO = {"band": 4, "vctrl": 0.438, "frequency": 4.51e9, "in": 49.71, "out": 50.23, "settle_ns": 15.5}


def test_vco_case_figures(monkeypatch, capsys):
    runs, figures, _ = run_main(monkeypatch, capsys, vco_case=GOOD_VCO)
    assert [run[0] for run in runs] == ["tt"]
    assert figures["vco_duty_pct"] == pytest.approx(50.23)
    assert figures["vco_in_pct"] == pytest.approx(49.71)
    assert figures["vco_f_ghz"] == pytest.approx(4.51)
    assert figures["vco_settle_ns"] == pytest.approx(15.5)
    assert figures["vco_band"] == 4 and figures["vco_vctrl_v"] == pytest.approx(0.438)
    assert figures["duty_45_pct"] == pytest.approx(50.1)
    assert "duty_pct" not in figures and "range_pct" not in figures


def test_vco_case_starts_from_the_interpolated_nominal_state(monkeypatch, capsys):
    runs, figures, _ = run_main(monkeypatch, capsys, vco_case=GOOD_VCO)
    assert runs[0][1:] == pytest.approx((44.6, 54.6))
    # inputs of 44.6 and 54.6 % put 50 % at 0.54 of the way from 0.45 to 0.55
    assert figures["vco_preset_trim_v"] == pytest.approx(0.504)
    assert figures["wire_scale"] == pytest.approx(1.0)


def test_vco_figures_follow_the_nominal_ones(monkeypatch, capsys):
    _, _, text = run_main(monkeypatch, capsys, vco_case=GOOD_VCO)
    order = ["duty_55_pct = ", "vco: a message of the run", "vco_preset_trim_v = ",
             "vco_duty_pct = ", "vco_settle_ns = "]
    places = [text.index(key) for key in order]
    assert places == sorted(places)


def test_nominal_failure_stops_before_the_vco_case(monkeypatch, capsys):
    def case(name, duty_pct, vdd, settle=True, seed=None, preset=None):
        raise spice.SimulationError(f"{name}: Error")

    def vco(corner_name, vdd, low, high):
        raise AssertionError("the VCO case ran")

    monkeypatch.setattr(dcc, "run_case", case)
    monkeypatch.setattr(dcc, "run_vco_case", vco)
    with pytest.raises(spice.SimulationError, match="duty_45: Error"):
        dcc.main(["vco"])
    assert "vco_" not in capsys.readouterr().out


def test_vco_case_error_fails_after_the_nominal_figures(monkeypatch, capsys):
    def case(name, duty_pct, vdd, settle=True, seed=None, preset=None):
        return {"in": duty_pct - 0.4, "out": 50.1, "dcc_uw": 20.0, "outbuf_uw": 150.0, "settle_ns": 12.0,
                "state": {node: duty_pct / 100 for node in dcc.INTEGRATOR}}

    def vco(corner_name, vdd, low, high):
        raise waveform.MeasurementError("vco: the pin toggled 3 times")

    monkeypatch.setattr(dcc, "run_case", case)
    monkeypatch.setattr(dcc, "run_vco_case", vco)
    with pytest.raises(waveform.MeasurementError, match="toggled 3 times"):
        dcc.main(["vco"])
    text = capsys.readouterr().out
    assert "duty_55_pct = " in text
    assert "vco_duty_pct" not in text


def state_case(in_pct, trim):
    state = {"trim": trim, "first": 0.43, "zero": 0.34, "average_true": 0.35, "average_bar": 2 * trim}
    return {"in": in_pct, "state": state}


def test_vco_preset_interpolates_in_either_order():
    low, high = state_case(45.2, 0.30), state_case(55.1, 0.40)
    for preset in (dcc.vco_preset(low, high), dcc.vco_preset(high, low)):
        assert preset["trim"] == pytest.approx(0.30 + 4.8 / 9.9 * 0.10)
        assert preset["average_bar"] == pytest.approx(2 * (0.30 + 4.8 / 9.9 * 0.10))
        assert preset["first"] == pytest.approx(0.43)
    outside = dcc.vco_preset(state_case(52.0, 0.30), state_case(56.0, 0.40))
    assert outside["trim"] == pytest.approx(0.25)


def test_vco_preset_needs_distinct_inputs():
    with pytest.raises(waveform.MeasurementError, match="too close"):
        dcc.vco_preset(state_case(49.9, 0.30), state_case(50.1, 0.40))
    with pytest.raises(KeyError):
        dcc.vco_preset({"in": 45.0, "state": {"trim": 0.3}}, state_case(55.0, 0.4))


def test_settled_state_is_taken_ahead_of_the_falls_of_in():
    time, clock_in = clock(0.45, cycles=40)
    falls = waveform.crossings(time, clock_in, VDD / 2, "fall")
    columns = {"v(in)": clock_in}
    columns.update({f"v(xdcc.{node})": np.full_like(time, 0.1 * index) for index, node in enumerate(dcc.INTEGRATOR)})
    # trim ramps inside each period, so only the right phase gives the known answer
    columns["v(xdcc.trim)"] = 0.3 + 0.01 * ((time - 10e-12) % dcc.PERIOD) / dcc.PERIOD
    start, stop = 10 * dcc.PERIOD, 30 * dcc.PERIOD
    state = dcc.settled_state(time, columns, VDD, start, stop)
    lead = falls[5] - 10e-12 - 5 * dcc.PERIOD - dcc.VCO_LEAD
    assert state["trim"] == pytest.approx(0.3 + 0.01 * lead / dcc.PERIOD, abs=2e-5)
    assert state["trim"] != pytest.approx(0.3 + 0.01 * (lead + 2 * dcc.VCO_LEAD) / dcc.PERIOD, abs=1e-4)
    assert state["average_bar"] == pytest.approx(0.1 * dcc.INTEGRATOR.index("average_bar"))
    with pytest.raises(waveform.MeasurementError, match="does not fall"):
        dcc.settled_state(time, columns, VDD, stop, stop + 0.1e-9)
    with pytest.raises(KeyError):
        dcc.settled_state(time, {"v(in)": clock_in}, VDD, start, stop)


@pytest.mark.parametrize("frequency", [4.40e9, 4.60e9])
def test_vco_case_off_frequency_fails_after_its_figures(monkeypatch, capsys, frequency):
    with pytest.raises(spice.SimulationError, match="needs updating"):
        run_main(monkeypatch, capsys, vco_case={**GOOD_VCO, "frequency": frequency})
    text = capsys.readouterr().out
    assert "vco_duty_pct = 50.23" in text
    assert f"vco_f_ghz = {frequency / 1e9:g}" in text


@pytest.mark.parametrize("frequency", [4.42e9, 4.58e9])
def test_vco_case_within_two_pct_passes(monkeypatch, capsys, frequency):
    _, figures, _ = run_main(monkeypatch, capsys, vco_case={**GOOD_VCO, "frequency": frequency})
    assert figures["vco_f_ghz"] == pytest.approx(frequency / 1e9)


def test_unsettled_vco_case_fails(monkeypatch, capsys):
    unsettled = {key: value for key, value in GOOD_VCO.items() if key != "settle_ns"}
    unsettled["unsettled"] = "vco: duty still moving at 59.6 ns"
    with pytest.raises(waveform.MeasurementError, match="still moving"):
        run_main(monkeypatch, capsys, vco_case=unsettled)
    text = capsys.readouterr().out
    assert "vco_duty_pct = 50.23" in text
    assert "vco_settle_ns is not measured, because of vco: duty still moving" in text


def test_vco_case_skipped_when_the_nominal_cases_miss(monkeypatch, capsys):
    runs, figures, text = run_main(monkeypatch, capsys, nominal=30.0, vco_case=GOOD_VCO)
    assert runs == []
    assert "vco_duty_pct" not in figures
    assert "VCO-driven case was not run, because the nominal cases already miss" in text


def test_vco_case_needs_a_point_for_the_corner():
    with pytest.raises(spice.SimulationError, match="no VCO point for corner nokit_slow"):
        dcc.run_vco_case("nokit_slow", VDD, LOW, HIGH)


# VCO-driven run

PRESET = {"trim": 0.3412, "first": 0.4375, "zero": 0.3405, "average_true": 0.3488, "average_bar": 0.3512}
LOW = {"in": 44.6, "state": {node: 0.30 for node in dcc.INTEGRATOR}}
HIGH = {"in": 54.6, "state": {**PRESET, "trim": 0.40}}


def fake_vco_runs(monkeypatch, outcomes):
    """Make each VCO-driven run take the next of OUTCOMES: an error to raise, or the in and pin
    clocks to return. Returns the decks run, by name."""
    decks = {}

    def run(name, body, vdd, whole_periods=False, drift_pct=dcc.CHECK_DRIFT_PCT):
        assert whole_periods
        assert drift_pct == dcc.VCO_CHECK_DRIFT_PCT
        decks[name] = body
        outcome = outcomes.pop(0)
        if isinstance(outcome, Exception):
            raise outcome
        return outcome

    monkeypatch.setattr(dcc, "run_until_settled", run)
    monkeypatch.setattr(spice, "preamble", lambda: "")
    return decks


def vco_clocks(frequency=4.45e9, in_duty=0.496, pin_duty=0.501):
    time, clock_in = shifted_clock(lambda start: in_duty, 1 / frequency, stop=8e-9)
    _, pin = shifted_clock(lambda start: pin_duty, 1 / frequency, stop=8e-9)
    return time, {"v(in)": clock_in, "v(pin)": pin}


def test_vco_case_measures_in_pin_and_frequency(monkeypatch):
    decks = fake_vco_runs(monkeypatch, [vco_clocks()])
    case = dcc.run_vco_case("ss_hot", VDD, LOW, HIGH)
    band, vctrl = dcc.VCO_POINTS["ss_hot"]
    assert (case["band"], case["vctrl"]) == (band, vctrl)
    assert case["frequency"] == pytest.approx(4.45e9, rel=1e-4)
    assert case["in"] == pytest.approx(49.6, abs=0.02)
    assert case["out"] == pytest.approx(50.1, abs=0.02)
    assert "settle_ns" in case
    assert list(decks) == ["vco"]
    assert f"vcontrol vctrl 0 {vctrl:.4f}" in decks["vco"] and "0 2p" in decks["vco"]
    # 50 % lies 0.54 of the way from 44.6 to 54.6 %
    assert case["preset"]["trim"] == pytest.approx(0.354)
    assert "v(xdcc.trim)=0.3540 v(xdcc.first)=0.3742 v(xdcc.zero)=0.3219" in decks["vco"]


def test_vco_case_tries_the_next_solver_settings(monkeypatch, capsys):
    lost = spice.OperatingPointLost("vco: Error: Transient op failed, timestep too small")
    decks = fake_vco_runs(monkeypatch, [lost, vco_clocks()])
    dcc.run_vco_case("tt", VDD, LOW, HIGH)
    assert list(decks) == ["vco", "vco_solver1"]
    assert f".option method=trap {spice.SOLVER_OPTIONS[0]}\n" in decks["vco"]
    assert spice.SOLVER_OPTIONS[1] in decks["vco_solver1"]
    assert "operating point solved with " + spice.SOLVER_OPTIONS[1] in capsys.readouterr().out


def test_vco_case_fails_when_no_settings_solve(monkeypatch):
    lost = [spice.OperatingPointLost("vco: Error: Transient op failed") for _ in spice.SOLVER_OPTIONS]
    fake_vco_runs(monkeypatch, lost)
    with pytest.raises(spice.SimulationError, match="no solver settings"):
        dcc.run_vco_case("tt", VDD, LOW, HIGH)


def test_vco_case_runs_again_at_a_finer_step(monkeypatch, capsys):
    decks = fake_vco_runs(monkeypatch, [spice.TimestepLost("vco: lost", 5e-9), vco_clocks()])
    dcc.run_vco_case("tt", VDD, LOW, HIGH)
    assert list(decks) == ["vco", "vco_retry"]
    assert "0 2p" in decks["vco"]
    assert "0 1.5p" in decks["vco_retry"]
    assert "vco: time step lost at 5.000 ns" in capsys.readouterr().out


def test_vco_case_at_ff_cold_starts_at_the_finer_step(monkeypatch):
    decks = fake_vco_runs(monkeypatch, [vco_clocks()])
    dcc.run_vco_case("ff_cold", VDD, LOW, HIGH)
    assert list(decks) == ["vco"]
    assert "0 1.5p" in decks["vco"]

    decks = fake_vco_runs(monkeypatch, [spice.TimestepLost("vco: lost", 5e-9)])
    with pytest.raises(spice.TimestepLost):
        dcc.run_vco_case("ff_cold", VDD, LOW, HIGH)
    assert list(decks) == ["vco"]
