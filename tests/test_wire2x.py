from pathlib import Path

import pytest

from maklink import spice, wire2x

CASES = Path(__file__).parent / "cases"
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "maklink.limits.toml"


@pytest.fixture
def bounds():
    return wire2x.limits(LIMITS)


def test_limits_from_the_locked_rows(bounds):
    assert bounds["duty_cycle"][:2] == (48, 52)
    assert bounds["static_phase_error"][:2] == (-10, 10)
    assert bounds["reference_spur"][:2] == (None, -35)


def test_margin_to_the_nearer_limit():
    assert wire2x.margin(49.40, 48, 52) == pytest.approx(1.40)
    assert wire2x.margin(50.66, 48, 52) == pytest.approx(1.34)
    assert wire2x.margin(-2.9, -10, 10) == pytest.approx(7.1)
    assert wire2x.margin(-67.38, None, -35) == pytest.approx(32.38)
    assert wire2x.margin(53.0, 48, 52) == pytest.approx(-1.0)
    with pytest.raises(wire2x.StudyError):
        wire2x.margin(1.0, None, None)


def test_least_margin_corner(bounds):
    values = wire2x.read_values(CASES / "wire2x_values.csv")
    assert wire2x.least_margin_corner(values, "duty_cycle", bounds) == "ss_hot"
    assert wire2x.least_margin_corner(values, "static_phase_error", bounds) == "ff_hot"
    assert wire2x.least_margin_corner(values, "reference_spur", bounds) == "ss_hot"

    # the same two figures the other way round
    values[("duty_cycle", "ss_hot")], values[("duty_cycle", "ff_cold")] = 49.40, 50.66
    assert wire2x.least_margin_corner(values, "duty_cycle", bounds) == "ff_cold"
    values[("static_phase_error", "ff_hot")], values[("static_phase_error", "tt")] = -1.26, 2.90
    assert wire2x.least_margin_corner(values, "static_phase_error", bounds) == "tt"


def test_plan_runs_tt_once_when_it_is_the_worst(bounds):
    values = wire2x.read_values(CASES / "wire2x_values.csv")
    values[("static_phase_error", "tt")] = 9.0
    runs = wire2x.plan(values, bounds)
    loop = [run for run in runs if run[1] == "loop"]
    assert loop == [("static_phase_error", "loop", "tt", 1.0), ("static_phase_error", "loop", "tt", 2.0)]
    assert ("duty_cycle", "dcc", "ss_hot", 2.0) in runs
    assert len(runs) == 10


def test_missing_or_garbled_values(bounds, tmp_path):
    with pytest.raises(wire2x.StudyError):
        wire2x.read_values(CASES / "wire2x_values_garbled.csv")
    with pytest.raises(wire2x.StudyError):
        wire2x.read_values(tmp_path / "absent.csv")
    (tmp_path / "headless.csv").write_text("duty_cycle,tt,49.5\n")
    with pytest.raises(wire2x.StudyError):
        wire2x.read_values(tmp_path / "headless.csv")
    values = wire2x.read_values(CASES / "wire2x_values.csv")
    del values[("duty_cycle", "ff_hot")]
    with pytest.raises(wire2x.StudyError):
        wire2x.least_margin_corner(values, "duty_cycle", bounds)


def sim_folder(root, bench, corner, printed, value):
    results = root / "build" / "signoff" / f"maklink.sim.{bench}" / "spec"
    (results / bench / corner).mkdir(parents=True)
    (results / bench / corner / "command.log").write_text(f"duty_pct = {value}\n{printed}cpu_s = 3\n")
    (results / "values.csv").write_text(f"row,where,value,unit,netlist\nduty_cycle,{corner},{value},%,schematic\n")
    return root


def test_read_run_checks_the_printed_scale(tmp_path):
    folder = sim_folder(tmp_path / "a", "dcc", "ss_hot", "wire_scale = 2\n", 50.9)
    assert wire2x.read_run(folder, "duty_cycle", "dcc", "ss_hot", 2.0) == pytest.approx(50.9)
    with pytest.raises(wire2x.StudyError, match="not 1"):
        wire2x.read_run(folder, "duty_cycle", "dcc", "ss_hot", 1.0)
    folder = sim_folder(tmp_path / "b", "dcc", "tt", "", 49.5)
    with pytest.raises(wire2x.StudyError, match="no wire_scale"):
        wire2x.read_run(folder, "duty_cycle", "dcc", "tt", 1.0)
    with pytest.raises(wire2x.StudyError, match="missing"):
        wire2x.read_run(tmp_path / "c", "duty_cycle", "dcc", "tt", 1.0)


def test_document_lists_a_row_that_fails_at_twice_the_wire(bounds):
    results = {
        ("duty_cycle", "dcc", "tt"): {1.0: 49.5, 2.0: 52.4},
        ("reference_spur", "spur", "tt"): {1.0: -68.9, 2.0: None},
    }
    text, failing = wire2x.document(results, bounds, "a run", "commit abc")
    assert failing == ["duty_cycle at tt fails at 2x wire (52.40 %)"]
    assert "2.90" in text and "-0.40" in text
    assert "none" in text


HEADER = "* tt\n.include models.pm\n.param vdd=0.7\n.param wire_scale=1.0\n"


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.delenv(spice.WIRE_OVERRIDE, raising=False)
    spice._override_headers.clear()
    yield header
    spice._override_headers.clear()


def test_header_without_override(signoff_env):
    assert spice.header() == str(signoff_env)
    assert spice.preamble().startswith(f".include {signoff_env}\n")


def test_header_with_override(signoff_env, monkeypatch):
    monkeypatch.setenv(spice.WIRE_OVERRIDE, "2")
    copy = Path(spice.header())
    assert copy != signoff_env
    assert copy.read_text() == HEADER.replace("wire_scale=1.0", "wire_scale=2")
    assert signoff_env.read_text() == HEADER


@pytest.mark.parametrize("text", ["two", "0", "-2"])
def test_garbled_override(signoff_env, monkeypatch, text):
    monkeypatch.setenv(spice.WIRE_OVERRIDE, text)
    with pytest.raises(spice.SimulationError):
        spice.header()


@pytest.mark.parametrize("lines", ["", ".param wire_scale=1.0\n.param wire_scale=1.0\n"])
def test_override_needs_one_wire_line(signoff_env, monkeypatch, lines):
    signoff_env.write_text("* tt\n.param vdd=0.7\n" + lines)
    monkeypatch.setenv(spice.WIRE_OVERRIDE, "2")
    with pytest.raises(spice.SimulationError):
        spice.header()
