"""Figures of the logic's routed layout from the stock flow's metrics and OpenSTA's report."""
import json
import math
import re

CORNERS = ("slow", "fast")
KINDS = ("setup", "hold")
ROUTE_KEY = "detailedroute__route__drc_errors"


class FlowError(ValueError):
    pass


def slacks(report):
    """Worst slack (ns) of each kind at each corner, from 'slack KIND CORNER' markers.

    Each marker is followed by OpenSTA's 'worst slack max X' (setup) or
    'worst slack min X' (hold).
    """
    found = {}
    lines = report.splitlines()
    for index, line in enumerate(lines):
        marker = re.fullmatch(r"slack (\w+) (\w+)", line.strip())
        if not marker:
            continue
        kind, corner = marker.groups()
        if kind not in KINDS or corner not in CORNERS:
            raise FlowError(f"unknown slack marker: {line.strip()}")
        following = lines[index + 1].strip() if index + 1 < len(lines) else ""
        value = re.fullmatch(r"worst slack (max|min) (\S+)", following)
        if not value:
            raise FlowError(f"no worst slack after '{line.strip()}'")
        if value.group(1) != {"setup": "max", "hold": "min"}[kind]:
            raise FlowError(f"a {value.group(1)} slack under the {kind} marker at {corner}")
        try:
            number = float(value.group(2))
        except ValueError:
            raise FlowError(f"garbled slack: {following}") from None
        if not math.isfinite(number):
            raise FlowError(f"slack is not finite: {following}")
        if (kind, corner) in found:
            raise FlowError(f"two {kind} slacks at {corner}")
        found[kind, corner] = number
    missing = [f"{kind} {corner}" for kind in KINDS for corner in CORNERS if (kind, corner) not in found]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")
    return found


def worst(found, kind):
    """The least slack of KIND over the corners, and its corner."""
    corner = min(CORNERS, key=lambda name: found[kind, name])
    return found[kind, corner], corner


def route_violations(metrics_text):
    """Violations left by detailed routing, from its metrics JSON."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the route metrics are not JSON: {error}") from None
    if ROUTE_KEY not in metrics:
        raise FlowError(f"the route metrics hold no {ROUTE_KEY}")
    value = metrics[ROUTE_KEY]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{ROUTE_KEY} is not a count: {value!r}")
    return value
