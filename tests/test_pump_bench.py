import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import pump  # noqa: E402
from maklink import spice, waveform  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_pump_current_mismatch_of_known_currents():
    sink = np.array([100e-6, 99e-6, 102e-6])
    source = np.array([100e-6, 101e-6, 98e-6])
    assert pump.current_mismatch(sink, source) == pytest.approx([0.0, -0.02, 0.04])
    assert pump.current_mismatch(source, sink) == pytest.approx([0.0, 0.02, -0.04])


@pytest.mark.parametrize("sink, source", [
    ([100e-6, -1e-6], [100e-6, 100e-6]),
    ([100e-6, 100e-6], [100e-6, 0.0]),
    ([100e-6, 100e-6], [100e-6]),
    ([], []),
])
def test_pump_current_mismatch_of_wrong_currents_fails(sink, source):
    with pytest.raises(waveform.MeasurementError):
        pump.current_mismatch(sink, source)


def test_pump_largest_keeps_the_sign_in_either_order():
    assert pump.largest([1.0, -3.0, 2.0]) == -3.0
    assert pump.largest([2.0, -3.0, 1.0]) == -3.0
    assert pump.largest([-0.5, 0.7]) == 0.7
    assert pump.largest([0.7, -0.5]) == 0.7


@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_pump_largest_of_nothing_fails(values):
    with pytest.raises(waveform.MeasurementError):
        pump.largest(values)


def test_pump_seed_spread_is_the_widest_point():
    # the seeds spread by a standard deviation of 1 at the second point and 0.5 at the first
    ratios = [[0.5, 1.0], [-0.5, -1.0], [0.0, 0.0]]
    assert pump.seed_spread(ratios) == pytest.approx(1.0)
    assert pump.seed_spread(np.array(ratios)[:, ::-1]) == pytest.approx(1.0)
    with pytest.raises(waveform.MeasurementError):
        pump.seed_spread([[0.5, 1.0]])


def test_pump_mismatch_run_prints_every_seed_and_names_the_failed_one(monkeypatch, capsys):
    def sweeps(modes, included, suffix, start):
        if suffix == "_seed3":
            raise spice.SimulationError("no convergence")
        offset = int(suffix.removeprefix("_seed")) * 1e-6
        return {"up": {"into_vctrl": np.array([-100e-6, -100e-6])},
                "dn": {"into_vctrl": np.array([100e-6, 100e-6 + offset])}}

    monkeypatch.setattr(pump, "dc_currents", sweeps)
    monkeypatch.setattr(pump, "mismatch_preamble", lambda seed: "")
    ratios, failed = pump.mismatch_run({})
    printed = capsys.readouterr().out
    assert len(ratios) == len(pump.SEEDS) - 1
    assert failed == ["mismatch_seed3_pct not measured: no convergence"]
    assert "mismatch_seed3_pct" not in printed
    # DN 2 uA above UP at 100 uA reads -1.98 %
    assert "mismatch_seed2_pct = -1.9802" in printed


def test_pump_first_point_keeps_node_voltages_only():
    found = pump.first_point(CASES / "pump_nodes_good.txt")
    assert found == {"ibias": pytest.approx(0.356354), "xcp.bp": pytest.approx(0.202183)}
    assert pump.nodeset_lines(found) == ".nodeset v(ibias)=3.563540e-01 v(xcp.bp)=2.021830e-01\n"
    assert pump.nodeset_lines(found, per_line=1).count(".nodeset") == 2


@pytest.mark.parametrize("name", ["pump_nodes_truncated.txt", "pump_nodes_garbled.txt", "wrdata_empty.txt", "missing.txt"])
def test_pump_first_point_of_a_bad_file_fails(name):
    with pytest.raises(spice.SimulationError):
        pump.first_point(CASES / name)


def replica_waveforms(zeta=0.4, follow=1.0, offset=0.2e-3, vctrl=0.24, step=5e-3):
    time = np.linspace(0, pump.STEP_STOP, 100001)
    moved = np.where(time < pump.STEP_AT, 0.0, step)
    t = np.clip(time - pump.STEP_AT, 0, None)
    omega = 2 * np.pi * 30e6
    damped = omega * np.sqrt(1 - zeta ** 2)
    shape = 1 - np.exp(-zeta * omega * t) * (np.cos(damped * t) + zeta * omega / damped * np.sin(damped * t))
    return time, vctrl + moved, vctrl + offset + follow * step * shape


def test_pump_replica_step_of_a_known_loop():
    zeta = 0.4
    time, vctrl, bp2 = replica_waveforms(zeta=zeta, follow=0.9)
    found = {name: value for name, unit, value in pump.replica_step(time, vctrl, bp2)}
    assert found["offset"] == pytest.approx(0.2, rel=1e-3)
    assert found["follow"] == pytest.approx(90.0, rel=1e-3)
    assert found["overshoot"] == pytest.approx(100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2)), rel=1e-2)
    # the envelope falls to the band (5 % of the vctrl step, against 90 % of it) at about
    # ln(0.9 / 0.05 / sqrt(1 - zeta^2)) / (zeta * omega)
    omega = 2 * np.pi * 30e6
    bound = np.log(0.9 / 0.05 / np.sqrt(1 - zeta ** 2)) / (zeta * omega) * 1e9
    assert 0.5 * bound < found["settle"] <= bound


def test_pump_replica_step_down_keeps_its_signs():
    time, vctrl, bp2 = replica_waveforms(vctrl=0.46, step=-5e-3, offset=-1.5e-3)
    found = {name: value for name, unit, value in pump.replica_step(time, vctrl, bp2)}
    assert found["offset"] == pytest.approx(-1.5, rel=1e-3)
    assert found["follow"] == pytest.approx(100.0, rel=1e-3)
    assert found["overshoot"] > 0


def test_pump_replica_step_without_a_step_or_still_ringing_fails():
    time, vctrl, bp2 = replica_waveforms()
    with pytest.raises(waveform.MeasurementError):
        list(pump.replica_step(time, np.full_like(time, 0.24), bp2))
    time, vctrl, bp2 = replica_waveforms(zeta=0.02)
    printed = []
    with pytest.raises(waveform.MeasurementError):
        for name, unit, value in pump.replica_step(time, vctrl, bp2):
            printed.append(name)
    assert printed == ["offset"]


def test_pump_start_guess_keeps_the_deck_nodes_only():
    voltages = {"xcp.bp": 0.2, "xdriveup.n_a_1": 0.7, "xtie.n_h_1": 0.7, "ibias": 0.34, "out": 0.2, "upin": 0.7}
    deck = "xcp vdut 0 up upb dn dnb cpen ibias out cp\nxdriveup 0 vdd upin up INVx2_ASAP7_75t_R\nvupin upin 0 {vdd}\n"
    assert pump.start_guess(voltages, deck, held=("out",)) == {"xcp.bp": 0.2, "xdriveup.n_a_1": 0.7, "ibias": 0.34, "upin": 0.7}


def test_pump_breakpoints_cover_each_window():
    text = pump.breakpoints([(1e-9, 1.02e-9), (5e-9, 5.01e-9)], 5e-12)
    corners = [float(x) for x in text.split("pwl(")[1].split(")")[0].split()[2::2]]
    assert corners == pytest.approx([1e-9, 1.005e-9, 1.01e-9, 1.015e-9, 1.02e-9, 5e-9, 5.005e-9, 5.01e-9])
    assert "rgrid grid 0" in text
