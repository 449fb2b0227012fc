from pathlib import Path

import pytest

from maklink.spice import SimulationError, measures, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_reads_wrdata_columns():
    time, columns = read_wrdata(CASES / "wrdata_good.txt", ["v(ref)", "v(fb)"])
    assert time[0] == 0.0 and time[-1] == pytest.approx(3e-12)
    assert columns["v(fb)"][2] == pytest.approx(0.35)
    assert columns["v(ref)"][3] == pytest.approx(0.7)


@pytest.mark.parametrize("name", ["wrdata_truncated.txt", "wrdata_garbled.txt", "wrdata_empty.txt",
                                  "wrdata_backwards.txt", "no_such_file.txt"])
def test_bad_waveform_files_fail(name):
    with pytest.raises(SimulationError):
        read_wrdata(CASES / name, ["v(ref)", "v(fb)"])


def test_wrong_columns_fail():
    with pytest.raises(SimulationError):
        read_wrdata(CASES / "wrdata_good.txt", ["v(ref)", "v(fb)", "v(vctrl)"])


def test_failed_measure_fails():
    log = "tp                  =  1.2086e-11 targ=  1.2e-10 trig=  1.1e-10\nvh = failed\n"
    assert measures(log, ["tp"])["tp"] == pytest.approx(1.2086e-11)
    with pytest.raises(SimulationError):
        measures(log, ["vh"])


def test_repeated_time_points_keep_the_last():
    time, columns = read_wrdata(CASES / "wrdata_repeated.txt", ["v(ref)", "v(fb)"])
    assert list(time) == pytest.approx([0.0, 1e-12, 2e-12])
    assert columns["v(ref)"][1] == pytest.approx(0.3)


def test_pool_size_is_capped_only_when_asked(monkeypatch):
    from maklink import spice
    monkeypatch.delenv("MAKLINK_WORKERS", raising=False)
    assert spice.pool_size(3) == 3
    monkeypatch.setenv("MAKLINK_WORKERS", "1")
    assert spice.pool_size(3) == 1
    monkeypatch.setenv("MAKLINK_WORKERS", "8")
    assert spice.pool_size(3) == 3
    for garbled in ("0", "two", "-1"):
        monkeypatch.setenv("MAKLINK_WORKERS", garbled)
        with pytest.raises(spice.SimulationError):
            spice.pool_size(3)
