import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import dcc  # noqa: E402
from maklink import spice, waveform  # noqa: E402

VDD = 0.7
SAVED = ["v(in)", "v(pin)", "i(vdcc)", "i(vbuf)"]


def write_raw(path, names, rows, cut=0):
    """An ngspice binary raw file of ROWS (time first), less CUT bytes at the end."""
    lines = [
        "Title: test", "Plotname: Transient Analysis", "Flags: real",
        f"No. Variables: {len(names) + 1}", "No. Points: 0", "Variables:",
        "\t0\ttime\ttime",
        *[f"\t{index + 1}\t{name}\tvoltage" for index, name in enumerate(names)],
        "Binary:",
    ]
    blob = ("\n".join(lines) + "\n").encode() + np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(blob[: len(blob) - cut])
    return path


# raw file

def test_read_raw_round_trip(tmp_path):
    rows = [[0, 1, 2], [1e-12, 3, 4], [2e-12, 5, 6], [2e-12, 7, 8], [3e-12, 9, 10]]
    time, columns = spice.read_raw(write_raw(tmp_path / "a.raw", ["v(a)", "v(b)"], rows), ["v(a)", "v(b)"])
    assert time == pytest.approx([0, 1e-12, 2e-12, 3e-12])
    assert columns["v(a)"] == pytest.approx([1, 3, 7, 9])
    assert columns["v(b)"] == pytest.approx([2, 4, 8, 10])


def test_read_raw_drops_a_partial_point(tmp_path):
    rows = [[0, 1], [1e-12, 2], [2e-12, 3]]
    time, columns = spice.read_raw(write_raw(tmp_path / "a.raw", ["v(a)"], rows, cut=5), ["v(a)"])
    assert time == pytest.approx([0, 1e-12])
    assert columns["v(a)"] == pytest.approx([1, 2])


def test_read_raw_rejects_bad_files(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_raw(tmp_path / "missing.raw", ["v(a)"])
    assert spice.read_raw(tmp_path / "missing.raw", ["v(a)"], partial=True)[0].size == 0
    header_only = write_raw(tmp_path / "d.raw", ["v(a)"], np.zeros((0, 2)))
    assert spice.read_raw(header_only, ["v(a)"], partial=True)[1]["v(a)"].size == 0
    with pytest.raises(spice.SimulationError, match="fewer than two"):
        spice.read_raw(header_only, ["v(a)"])
    path = write_raw(tmp_path / "a.raw", ["v(a)"], [[0, 1], [1e-12, 2]])
    with pytest.raises(spice.SimulationError, match="expected"):
        spice.read_raw(path, ["v(b)"])
    with pytest.raises(spice.SimulationError, match="backwards"):
        spice.read_raw(write_raw(tmp_path / "b.raw", ["v(a)"], [[1e-12, 1], [0, 2]]), ["v(a)"])
    with pytest.raises(spice.SimulationError, match="fewer than two"):
        spice.read_raw(write_raw(tmp_path / "c.raw", ["v(a)"], [[0, 1]]), ["v(a)"])


# ngspice run cut at the settling point

def pin_deck(duty):
    """Deck with the bench's saved vectors and a behavioural pin of high share DUTY (of time)."""
    omega = 2 * np.pi / dcc.PERIOD
    return f"""cut test
vdcc vdd_dcc 0 {VDD}
rdcc vdd_dcc 0 10k
vbuf vdd_buf 0 {VDD}
rbuf vdd_buf 0 10k
bin in 0 v = {VDD / 2} * (1 + tanh(40 * sin({omega:.8e} * time)))
bpin pin 0 v = {VDD / 2} * (1 + tanh(40 * (sin({omega:.8e} * time) - cos({np.pi} * ({duty})))))
.save {" ".join(SAVED)}
.tran 1p {dcc.STOP:.4e} 0 {dcc.MAX_STEP}
.end
"""


def settled(time, columns):
    return dcc.settled_at(time, columns["v(pin)"], VDD)


def test_run_is_cut_after_settling(tmp_path):
    time, columns, at = spice.run_cut("settling", pin_deck("0.5 - 0.05 * exp(-time / 5e-9)"), SAVED, settled, tmp_path)
    assert 40e-9 - 1e-11 <= time[-1] <= at <= 42e-9
    assert columns["v(pin)"].size == time.size


def test_run_goes_to_the_end_while_moving(tmp_path):
    time, _, at = spice.run_cut("moving", pin_deck("0.45 + 0.1 * time / 60e-9"), SAVED, settled, tmp_path)
    assert at is None
    assert time[-1] == pytest.approx(dcc.STOP)


def test_run_fails_on_a_bad_deck(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run_cut("broken", pin_deck("0.5").replace("bpin pin", "xpin pin nosuchcell"), SAVED, settled, tmp_path)


def test_run_cut_at_the_fifth_rising_edge_of_in(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def fifth_rise(time, columns):
        rises = waveform.crossings(time, columns["v(in)"], VDD / 2, "rise")
        return rises[4] if rises.size > 4 else None

    time, columns, at = spice.run_cut("edges", pin_deck("0.5"), SAVED, fifth_rise)
    # in rises at each whole period, so the fifth edge is 4 periods in
    assert at == pytest.approx(4 * dcc.PERIOD, abs=2e-12)
    assert time[-1] <= at < time[-1] + 4.01e-12
    assert all(column.size == time.size for column in columns.values())
    assert (tmp_path / "edges.raw").is_file()


# log check

LOST = 'doAnalyses: TRAN:  Timestep too small; time = 8.35889e-09, timestep = 5e-24: trouble with node "xdriver.n_m0_d"\n'


def test_check_log_tells_a_lost_step():
    with pytest.raises(spice.TimestepLost) as lost:
        spice.check_log("range_70", "No. of Data Rows : 2573\n" + LOST, None)
    assert lost.value.at == pytest.approx(8.35889e-9)
    assert lost.value.at != pytest.approx(5e-24)
    with pytest.raises(spice.TimestepLost):
        spice.check_log("range_70", LOST, 8.4e-9)


def test_check_log_ignores_a_failure_after_the_cut():
    spice.check_log("range_70", LOST, 8.3e-9)
    spice.check_log("range_70", "Total analysis time (seconds) = 2.9\n", None)


def test_check_log_other_errors_are_not_retried():
    for text in ("Error: unknown subckt: xdcc\n", "Error on line 3", "run simulation(s) aborted\n"):
        with pytest.raises(spice.SimulationError) as error:
            spice.check_log("duty_45", text, 20e-9)
        assert not isinstance(error.value, spice.TimestepLost)


def test_check_log_tells_a_lost_operating_point():
    with pytest.raises(spice.OperatingPointLost):
        spice.check_log("vco", "Warning: source stepping failed\nError: Transient op failed, timestep too small\n", None)
    with pytest.raises(spice.TimestepLost):
        spice.check_log("vco", "doAnalyses: TRAN:  Timestep too small; time = 8.3e-09, timestep = 1e-20\n", None)


# several decks at once in one folder

def divider_deck(top):
    return f"""divider test
vtop top 0 {top}
rtop top mid 1k
rbottom mid 0 3k
.control
op
print v(mid)
.endc
.end
"""


def test_run_many_keeps_the_order(tmp_path):
    runs = [(f"divider{index}", divider_deck(top), tmp_path) for index, top in enumerate([0.4, 0.8, 1.2, 1.6])]
    logs = spice.run_many(runs, workers=3)
    found = [spice.measures(log, ["v(mid)"])["v(mid)"] for log in logs]
    assert found == pytest.approx([0.3, 0.6, 0.9, 1.2])


def test_run_many_raises_for_a_broken_deck(tmp_path):
    runs = [("good", divider_deck(0.4), tmp_path), ("bad", divider_deck(0.4).replace("rbottom mid 0 3k", "xbottom mid 0 nosuchcell"), tmp_path)]
    with pytest.raises(spice.SimulationError):
        spice.run_many(runs, workers=2)


# a lost time step

def test_retry_at_finer_step_runs_once_more(capsys):
    calls = []

    def attempt(name, step):
        calls.append((name, step))
        if step == "4p":
            raise spice.TimestepLost(f"{name}: lost", 8.359e-9)
        return "done"

    assert spice.retry_at_finer_step("range_70", attempt, "4p", "2p") == "done"
    assert calls == [("range_70", "4p"), ("range_70_retry", "2p")]
    assert "range_70: time step lost at 8.359 ns with a 4p limit, run again with 2p" in capsys.readouterr().out


def test_retry_at_finer_step_gives_up_at_the_finer_step():
    calls = []

    def attempt(name, step):
        calls.append(step)
        raise spice.TimestepLost(f"{name}: lost", 1e-9)

    with pytest.raises(spice.TimestepLost):
        spice.retry_at_finer_step("a", attempt, "2p", "2p")
    assert calls == ["2p"]
    with pytest.raises(spice.TimestepLost):
        spice.retry_at_finer_step("b", attempt, "4p", "2p")
    assert calls == ["2p", "4p", "2p"]


def test_retry_at_finer_step_passes_other_errors():
    def attempt(name, step):
        raise spice.SimulationError(f"{name}: singular matrix")

    with pytest.raises(spice.SimulationError, match="singular") as error:
        spice.retry_at_finer_step("a", attempt, "4p", "2p")
    assert not isinstance(error.value, spice.TimestepLost)
