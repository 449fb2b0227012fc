import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import vco  # noqa: E402
from maklink import spice  # noqa: E402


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


# steady periods after the kick

def square(period, duty, first, count, vdd=0.7, step=1e-13):
    """A clock whose first period after the kick is FIRST long, then COUNT periods."""
    edges = [50e-12, 50e-12 + first] + [50e-12 + first + period * (k + 1) for k in range(count)]
    time = np.arange(0, edges[-1] + period / 2, step)
    high = np.zeros_like(time)
    for start, end in zip(edges[:-1], edges[1:]):
        high[(time >= start) & (time < start + duty * (end - start))] = vdd
    return time, high


def test_steady_skips_the_first_period():
    time, out = square(222e-12, 0.45, 260e-12, 4)
    rises, frequency, duty = vco.steady(time, out, 0.7, 2, "test")
    assert frequency == pytest.approx(1 / 222e-12, rel=1e-3)
    assert duty == pytest.approx(0.45, abs=2e-3)
    assert rises[1] == pytest.approx(310e-12, abs=1e-12)


def test_steady_needs_enough_periods():
    time, out = square(222e-12, 0.5, 260e-12, 1)
    with pytest.raises(spice.SimulationError, match="need 2"):
        vco.steady(time, out, 0.7, 2, "test")


# end of the measured span

def test_measured_span_ends_just_past_the_fourth_rise():
    time, out = square(222e-12, 0.5, 260e-12, 4, step=1.5e-12)
    rises = vco.waveform.crossings(time, out, 0.35, "rise")
    end = vco.measured_span(time, out, 0.7)
    assert end in time
    assert rises[3] <= end < rises[3] + 1.5e-12
    keep = time <= end
    _, frequency, duty = vco.steady(time[keep], out[keep], 0.7, 2, "test")
    assert frequency == pytest.approx(1 / 222e-12, rel=1e-2)
    assert duty == pytest.approx(0.5, abs=1e-2)


def test_measured_span_waits_for_the_fourth_rise():
    time, out = square(222e-12, 0.5, 260e-12, 4, step=1.5e-12)
    rises = vco.waveform.crossings(time, out, 0.35, "rise")
    early = time < rises[3] - 1e-12
    assert vco.measured_span(time[early], out[early], 0.7) is None
    assert vco.measured_span(time[:2], out[:2], 0.7) is None


# supply pushing

def test_supply_pushing_from_two_runs():
    # 225 ps at 0.693 V and 215 ps at 0.707 V: (1/215 - 1/225) GHz over 14 mV = 14.76 MHz/mV
    low = vco.steady(*square(225e-12, 0.5, 260e-12, 4), 0.693, 3, "low")[1]
    high = vco.steady(*square(215e-12, 0.5, 260e-12, 4), 0.707, 3, "high")[1]
    expected = (1 / 215e-12 - 1 / 225e-12) / 0.014 / 1e9
    assert vco.jitter.supply_pushing(low, high, 0.693, 0.707) / 1e9 == pytest.approx(expected, rel=2e-3)
    assert vco.jitter.supply_pushing(high, low, 0.707, 0.693) / 1e9 == pytest.approx(expected, rel=2e-3)
    assert expected == pytest.approx(14.76, rel=1e-3)


def test_duty_deck_moves_only_the_supply_it_is_given(monkeypatch):
    monkeypatch.setattr(vco.spice, "preamble", lambda: "* preamble\n")
    nominal = vco.duty_deck(5, 0.31, 0.7)
    moved = vco.duty_deck(5, 0.31, 0.7, 0.707, "_supply_high")
    assert "vdd_source vdd 0 {vdd}\n" in nominal
    assert "vdd_source vdd 0 0.70700\n" in moved
    assert "vbench_source vdd_bench 0 {vdd}\n" in moved
    assert "duty_band5_supply_high.dat" in moved and "duty_band5.dat" in nominal
