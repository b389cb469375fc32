# ==============================================================================
# flowreport.py  Slack, violations and area from the logic's flow
# ==============================================================================

import json
import math
import re
from pathlib import Path


class FlowReportError(ValueError):
    pass


# ------------------------------------------------------------------------------
# OpenSTA and OpenROAD output
# ------------------------------------------------------------------------------

def worst_slack(text, kind):
    """Worst slack in ns of one report_worst_slack -max or -min."""
    if kind not in ("max", "min"):
        raise FlowReportError(f"slack kind {kind!r} is neither max nor min")
    lines = [line for line in text.splitlines() if line.startswith(f"worst slack {kind}")]
    if len(lines) != 1:
        raise FlowReportError(f"{len(lines)} 'worst slack {kind}' lines, one expected")
    match = re.fullmatch(rf"worst slack {kind} (\S+)", lines[0].strip())
    if not match:
        raise FlowReportError(f"garbled slack line {lines[0]!r}")
    try:
        slack = float(match.group(1))
    except ValueError:
        raise FlowReportError(f"slack {match.group(1)!r} is not a number") from None

    # OpenSTA prints INF where no path is constrained
    if not math.isfinite(slack):
        raise FlowReportError(f"slack {match.group(1)!r} is not finite, no path was timed")
    return slack


def antenna_violations(text):
    """Nets that break the antenna rule, from one check_antennas."""
    found = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowReportError(f"{len(found)} antenna net counts, one expected")
    return int(found[0])


def route_violations(metrics_file):
    """Violations left after detailed routing, from the route step's metrics."""
    path = Path(metrics_file)
    if not path.is_file():
        raise FlowReportError(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path} is not JSON: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowReportError(f"{path} holds no route violation count")
    return count


def total_power(text):
    """Total power in W of one report_power."""
    internal, switching, leakage, total = _numbers(
        text, r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$", "power total")
    if not math.isfinite(total) or total <= 0 or abs(internal + switching + leakage - total) > 0.02 * total:
        raise FlowReportError(f"power total {total} is not the sum of its parts")
    return total


def die_size(text):
    """Width and height in um of the block's outline, from the die area line."""
    left, bottom, right, top = _numbers(text, r"^die area (\S+) (\S+) (\S+) (\S+)\s*$", "die area")
    if not (right > left and top > bottom):
        raise FlowReportError(f"empty die area {left} {bottom} {right} {top}")
    return right - left, top - bottom


def _numbers(text, pattern, what):
    """Numbers of the one line that matches pattern."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowReportError(f"{len(found)} {what} lines, one expected")
    try:
        return [float(value) for value in found[0]]
    except ValueError:
        raise FlowReportError(f"garbled {what} {found[0]}") from None


def design_area(text):
    """Standard-cell area in um2 and utilisation in percent, from report_design_area."""
    found = re.findall(r"^Design area (\d+(?:\.\d+)?) um\^2 (\d+(?:\.\d+)?)% utilization\.\s*$",
                       text, re.MULTILINE)
    if not found:
        raise FlowReportError("no design area line")
    area, utilisation = found[-1]
    return float(area), float(utilisation)
