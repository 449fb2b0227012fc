import math
import subprocess
import sys
from pathlib import Path

import pytest

from maklink import cosim
from maklink.cosim import CosimError, lock_time, read_results

ROOT = Path(__file__).resolve().parent.parent.parent
CASES = ROOT / "tests" / "cases"
PERIOD = 4e-9


def history(locks, errors_ps, references=None):
    references = references or [True] * len(locks)
    return [{"time": i * PERIOD, "lock": lock, "phase_error": error * 1e-12, "reference": reference}
            for i, (lock, error, reference) in enumerate(zip(locks, errors_ps, references))]


def test_lock_time_is_first_edge_that_stays_in():
    record = history([0, 0, 1, 1, 1, 1], [300, 25, 15, -19, 5, 1])
    assert lock_time(record, release=2e-9) == pytest.approx(2 * PERIOD - 2e-9)


def test_lock_time_waits_for_the_later_of_flag_and_phase():
    flag_late = history([0, 0, 0, 1, 1], [10, 5, 2, 1, 0])
    phase_late = history([1, 1, 1, 1, 1], [-40, 30, -21, 3, 1])
    assert lock_time(flag_late, release=0.0) == pytest.approx(3 * PERIOD)
    assert lock_time(phase_late, release=0.0) == pytest.approx(3 * PERIOD)


def test_lock_time_restarts_after_an_excursion_either_sign():
    positive = history([1] * 6, [5, 5, 25, 5, 5, 5])
    negative = history([1] * 6, [5, 5, -25, 5, 5, 5])
    assert lock_time(positive, release=0.0) == pytest.approx(3 * PERIOD)
    assert lock_time(negative, release=0.0) == pytest.approx(3 * PERIOD)


def test_lock_time_is_nan_without_lock_at_the_end():
    assert math.isnan(lock_time(history([1, 1, 0], [0, 0, 0]), release=0.0))
    assert math.isnan(lock_time(history([1, 1, 1], [0, 0, 30]), release=0.0))
    assert math.isnan(lock_time([], release=0.0))


def test_lock_time_is_nan_with_the_reference_stopped_at_the_end():
    record = history([1, 1, 1], [0, 0, 0], references=[True, True, False])
    assert math.isnan(lock_time(record, release=0.0))


def test_results_name_passes_and_failures():
    outcome = read_results(CASES / "cocotb_results_good.xml")
    assert outcome == {"cold_start_n16": True, "gain_too_small": False, "registers": False}


@pytest.mark.parametrize("name", ["cocotb_results_truncated.xml", "cocotb_results_empty.xml", "missing.xml"])
def test_results_that_cannot_be_read_raise(name):
    with pytest.raises(CosimError):
        read_results(CASES / name)


def test_build_without_icarus_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(cosim.shutil, "which", lambda name: None)
    with pytest.raises(CosimError):
        cosim.build(tmp_path)


@pytest.mark.parametrize("plant", ["missing.json", "wrdata_garbled.txt"])
def test_bench_stops_on_a_bad_plant(plant, tmp_path):
    command = [sys.executable, str(ROOT / "benches" / "logic.py"), "--plant", str(CASES / plant)]
    run = subprocess.run(command, capture_output=True, text=True,
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/local/bin:/usr/bin:/bin"})
    assert run.returncode != 0
    assert "failures" not in run.stdout
