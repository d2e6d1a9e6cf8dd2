# ----------------------------------------------------------------------------
# flow.py    Figures read from the OpenROAD flow's reports
# ----------------------------------------------------------------------------

import json
import math
import re

SLACK = re.compile(r"^(setup|hold)_slack_ns\s*=\s*(\S+)\s*$", re.MULTILINE)
ROUTE_KEY = "detailedroute__route__drc_errors"

# OpenSTA reports a design with no timed path as an infinite slack.
SLACK_LIMIT_NS = 1e3


class FlowError(RuntimeError):
    pass


def slacks(text):
    """Setup and hold slack in ns from one corner's timing run, as a dict."""
    found = {}
    for kind, value in SLACK.findall(text):
        if kind in found:
            raise FlowError(f"{kind} slack printed twice")
        try:
            number = float(value)
        except ValueError as error:
            raise FlowError(f"unparsed {kind} slack: {value}") from error
        if not math.isfinite(number) or abs(number) > SLACK_LIMIT_NS:
            raise FlowError(f"{kind} slack {value} ns: no path was timed")
        found[kind] = number
    for kind in ("setup", "hold"):
        if kind not in found:
            raise FlowError(f"no {kind} slack in the timing report")
    return found


def worst_slacks(by_corner):
    """Least setup and hold slack over the corners, each with its corner."""
    if not by_corner:
        raise FlowError("no corner was timed")
    worst = {}
    for kind in ("setup", "hold"):
        corner = min(by_corner, key=lambda name: by_corner[name][kind])
        worst[kind] = (by_corner[corner][kind], corner)
    return worst


def route_violations(text):
    """Violations left by the detailed router, from its metrics JSON."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from error
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise FlowError(f"route metrics hold no {ROUTE_KEY}")
    count = metrics[ROUTE_KEY]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"route violation count {count!r} is not a count")
    return count


def drc_count(text):
    """Violations counted in the KLayout DRC report, one integer on its own line."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) != 1 or not re.fullmatch(r"\d+", lines[0]):
        raise FlowError(f"DRC count is not one integer: {text[:80]!r}")
    return int(lines[0])
