import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import vco  # noqa: E402
from maklink import spice, waveform  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# 4.5 GHz point of a band

def test_target_vctrl_between_end_points():
    # 5.0 GHz at 0.2 V to 4.0 GHz at 0.5 V crosses 4.5 GHz halfway
    assert vco.target_vctrl({0.2: 5.0, 0.5: 4.0}) == pytest.approx(0.35, abs=1e-9)
    assert vco.target_vctrl({0.5: 4.0, 0.2: 5.0}) == pytest.approx(0.35, abs=1e-9)


def test_target_vctrl_uses_the_mid_point():
    # 6 to 4.6 GHz on the first half and 4.6 to 4.0 GHz on the second
    assert vco.target_vctrl({0.2: 6.0, 0.35: 4.6, 0.5: 4.0}) == pytest.approx(0.375, abs=1e-9)
    assert vco.target_vctrl({0.2: 4.9, 0.35: 4.7, 0.5: 4.1}) == pytest.approx(0.40, abs=1e-9)


def test_target_vctrl_at_an_end_point():
    assert vco.target_vctrl({0.2: 4.5, 0.5: 3.0}) == pytest.approx(0.2)
    assert vco.target_vctrl({0.2: 6.0, 0.5: 4.5}) == pytest.approx(0.5)


@pytest.mark.parametrize("band", [{0.2: 4.4, 0.5: 3.0}, {0.2: 6.0, 0.5: 4.6}])
def test_target_vctrl_of_a_band_that_misses(band):
    assert vco.target_vctrl(band) is None


@pytest.mark.parametrize("band", [{0.2: 4.0, 0.5: 5.0}, {0.2: 5.0, 0.35: 4.0, 0.5: 4.2}, {0.2: 5.0}, {}])
def test_target_vctrl_rejects_a_band_that_does_not_fall(band):
    assert not vco.falling(band)
    with pytest.raises(spice.SimulationError, match="do not fall"):
        vco.target_vctrl(band)


# settling after the ring's release

def clock(periods, start=50e-12, step=0.5e-12, edge=10e-12, vdd=0.7):
    """out with the given successive PERIODS from its first rise at START, linear edges."""
    rises = start + np.concatenate(([0.0], np.cumsum(periods)))
    corners = [(0.0, 0.0)]
    for rise, period in zip(rises, periods):
        corners += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd), (rise + period / 2 - edge / 2, vdd),
                    (rise + period / 2 + edge / 2, 0.0)]
    corners += [(rises[-1] - edge / 2, 0.0), (rises[-1] + edge / 2, vdd), (rises[-1] + periods[-1] / 2, vdd)]
    time = np.arange(0, corners[-1][0], step)
    return time, np.interp(time, *zip(*corners))


def settling(count, final=222e-12, first=260e-12, share=0.01, ratio=0.5):
    """A kick period, then periods that approach FINAL by RATIO a period from SHARE above it."""
    return [first] + [final * (1 + share * ratio ** k) for k in range(count)]


def test_window_frequencies_leave_out_the_first_period():
    rises = np.array([0.0, 300.0, 500.0, 700.0, 910.0, 1120.0]) * 1e-12
    frequencies, bounds = vco.window_frequencies(rises, 2)
    assert frequencies == pytest.approx([2 / 400e-12, 2 / 420e-12])
    assert bounds == pytest.approx(rises[1::2])


def test_settled_span_waits_for_two_windows_in_a_row():
    # the excess period halves every period, so two-period windows differ by a quarter less each time
    rises = waveform.crossings(*clock(settling(24)), 0.35, "rise")
    start, stop = vco.settled_span(rises, 2, 2e-4)
    frequencies, bounds = vco.window_frequencies(rises, 2)
    index = int(np.searchsorted(bounds, start))
    assert stop == bounds[index + 2]
    assert abs(frequencies[index + 1] - frequencies[index]) <= 2e-4 * frequencies[index + 1]
    assert abs(frequencies[index] - frequencies[index - 1]) > 2e-4 * frequencies[index]
    assert 4 / (stop - start) == pytest.approx(1 / 222e-12, rel=2e-4)
    assert vco.settled_span(rises[: 2 * index + 4], 2, 2e-4) is None


def test_settled_span_holds_on_a_drift():
    periods = [260e-12] + [222e-12 * (1 - 5e-4 * k) for k in range(20)]
    assert vco.settled_span(waveform.crossings(*clock(periods), 0.35, "rise"), 2, 2e-4) is None


def test_settled_span_of_an_alternating_load_over_even_windows():
    # 220 and 224 ps in turn: every two-period window is the same, a one-period window is not
    rises = waveform.crossings(*clock([260e-12] + [220e-12, 224e-12] * 6), 0.35, "rise")
    start, stop = vco.settled_span(rises, 2, 1e-4)
    assert start == pytest.approx(rises[1]) and stop == pytest.approx(rises[5])
    assert vco.settled_span(rises, 1, 1e-4) is None


def test_settled_cut_stops_at_the_span_and_needs_a_clean_waveform():
    time, out = clock(settling(24))
    cut = vco.settled_cut(0.7, (2, 2e-4))
    at = cut(time, {"v(out)": out})
    stop = vco.settled_span(waveform.crossings(time, out, 0.35, "rise"), 2, 2e-4)[1]
    assert at in time and stop <= at < stop + 0.5e-12
    assert cut(time[:200], {"v(out)": out[:200]}) is None
    with pytest.raises(waveform.MeasurementError):
        cut(time[::-1], {"v(out)": out})


def test_compared_cut_runs_past_the_settled_start():
    time, out = clock(settling(40))
    rises = waveform.crossings(time, out, 0.35, "rise")
    start = vco.settled_span(rises, *vco.SETTLING)[0]
    last = int(np.searchsorted(rises, start)) + vco.COMPARED_PERIODS + vco.COMPARED_SLACK
    at = vco.compared_cut(0.7)(time, {"v(out)": out})
    assert rises[last] <= at < rises[last] + 0.5e-12
    early = time < rises[last] - 1e-12
    assert vco.compared_cut(0.7)(time[early], {"v(out)": out[early]}) is None


# runs that are compared use the same solver settings

def test_matched_runs_again_with_the_latest_settings():
    calls = []

    def run(job, first):
        calls.append((job, first))
        return f"{job}@{max(first, {'low': 0, 'high': 2}[job])}", max(first, {"low": 0, "high": 2}[job])

    assert vco.matched(run, ["low", "high"]) == (["low@2", "high@2"], 2)
    assert sorted(calls) == [("high", 0), ("low", 0), ("low", 2)]
    calls.clear()
    assert vco.matched(run, ["low", "low"]) == (["low@0", "low@0"], 0)
    assert calls == [("low", 0), ("low", 0)]
    calls.clear()
    assert vco.matched(run, ["low"], 1) == (["low@1"], 1)
    assert calls == [("low", 1)]


def test_matched_goes_on_until_every_run_shares_the_settings():
    # the middle run needs 1 alone, but 3 once it starts from 2
    needs = {"a": {0: 0, 2: 2, 3: 3}, "b": {0: 1, 2: 3, 3: 3}, "c": {0: 2, 3: 3}}

    def run(job, first):
        return job, needs[job][first]

    assert vco.matched(run, ["a", "b", "c"]) == (["a", "b", "c"], 3)


# decks

def test_deck_instantiates_the_regulator_and_vco_as_the_loop(monkeypatch):
    monkeypatch.setattr(vco.spice, "preamble", lambda: "* preamble\n")
    lines = vco.deck("band 5", 5, 0.31, 0.7, 8e-9, vco.SWEEP_SAVED, "klu").splitlines()
    assert "Xvreg vdd vss vctrl ring_en start vring vreg" in lines
    assert "Xvco vdd vss vring band0 band1 band2 band3 out outb start vco" in lines
    assert "Cwire_vring vring vss {3e-15*wire_scale}" in lines
    assert "Xtie_en vss vdd_bench ring_en TIEHIx1_ASAP7_75t_R" in lines
    assert "Xtie_start vss vdd_bench start TIELOx1_ASAP7_75t_R" in lines
    assert "Xtie0 vss vdd_bench band0 TIEHIx1_ASAP7_75t_R" in lines
    assert "Xtie1 vss vdd_bench band1 TIELOx1_ASAP7_75t_R" in lines
    assert "Xtie2 vss vdd_bench band2 TIEHIx1_ASAP7_75t_R" in lines
    assert "vdd_source vdd 0 {vdd}" in lines and "vbench_source vdd_bench 0 {vdd}" in lines
    assert f".ic v(xvco.a1)=0 v(xvco.b1)={vco.HELD_HIGH}" in lines
    assert "Xload_out vss vdd_bench out load_out INVx2_ASAP7_75t_R" in lines
    assert ".option method=trap klu" in lines and ".tran 1.5e-12 8.000000e-09" in lines
    assert not any(line.startswith("Xdiv") for line in lines)


def test_loop_deck_moves_the_supply_of_the_blocks_and_their_loads(monkeypatch):
    monkeypatch.setattr(vco.spice, "preamble", lambda: "* preamble\n")
    lines = vco.deck("pushing", 2, 0.34, 0.7, 8e-9, vco.LOOP_SAVED, "", True, 0.707).splitlines()
    assert "vdd_source vdd 0 0.70700" in lines and "vbench_source vdd_bench 0 {vdd}" in lines
    assert "Xdiv vdd vss out low high cnt_clk fb div" in lines
    assert "Xdcc vdd vss outb high clk_out dcc_out dcc" in lines
    assert "Xoutbuf vdd vss dcc_out clk_out outbuf" in lines
    assert "Xtie_high vss vdd_bench high TIEHIx1_ASAP7_75t_R" in lines
    held = next(line for line in lines if line.startswith(".ic"))
    assert "v(xdcc.trim)=0.3500" in held and "v(xdcc.average_bar)=0.3500" in held


def test_the_step_rises_one_percent_in_twenty_picoseconds():
    source = vco.supply_source(0.7, step=0.01)
    assert source == "vdd_source vdd 0 dc 0.70000 pwl(0 0.70000 2.0000e-10 0.70000 2.2000e-10 0.70700)"
    assert vco.supply_source(0.7, 0.693) == "vdd_source vdd 0 0.69300"


def test_continuation_walks_the_hold_on_b1_down(monkeypatch):
    monkeypatch.setattr(vco.spice, "preamble", lambda: "* preamble\n")
    body = vco.deck("band 5", 5, 0.31, 0.665, 8e-9, vco.LOOP_SAVED, "klu", True)
    lines = vco.continuation_deck(body, 0.665, "band5_op.raw").splitlines()
    assert "vhold_xvco_a1 xvco.a1 0 0" in lines
    assert "vhold_xvco_b1 xvco.b1 0 0.6600" in lines
    assert "vhold_xdcc_trim xdcc.trim 0 0.3325" in lines
    assert "dc vhold_xvco_b1 0.6600 0.35 -0.01" in lines
    assert "write band5_op.raw all" in lines
    assert not any(line.startswith((".ic", ".tran", ".save")) for line in lines)
    with pytest.raises(spice.SimulationError, match=".ic"):
        vco.continuation_deck(body.replace(".ic ", "* "), 0.665, "x.raw")


def test_last_point_of_a_continuation():
    nodes, end = vco.last_point(CASES / "vco_continuation_good.txt")
    assert nodes == {"a": pytest.approx(1.0), "b": pytest.approx(0.3), "c": pytest.approx(0.65)}
    assert end == pytest.approx(0.3)
    for case in ("short", "garbled", "missing"):
        with pytest.raises(spice.SimulationError):
            vco.last_point(CASES / f"vco_continuation_{case}.txt")


def test_operating_point_leaves_out_the_held_nodes_and_holds_vref(monkeypatch):
    monkeypatch.setattr(vco.spice, "preamble", lambda: "* preamble\n")
    body = vco.deck("band 5", 5, 0.31, 0.7, 8e-9, vco.SWEEP_SAVED, "klu")
    nodes = {"vdd": 0.7, "vring": 0.4321, "xvco.a1": 0.0, "xvco.b1": 0.35, "xvreg.vref": 0.2705,
             "xvreg.refraw": 0.2712}
    lines = vco.with_operating_point(body, nodes).splitlines()
    index = lines.index(".option method=trap klu")
    assert lines[index - 1] == ".nodeset v(vring)=0.4321 v(xvreg.refraw)=0.2712"
    assert f".ic v(xvco.a1)=0 v(xvco.b1)={vco.HELD_HIGH} v(xvreg.vref)=0.2712" in lines
    assert sum(line.startswith(".nodeset") for line in lines) == 1
