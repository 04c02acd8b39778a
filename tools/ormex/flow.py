import math
import re

_WORST = re.compile(r"^worst slack (max|min)\b(.*)$", re.MULTILINE)
_ROUTE = re.compile(r"Number of violations = (\S+?)\.?$", re.MULTILINE)
_DRC_ENTRY = re.compile(r"^violation type:", re.MULTILINE)


class FlowReportError(ValueError):
    pass


def worst_slack(text, check):
    """Worst slack in ns that OpenSTA's `report_worst_slack -max` or `-min` printed."""
    if check not in ("max", "min"):
        raise ValueError("check is 'max' (setup) or 'min' (hold)")
    found = [rest.strip() for kind, rest in _WORST.findall(text) if kind == check]
    if not found:
        raise FlowReportError(f"no 'worst slack {check}' line")
    if len(found) > 1:
        raise FlowReportError(f"{len(found)} 'worst slack {check}' lines, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowReportError(f"garbled slack {found[0]!r}") from None
    if not math.isfinite(value):
        # OpenSTA prints INF when no path was timed
        raise FlowReportError(f"slack {found[0]!r}: no path was timed")
    return value


def route_violations(log_text, report_text):
    """Detailed-route DRC violations: the router's last count, or the report's, whichever is more."""
    counts = _ROUTE.findall(log_text)
    if not counts:
        raise FlowReportError("the route log has no 'Number of violations' line")
    try:
        last = int(counts[-1])
    except ValueError:
        raise FlowReportError(f"garbled violation count {counts[-1]!r}") from None
    if last < 0:
        raise FlowReportError(f"negative violation count {last}")
    if report_text is None:
        raise FlowReportError("the route DRC report is missing")
    return max(last, len(_DRC_ENTRY.findall(report_text)))


def worst_of(slacks):
    """(corner, slack) with the least slack of {corner: slack}."""
    if not slacks:
        raise FlowReportError("no corner was timed")
    corner = min(slacks, key=lambda name: slacks[name])
    return corner, slacks[corner]
