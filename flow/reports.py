import json
import re
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

SECTION = re.compile(r"^==== corner (\S+) (\S+)$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_CORNER = re.compile(r"^Corner: (\S+)$")

DRC_METRIC = "detailedroute__route__drc_errors"
ANTENNA_METRIC = "detailedroute__antenna__violating__nets"


class FlowReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path} is missing")
    return path.read_text()


# SLACK

def corner_slacks(text, source="corner report"):
    """Worst setup and hold slack in ns of each corner, from the per-corner report_checks listing."""
    slacks = {}
    section = None
    for number, line in enumerate(text.splitlines(), start=1):
        heading = SECTION.match(line)
        if heading:
            section = heading.groups()
            if section in slacks:
                raise FlowReportError(f"{source} line {number}: corner {section[0]} {section[1]} appears twice")
            slacks[section] = []
            continue
        if section is None:
            if line.strip():
                raise FlowReportError(f"{source} line {number}: text before the first corner")
            continue
        corner = PATH_CORNER.match(line)
        if corner and corner.group(1) != section[0]:
            raise FlowReportError(f"{source} line {number}: a path of corner {corner.group(1)} under {section[0]}")
        if "slack" in line:
            match = SLACK.match(line)
            if not match:
                raise FlowReportError(f"{source} line {number}: unread slack line {line.strip()!r}")
            slacks[section].append(float(match.group(1)))

    worst = {}
    for corner in CORNERS:
        for check in CHECKS:
            values = slacks.get((corner, check))
            if values is None:
                raise FlowReportError(f"{source} has no {check} section for corner {corner}")
            if not values:
                raise FlowReportError(f"{source} has no timed path for {check} at corner {corner}")
            worst[corner, check] = min(values)
    return worst


def worst_by_corner(slacks):
    """The worse of setup and hold at each corner."""
    return {corner: min(slacks[corner, check] for check in CHECKS) for corner in CORNERS}


# VIOLATIONS

def route_violations(text, source="route metrics"):
    """Detailed-routing DRC count and antenna-violating nets from the route step's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{source} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{source} is not a table of metrics")
    counts = []
    for key in (DRC_METRIC, ANTENNA_METRIC):
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowReportError(f"{source} has no count {key}")
        counts.append(value)
    return tuple(counts)
