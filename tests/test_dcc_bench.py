import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import dcc  # noqa: E402
from maklink import spice, waveform  # noqa: E402

VDD = 0.7


def clock(duty_at, stop=30e-9, step=1e-12, edge=10e-12):
    """Pin clock at the bench's period whose high share in the period from START is DUTY_AT(START)."""
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    for start in np.arange(0.0, stop, dcc.PERIOD):
        fall = start + duty_at(start) * dcc.PERIOD
        up = np.clip((time - start + edge / 2) / edge, 0, 1)
        down = np.clip((fall + edge / 2 - time) / edge, 0, 1)
        value += VDD * np.minimum(up, down)
    return time, value


# cycle duties and settling

def test_cycle_duties_of_known_clock():
    time, value = clock(lambda start: 0.45)
    starts, duties = dcc.cycle_duties(time, value, VDD / 2)
    assert np.diff(starts) == pytest.approx(dcc.PERIOD, rel=1e-3)
    assert duties == pytest.approx(45, abs=0.05)
    _, inverted = dcc.cycle_duties(time, VDD - value, VDD / 2)
    assert inverted == pytest.approx(55, abs=0.05)


def test_settle_time_of_a_step():
    time, value = clock(lambda start: 0.45 if start < 8e-9 else 0.5)
    assert dcc.settle_time(time, value, VDD / 2, 50) == pytest.approx(8e-9, abs=dcc.PERIOD)
    with pytest.raises(waveform.MeasurementError, match="still moving"):
        dcc.settle_time(time, value, VDD / 2, 45)


def test_settle_time_fails_when_still_moving():
    time, value = clock(lambda start: 0.45 if start < 28e-9 else 0.5)
    with pytest.raises(waveform.MeasurementError, match="still moving"):
        dcc.settle_time(time, value, VDD / 2, 50)


def test_cycle_duties_rejects_a_garbled_time_axis():
    time, value = clock(lambda start: 0.45)
    time[1000] = time[999]
    with pytest.raises(waveform.MeasurementError):
        dcc.cycle_duties(time, value, VDD / 2)


# cut point

def test_settled_at_an_exponential_approach():
    # The 4 ns step of a 5 ns exponential from 5 % falls below 0.005 % near 36.6 ns,
    # and five passing checks end at 41 ns.
    for sign in (1, -1):
        time, value = clock(lambda start: 0.5 - sign * 0.05 * np.exp(-start / 5e-9), stop=dcc.STOP)
        assert dcc.settled_at(time, value, VDD) == pytest.approx(41e-9, abs=1.01e-9)


def test_settled_at_reads_only_the_past():
    time, value = clock(lambda start: 0.5 - 0.05 * np.exp(-start / 5e-9), stop=dcc.STOP)
    settled = dcc.settled_at(time, value, VDD)
    keep = time <= settled + 2e-12
    assert dcc.settled_at(time[keep], value[keep], VDD) == settled
    keep = time <= settled - 0.5e-9
    assert dcc.settled_at(time[keep], value[keep], VDD) is None


def test_settled_at_none_while_moving():
    time, value = clock(lambda start: 0.45 + 0.1 * start / dcc.STOP, stop=dcc.STOP)
    assert dcc.settled_at(time, value, VDD) is None


# step retry

def fake_run(monkeypatch, failures):
    """Make run_until_settled raise FAILURES in turn, then return a settled 50 % pin."""
    decks = []
    time, pin = clock(lambda start: 0.5)
    columns = {"v(in)": pin, "v(pin)": pin, "i(vdcc)": np.full_like(time, -20e-6), "i(vbuf)": np.full_like(time, -200e-6)}
    columns.update({f"v(xdcc.{node})": np.full_like(time, VDD / 2) for node in dcc.INTEGRATOR})

    def run(name, body, vdd, whole_periods=False, drift_pct=dcc.CHECK_DRIFT_PCT):
        decks.append((name, body))
        if failures:
            raise failures.pop(0)
        return time, columns

    monkeypatch.setattr(dcc, "run_until_settled", run)
    monkeypatch.setattr(dcc, "balance_point", lambda seed, vdd, included: 0.45)
    monkeypatch.setattr(dcc, "cells", lambda seed: "")
    return decks


def test_lost_step_is_run_again_at_half_the_step(monkeypatch, capsys):
    decks = fake_run(monkeypatch, [spice.TimestepLost("range_70: lost", 8.35889e-9)])
    case = dcc.run_case("range_70", 70, VDD, settle=False)
    assert [name for name, _ in decks] == ["range_70", "range_70_retry"]
    assert f"0 {dcc.MAX_STEP}\n" in decks[0][1] and f"0 {dcc.RETRY_STEP}\n" in decks[1][1]
    assert "time step lost at 8.359 ns" in capsys.readouterr().out
    assert case["out"] == pytest.approx(50, abs=0.05)


def test_other_failures_and_a_second_lost_step_fail(monkeypatch):
    decks = fake_run(monkeypatch, [spice.SimulationError("duty_45: Error")])
    with pytest.raises(spice.SimulationError):
        dcc.run_case("duty_45", 45, VDD)
    assert len(decks) == 1
    decks = fake_run(monkeypatch, [spice.TimestepLost("a", 1e-9), spice.TimestepLost("b", 2e-9)])
    with pytest.raises(spice.TimestepLost):
        dcc.run_case("duty_45", 45, VDD)
    assert len(decks) == 2


# early stop of the seed loop

def run_main(monkeypatch, capsys, nominal, seeded=50.3, unsettled=(), part="duty", presets=None):
    """Run main for PART with cases whose output duty is NOMINAL[input] without a seed and
    SEEDED with one. The cases named in UNSETTLED have no settling time. Each seed's input
    and preset go to PRESETS."""
    names = []

    def case(name, duty_pct, vdd, settle=True, seed=None, preset=None):
        names.append(name)
        if seed is not None and presets is not None:
            presets.append((duty_pct, preset))
        out = nominal.get(duty_pct, duty_pct - 15) if seed is None else seeded
        result = {"in": duty_pct - 0.4, "out": out, "dcc_uw": 20.0, "outbuf_uw": 150.0,
                  "state": {node: 0.35 for node in dcc.INTEGRATOR},
                  "restart": {node: duty_pct / 100 for node in dcc.INTEGRATOR}}
        if not settle:
            return result
        if name in unsettled:
            return {**result, "unsettled": f"{name}: duty still moving at 59.6 ns"}
        return {**result, "settle_ns": 10.0 + len(names)}

    def vco_case(corner_name, vdd, low, high):
        return {"band": 4, "vctrl": 0.438, "frequency": 4.5e9, "in": 49.7, "out": 50.2, "settle_ns": 15.0,
                "preset": dcc.vco_preset(low, high)}

    monkeypatch.setattr(dcc, "run_case", case)
    monkeypatch.setattr(dcc, "run_vco_case", vco_case)
    dcc.main([part])
    text = capsys.readouterr().out
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}
    return names, figures, text


@pytest.mark.parametrize("nominal, worst", [
    ({45: 47.7, 55: 50.2}, 47.7), ({45: 50.2, 55: 47.7}, 47.7),
    ({45: 52.3, 55: 49.9}, 52.3), ({45: 49.9, 55: 52.3}, 52.3),
    ({45: 28.8, 55: 39.3}, 28.8),
])
def test_nominal_miss_stops_the_seed_loop(monkeypatch, capsys, nominal, worst):
    names, figures, text = run_main(monkeypatch, capsys, nominal)
    assert names == ["duty_45", "duty_55"]
    assert figures["duty_pct"] == pytest.approx(worst)
    assert not dcc.within(figures["duty_pct"], dcc.duty_row())
    assert figures["settle_ns"] == pytest.approx(12)
    for name in ("in_45_pct", "in_55_pct", "duty_45_pct", "duty_55_pct", "power_uw", "power_dcc_uw", "power_outbuf_uw"):
        assert name in figures
    assert "duty_mismatch_spread_pct" not in figures and "range_pct" not in figures
    assert "seed loop was not run, because the nominal cases" in text


@pytest.mark.parametrize("nominal, seeded, worst", [
    ({45: 50.1, 55: 49.8}, 50.4, 50.4), ({45: 50.1, 55: 49.8}, 49.7, 49.7),
    ({45: 50.1, 55: 49.8}, 53.0, 53.0),
])
def test_nominal_pass_runs_every_seed(monkeypatch, capsys, nominal, seeded, worst):
    presets = []
    names, figures, text = run_main(monkeypatch, capsys, nominal, seeded, presets=presets)
    assert len(names) == 2 + 2 * len(dcc.SEEDS)
    assert figures["duty_pct"] == pytest.approx(worst)
    assert figures["duty_mismatch_spread_pct"] == pytest.approx(max(worst, 50.1) - min(worst, 49.8))
    assert "range_pct" not in figures and "vco_duty_pct" not in figures
    assert "not run" not in text
    assert len(presets) == 2 * len(dcc.SEEDS)
    assert all(preset["trim"] == pytest.approx(duty_pct / 100) for duty_pct, preset in presets)
    assert {duty_pct for duty_pct, _ in presets} == {45, 55}


def test_unsettled_nominal_case_after_a_miss(monkeypatch, capsys):
    names, figures, text = run_main(monkeypatch, capsys, {45: 30.1, 55: 40.2}, unsettled=("duty_55",))
    assert names == ["duty_45", "duty_55"]
    assert figures["duty_pct"] == pytest.approx(30.1)
    assert "settle_ns" not in figures
    assert "settle_ns is not measured, because of duty_55: duty still moving at 59.6 ns" in text


@pytest.mark.parametrize("unsettled", [("duty_45",), ("seed_3_55",)])
def test_unsettled_case_fails_a_passing_run(monkeypatch, capsys, unsettled):
    with pytest.raises(waveform.MeasurementError, match="still moving"):
        run_main(monkeypatch, capsys, {45: 50.1, 55: 49.8}, unsettled=unsettled)


# the VCO-driven and range parts

def test_vco_part_runs_the_nominal_cases_and_the_vco_case(monkeypatch, capsys):
    names, figures, text = run_main(monkeypatch, capsys, {45: 50.1, 55: 49.8}, part="vco")
    assert names == ["duty_45", "duty_55"]
    assert figures["vco_duty_pct"] == pytest.approx(50.2)
    assert figures["vco_preset_trim_v"] == pytest.approx(0.35)
    assert "duty_pct" not in figures and "settle_ns" not in figures


def test_vco_part_after_a_nominal_miss_measures_no_vco_duty(monkeypatch, capsys):
    names, figures, text = run_main(monkeypatch, capsys, {45: 28.8, 55: 39.3}, part="vco")
    assert names == ["duty_45", "duty_55"]
    assert "vco_duty_pct" not in figures
    assert "VCO-driven case was not run, because the nominal cases already miss" in text


def test_range_part_takes_the_smaller_correction(monkeypatch, capsys):
    names, figures, text = run_main(monkeypatch, capsys, {}, part="range")
    assert names == ["range_30", "range_70"]
    assert figures["range_pct"] == pytest.approx(14.6)
    assert "duty_pct" not in figures


# the VCO-driven deck and its operating point

def nominal_case(duty_pct):
    return {"in": duty_pct - 0.4, "state": {node: 0.3 + duty_pct / 1000 for node in dcc.INTEGRATOR}}


def test_vco_deck_carries_the_regulator(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{name}.spice"
        path.write_text("* empty\n")
        monkeypatch.setenv(name, str(path))
    preset = {node: 0.35 for node in dcc.INTEGRATOR}
    free = dcc.vco_deck(2, 0.34, VDD, preset, "2p")
    assert "xvreg vdd_vco 0 vctrl high low vring vreg" in free
    assert "xvco vdd_vco 0 vring band0 band1 band2 band3 out in low vco" in free
    assert "cw_vring vring 0 {3e-15*wire_scale}" in free
    assert ".nodeset v(vring)=" in free
    assert "v(vring)=" not in next(line for line in free.splitlines() if line.startswith(".ic "))
    held = dcc.vco_deck(2, 0.34, VDD, preset, "2p", vring=0.4345)
    assert "v(xvco.a1)=0 v(xvco.b1)=0.7000" in held and held.rstrip().endswith(".end")
    assert " v(vring)=0.4345" in next(line for line in held.splitlines() if line.startswith(".ic "))


def fake_vco_runs(monkeypatch, failures):
    """Make run_vco_deck fail the first FAILURES attempts on the operating point, then return
    a settled 50 % clock on in and the pin."""
    calls = []
    time, wave = clock(lambda start: 0.5)

    def run(name, band, vctrl, vdd, preset, options, step=dcc.VCO_STEP, vring=None):
        calls.append((name, options, vring))
        if len(calls) <= failures:
            raise spice.OperatingPointLost(f"{name}: Error: Transient op failed, timestep too small")
        return time, {"v(in)": wave, "v(pin)": wave}

    monkeypatch.setattr(dcc, "run_vco_deck", run)
    return calls


def test_vco_case_holds_vring_first_then_frees_it(monkeypatch, capsys):
    calls = fake_vco_runs(monkeypatch, 2)
    result = dcc.run_vco_case("ss_cold", VDD, nominal_case(45), nominal_case(55))
    held = dcc.VCO_VRING["ss_cold"]
    assert calls == [("vco", spice.SOLVER_OPTIONS[0], held), ("vco_solver1", spice.SOLVER_OPTIONS[1], None),
                     ("vco_solver2", spice.SOLVER_OPTIONS[2], None)]
    assert (result["band"], result["vctrl"]) == dcc.VCO_POINTS["ss_cold"]
    assert result["out"] == pytest.approx(50, abs=0.05)
    text = capsys.readouterr().out
    assert "operating point solved with the default settings, after" in text
    assert f"vring held at {held} V]" in text


def test_vco_case_fails_when_no_setting_solves(monkeypatch):
    calls = fake_vco_runs(monkeypatch, 99)
    with pytest.raises(spice.SimulationError, match="no solver settings"):
        dcc.run_vco_case("tt", VDD, nominal_case(45), nominal_case(55))
    assert len(calls) == len(spice.SOLVER_OPTIONS)
    with pytest.raises(spice.SimulationError):
        dcc.run_vco_case("tt_cold", VDD, nominal_case(45), nominal_case(55))


def test_every_corner_has_a_point_and_a_rail():
    assert set(dcc.VCO_POINTS) == set(dcc.VCO_VRING) == {"tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"}
    for band, vctrl in dcc.VCO_POINTS.values():
        assert 0 <= band <= 15 and 0.25 <= vctrl <= 0.45
    assert all(0.38 < vring < 0.52 for vring in dcc.VCO_VRING.values())


# seed presets

def test_restart_state_samples_the_period_starts():
    time = np.arange(0.0, 20e-9, 1e-12)
    ripple = 0.35 + 0.008 * np.cos(2 * np.pi * time / dcc.PERIOD)
    columns = {f"v(xdcc.{node})": ripple + 0.01 * index for index, node in enumerate(dcc.INTEGRATOR)}
    state = dcc.restart_state(time, columns, 10e-9, 15e-9)
    for index, node in enumerate(dcc.INTEGRATOR):
        assert state[node] == pytest.approx(0.358 + 0.01 * index, abs=1e-5)


def test_restart_state_without_a_period_start_fails():
    time = np.arange(0.0, 20e-9, 1e-12)
    columns = {f"v(xdcc.{node})": np.full_like(time, 0.35) for node in dcc.INTEGRATOR}
    with pytest.raises(waveform.MeasurementError):
        dcc.restart_state(time, columns, 10.01e-9, 10.1e-9)
