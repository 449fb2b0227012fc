"""Figures of the controller's ORFS run: slack at one Liberty corner, router violations, area and cells."""

import json
import math
import re

SLACK_LINE = re.compile(r"corner (\S+) (setup|hold)_slack_ps (\S+)")
CHECK_SETUP_WARNING = re.compile(r"(?:Warning: )?There (?:is|are) \d+ ")

# OpenSTA gives a slack of about 1e30 ps when no path of that kind was timed
NO_PATH_PS = 1e6

ROUTE_METRIC = "detailedroute__route__drc_errors"
AREA_METRIC = "finish__design__instance__area__stdcell"
CELL_METRIC = "finish__design__instance__count__stdcell"


class FlowError(RuntimeError):
    pass


POWER_GROUP = re.compile(r"\s*internal_power\s*\(")


def without_power(lines, source="Liberty"):
    """The lines of a Liberty file without its internal_power groups."""
    depth = 0
    for number, line in enumerate(lines, 1):
        if depth:
            depth += line.count("{") - line.count("}")
            if depth < 0:
                raise FlowError(f"{source}, line {number}: a power group closes more than it opened")
            continue
        if POWER_GROUP.match(line):
            depth = line.count("{") - line.count("}")
            if depth < 0:
                raise FlowError(f"{source}, line {number}: a power group closes more than it opened")
            continue
        yield line
    if depth:
        raise FlowError(f"{source} ends inside a power group")


def corner_slack(text, corner):
    """Worst setup and hold slack in ns from the log of flow/corner_timing.tcl at CORNER."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if CHECK_SETUP_WARNING.match(line):
            raise FlowError(f"check_setup at the {corner} corner: {line}")
        if not line.startswith("corner "):
            continue
        match = SLACK_LINE.fullmatch(line)
        if match is None:
            raise FlowError(f"unparsed slack line at the {corner} corner: {line!r}")
        name, check, value = match.groups()
        if name != corner:
            raise FlowError(f"the {corner} corner's log holds a slack of corner {name}")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"unparsed {check} slack at the {corner} corner: {value!r}") from None
        if not math.isfinite(slack) or abs(slack) >= NO_PATH_PS:
            raise FlowError(f"{check} slack at the {corner} corner is {value}, so no path was timed")
        if check in found:
            raise FlowError(f"two {check} slack lines at the {corner} corner")
        found[check] = slack
    for check in ("setup", "hold"):
        if check not in found:
            raise FlowError(f"no {check} slack at the {corner} corner")
    return found["setup"] / 1000, found["hold"] / 1000


def read_metrics(text, source):
    """The metrics dictionary of one ORFS step's JSON file."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{source} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{source} holds no metrics")
    return metrics


def metric(metrics, key, source, kind=float):
    """METRICS[KEY] as a finite, non-negative number of KIND."""
    if key not in metrics:
        raise FlowError(f"{source} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{source}: {key} is {value!r}, not a number")
    if not math.isfinite(value) or value < 0:
        raise FlowError(f"{source}: {key} is {value}")
    if kind is int and value != int(value):
        raise FlowError(f"{source}: {key} is {value}, not a whole count")
    return kind(value)


def route_violations(text, source="5_2_route.json"):
    """Violations that the detailed router left, from its step's metrics."""
    return metric(read_metrics(text, source), ROUTE_METRIC, source, int)


def design_size(text, source="6_report.json"):
    """Standard-cell area in um2 and cell count of the final design, from the last step's metrics."""
    metrics = read_metrics(text, source)
    return metric(metrics, AREA_METRIC, source), metric(metrics, CELL_METRIC, source, int)
