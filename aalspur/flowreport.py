# ==============================================================================
# flowreport.py  Slack, violations and area from the logic's flow
# ==============================================================================

import json
import math
import re
from pathlib import Path

import numpy as np


class FlowReportError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Flow settings
# ------------------------------------------------------------------------------

def thread_count(value):
    """Threads for the flow from the text of FLOW_CORES, 1 when unset."""
    if value is None:
        return 1
    if not re.fullmatch(r"[0-9]+", value) or int(value) < 1:
        raise FlowReportError(f"FLOW_CORES={value!r} is not a whole number of at least 1")
    return int(value)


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


def handed_transitions(text, port):
    """Max and min input transition in ns of one port, from an SDC that write_sdc wrote."""
    found = {}
    pattern = rf"^set_input_transition\s+(.*?)\s*\[get_ports \{{?{re.escape(port)}\}}?\]\s*$"
    for options in re.findall(pattern, text, re.MULTILINE):
        words = options.split()
        kinds = [word[1:] for word in words if word in ("-max", "-min")]
        values = [word for word in words if not word.startswith("-")]
        if len(kinds) != 1 or len(values) != 1 or len(words) != 2:
            raise FlowReportError(f"{port}: input transition {options!r} is not one -max or -min value")
        if kinds[0] in found:
            raise FlowReportError(f"{port}: {kinds[0]} input transition given twice")
        try:
            found[kinds[0]] = float(values[0])
        except ValueError:
            raise FlowReportError(f"{port}: input transition {values[0]!r} is not a number") from None
    if set(found) != {"max", "min"}:
        raise FlowReportError(f"{port}: {sorted(found) or 'no'} input transitions, max and min expected")
    if not (math.isfinite(found["max"]) and 0 < found["min"] <= found["max"]):
        raise FlowReportError(f"{port}: input transitions {found} are not ordered and positive")
    return found["max"], found["min"]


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


# ------------------------------------------------------------------------------
# Clock transitions from a simulated waveform
# ------------------------------------------------------------------------------

def transitions(t, v, vdd, rising, low=0.2, high=0.8):
    """Times in s from low to high (rising) or high to low (falling) of vdd, per full edge."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise FlowReportError("time and voltage must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise FlowReportError("waveform is not finite or its time does not increase")
    if not (vdd > 0 and 0 < low < high < 1):
        raise FlowReportError(f"thresholds {low} and {high} of {vdd} V are not ordered")

    # Each edge runs from its last crossing of the start level to its first
    # crossing of the end level, so a glitch that turns back is not an edge.
    start, end = (low, high) if rising else (high, low)
    found = []
    for begin, finish in _spans(t, v, start * vdd, end * vdd, rising):
        found.append(finish - begin)
    if not found:
        raise FlowReportError(f"no full {'rising' if rising else 'falling'} edge in the waveform")
    return np.array(found)


def _spans(t, v, start, end, rising):
    sign = 1.0 if rising else -1.0
    level = sign * v
    start, end = sign * start, sign * end
    spans = []
    begin = None
    for index in range(1, t.size):
        before, after = level[index - 1], level[index]
        if before < start <= after or (after < start <= before):
            if after >= start:
                begin = _cross(t, level, index, start)
            else:
                begin = None
        if begin is not None and before < end <= after:
            spans.append((begin, _cross(t, level, index, end)))
            begin = None
    return spans


def _cross(t, level, index, value):
    fraction = (value - level[index - 1]) / (level[index] - level[index - 1])
    return t[index - 1] + fraction * (t[index] - t[index - 1])
