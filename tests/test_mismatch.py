import re

import numpy as np
import pytest

from maklink import spice
from maklink.mismatch import mismatch_netlist

NETLIST = """* cells
.subckt pair vdd vss a b
Nleft a a vss vss nmos_rvt l=2e-08 nfin=4 $ tail
Nright b a vss vss nmos_rvt l=2e-08 nfin=16
.ends
.subckt other vdd vss a
Nkeep a a vss vss nmos_rvt l=2e-08 nfin=1
.ends
"""


@pytest.fixture
def netlist(tmp_path, monkeypatch):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    return path


def shifts(path):
    return {line.split()[0]: float(re.search(r"delvtrand=(\S+)", line).group(1))
            for line in path.read_text().splitlines() if "delvtrand" in line}


def test_only_listed_cells_shifted_with_fin_scaling(netlist, tmp_path):
    found = shifts(mismatch_netlist(3, ("pair",), folder=tmp_path))
    assert set(found) == {"Nleft", "Nright"}
    rng = np.random.default_rng(3)
    assert found["Nleft"] == pytest.approx(rng.normal(0, 10e-3 / 2), abs=1e-8)
    assert found["Nright"] == pytest.approx(rng.normal(0, 10e-3 / 4), abs=1e-8)


def test_same_seed_same_shifts_and_comment_kept(netlist, tmp_path):
    first = mismatch_netlist(5, ("pair",), folder=tmp_path).read_text()
    assert "$ tail" in first
    assert shifts(mismatch_netlist(5, ("pair",), folder=tmp_path)) != shifts(mismatch_netlist(6, ("pair",), folder=tmp_path))
    assert mismatch_netlist(5, ("pair",), folder=tmp_path).read_text() == first


def test_missing_cell_or_fins_fails(netlist, tmp_path):
    with pytest.raises(spice.SimulationError):
        mismatch_netlist(1, ("nocell",), folder=tmp_path)
    netlist.write_text(NETLIST.replace(" nfin=4", ""))
    with pytest.raises(spice.SimulationError):
        mismatch_netlist(1, ("pair",), folder=tmp_path)
