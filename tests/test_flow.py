import json
from pathlib import Path

import pytest

from maklink.flow import FlowError, corner_slack, design_size, route_violations, without_power

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# corner slack

def test_slow_corner_reads_both_slacks_in_ns():
    setup, hold = corner_slack(case("flow_timing_slow.log"), "slow")
    assert setup == pytest.approx(-0.017034)
    assert hold == pytest.approx(0.048041)


def test_fast_corner_keeps_setup_and_hold_apart():
    setup, hold = corner_slack(case("flow_timing_fast.log"), "fast")
    assert setup == pytest.approx(0.125654)
    assert hold == pytest.approx(0.018963)


def test_line_order_does_not_matter():
    lines = case("flow_timing_fast.log").splitlines()
    swapped = "\n".join(lines[:-2] + [lines[-1], lines[-2]])
    assert corner_slack(swapped, "fast") == corner_slack(case("flow_timing_fast.log"), "fast")


def test_other_corner_fails():
    with pytest.raises(FlowError, match="corner slow"):
        corner_slack(case("flow_timing_slow.log"), "fast")


@pytest.mark.parametrize("name, message", [
    ("flow_timing_no_hold.log", "no hold slack"),
    ("flow_timing_garbled.log", "unparsed"),
    ("flow_timing_no_paths.log", "no path was timed"),
    ("flow_timing_unconstrained.log", "unconstrained"),
])
def test_bad_timing_log_fails(name, message):
    with pytest.raises(FlowError, match=message):
        corner_slack(case(name), "slow")


def test_empty_timing_log_fails():
    with pytest.raises(FlowError, match="no setup slack"):
        corner_slack("", "slow")


def test_repeated_slack_line_fails():
    text = case("flow_timing_slow.log") + "\ncorner slow setup_slack_ps 3.000\n"
    with pytest.raises(FlowError, match="two setup"):
        corner_slack(text, "slow")


# router violations

def test_violations_read_the_final_count_not_an_iteration():
    assert route_violations(case("flow_route_metrics.json")) == 0
    metrics = json.loads(case("flow_route_metrics.json"))
    metrics["detailedroute__route__drc_errors"] = 3
    assert route_violations(json.dumps(metrics)) == 3


@pytest.mark.parametrize("value", ["0", None, 1.5, -1, True])
def test_violations_that_are_not_a_count_fail(value):
    metrics = json.loads(case("flow_route_metrics.json"))
    metrics["detailedroute__route__drc_errors"] = value
    with pytest.raises(FlowError):
        route_violations(json.dumps(metrics))


def test_violations_missing_fail():
    metrics = json.loads(case("flow_route_metrics.json"))
    del metrics["detailedroute__route__drc_errors"]
    with pytest.raises(FlowError, match="no detailedroute__route__drc_errors"):
        route_violations(json.dumps(metrics))


def test_truncated_metrics_fail():
    with pytest.raises(FlowError, match="not JSON"):
        route_violations(case("flow_route_metrics.json")[:40])


# area and cells

def test_design_size_reads_standard_cells():
    area, cells = design_size(case("flow_report_metrics.json"))
    assert area == pytest.approx(260.618)
    assert cells == 2269


def test_design_size_missing_area_fails():
    metrics = json.loads(case("flow_report_metrics.json"))
    del metrics["finish__design__instance__area__stdcell"]
    with pytest.raises(FlowError, match="area"):
        design_size(json.dumps(metrics))


# Liberty copies for the flow

def test_internal_power_is_dropped_and_timing_and_leakage_kept():
    lines = case("flow_power_groups.lib").splitlines(keepends=True)
    text = "".join(without_power(lines))
    assert "internal_power" not in text and "rise_power" not in text
    assert 'leakage_power_unit : "1pW";' in text and "cell_leakage_power : 1234.5;" in text
    assert text.count("leakage_power ()") == 2 and "1269.0" in text
    assert "cell_rise (delay_template)" in text and 'values ("10.0, 12.0");' in text
    assert text.count("{") == text.count("}")


def test_unclosed_power_group_fails():
    lines = case("flow_power_groups.lib").splitlines(keepends=True)
    cut = next(index for index, line in enumerate(lines) if "rise_power" in line)
    with pytest.raises(FlowError, match="ends inside a power group"):
        list(without_power(lines[:cut + 1]))


def test_power_group_that_closes_too_much_fails():
    with pytest.raises(FlowError, match="closes more"):
        list(without_power(["cell (A) {\n", "  internal_power () { } }\n", "}\n"]))
