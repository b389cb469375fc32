# ==============================================================================
# test_flowreport.py  Known answers of the flow's report readers
# ==============================================================================

import json

import numpy as np
import pytest

from aalspur.flowreport import (FlowReportError, antenna_violations, design_area, die_size,
                                handed_transitions, route_violations, thread_count, total_power,
                                transitions, worst_slack)

SLACK = """\
read_sdc flow/constraint.sdc
worst slack max 1.2037
worst slack min -0.0250
Startpoint: ck_word (input port clocked by ck_par)
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 5 pin violations.
"""


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_setup_and_hold_are_told_apart():
    assert worst_slack(SLACK, "max") == pytest.approx(1.2037)
    assert worst_slack(SLACK, "min") == pytest.approx(-0.025)


def test_slack_order_in_the_log_does_not_matter():
    swapped = "worst slack min 0.5000\nworst slack max -2.0000\n"
    assert worst_slack(swapped, "max") == pytest.approx(-2.0)
    assert worst_slack(swapped, "min") == pytest.approx(0.5)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max\n",
    "worst slack max INF ns\n",
    "worst slack max INF\n",
    "worst slack max nan\n",
    "worst slack max abc\n",
    "worst slack max 1.0\nworst slack max 2.0\n",
])
def test_missing_garbled_or_repeated_slack_fails(text):
    with pytest.raises(FlowReportError):
        worst_slack(text, "max")


def test_unknown_slack_kind_fails():
    with pytest.raises(FlowReportError):
        worst_slack(SLACK, "setup")


# ------------------------------------------------------------------------------
# Antennas and routing
# ------------------------------------------------------------------------------

def test_antenna_nets_not_pins():
    assert antenna_violations(SLACK) == 3


@pytest.mark.parametrize("text", [
    "",
    "[INFO ANT-0001] Found 5 pin violations.\n",
    "[INFO ANT-0002] Found many net violations.\n",
    "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0002] Found 0 net violations.\n",
])
def test_missing_or_garbled_antenna_count_fails(text):
    with pytest.raises(FlowReportError):
        antenna_violations(text)


def test_route_count_is_the_final_one(tmp_path):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 944,
                                   "detailedroute__route__drc_errors": 2}))
    assert route_violations(metrics) == 2


@pytest.mark.parametrize("content", [
    None,
    "not json",
    json.dumps({"detailedroute__route__drc_errors__iter:0": 0}),
    json.dumps({"detailedroute__route__drc_errors": "0"}),
    json.dumps({"detailedroute__route__drc_errors": True}),
    json.dumps({"detailedroute__route__drc_errors": -1}),
])
def test_missing_or_garbled_route_count_fails(tmp_path, content):
    metrics = tmp_path / "5_2_route.json"
    if content is not None:
        metrics.write_text(content)
    with pytest.raises(FlowReportError):
        route_violations(metrics)


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

POWER = """\
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             3.17e-03   2.58e-04   1.54e-07   3.42e-03  25.5%
Clock                  1.71e-03   7.05e-04   1.06e-07   2.42e-03  18.0%
----------------------------------------------------------------
Total                  8.10e-03   5.36e-03   5.95e-07   1.35e-02 100.0%
                          60.2%      39.8%       0.0%
"""


def test_power_is_the_total_row():
    assert total_power(POWER) == pytest.approx(1.35e-2)


@pytest.mark.parametrize("text", [
    "",
    POWER + POWER,
    POWER.replace("1.35e-02", "2.70e-02"),
    POWER.replace("1.35e-02", "nan"),
    POWER.replace("8.10e-03", "abc"),
])
def test_missing_repeated_or_inconsistent_power_fails(text):
    with pytest.raises(FlowReportError):
        total_power(text)


# ------------------------------------------------------------------------------
# Area
# ------------------------------------------------------------------------------

def test_area_is_the_last_report():
    text = "Design area 38291 um^2 41% utilization.\nDesign area 43696 um^2 46% utilization.\n"
    assert design_area(text) == (pytest.approx(43696.0), pytest.approx(46.0))


def test_missing_area_fails():
    with pytest.raises(FlowReportError):
        design_area("Design area um^2 utilization.\n")


def test_die_size_is_width_and_height():
    assert die_size("die area 10.0 20.0 110.5 70.0\n") == (pytest.approx(100.5), pytest.approx(50.0))


@pytest.mark.parametrize("text", [
    "",
    "die area 0.0 0.0 344.37\n",
    "die area 0.0 0.0 0.0 0.0\n",
    "die area 0 0 1 x\n",
    "die area 0 0 1 1\ndie area 0 0 1 1\n",
])
def test_missing_or_empty_die_fails(text):
    with pytest.raises(FlowReportError):
        die_size(text)


# ------------------------------------------------------------------------------
# Threads
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value, threads", [(None, 1), ("1", 1), ("2", 2), ("16", 16)])
def test_thread_count(value, threads):
    assert thread_count(value) == threads


@pytest.mark.parametrize("value", ["", "0", "-2", "1.5", "2.0", "two", " 2", "2 ", "0x2", "+2"])
def test_thread_count_not_a_whole_number_fails(value):
    with pytest.raises(FlowReportError):
        thread_count(value)


# ------------------------------------------------------------------------------
# Clock transitions
# ------------------------------------------------------------------------------

def clock(rise, fall, vdd=1.2, period=10.0, cycles=3, step=0.001):
    """Trapezoid clock of linear 0 to vdd ramps, starting low."""
    t = np.arange(0.0, cycles * period, step)
    phase = t % period
    high = period / 2
    v = np.where(phase < rise, phase / rise,
        np.where(phase < high, 1.0,
        np.where(phase < high + fall, 1.0 - (phase - high) / fall, 0.0)))
    return t, v * vdd


def test_linear_edges_give_sixty_percent_of_the_ramp():
    t, v = clock(rise=1.0, fall=0.5)
    assert transitions(t, v, 1.2, rising=True) == pytest.approx([0.6] * 3, abs=2e-3)
    assert transitions(t, v, 1.2, rising=False) == pytest.approx([0.3] * 3, abs=2e-3)


def test_ten_to_ninety_is_longer():
    t, v = clock(rise=1.0, fall=1.0)
    assert transitions(t, v, 1.2, rising=True, low=0.1, high=0.9) == pytest.approx([0.8] * 3, abs=2e-3)


def test_edges_that_miss_the_upper_threshold_fail():
    t, v = clock(rise=1.0, fall=1.0, vdd=1.2)
    with pytest.raises(FlowReportError):
        transitions(t, v, 2.4, rising=True)


def test_edge_cut_by_the_window_is_left_out():
    t, v = clock(rise=1.0, fall=1.0)
    start = np.searchsorted(t, 0.5)
    assert transitions(t[start:], v[start:], 1.2, rising=True).size == 2


def test_glitch_that_turns_back_is_not_an_edge():
    t = np.linspace(0.0, 10.0, 10001)
    v = np.interp(t, [0, 1, 2, 3, 5, 6, 10], [0, 0.6, 0.6, 0.0, 0.0, 1.2, 1.2])
    assert transitions(t, v, 1.2, rising=True) == pytest.approx([0.6], abs=2e-3)


@pytest.mark.parametrize("t, v", [
    (np.array([0.0]), np.array([0.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.2])),
    (np.array([0.0, 1.0, 1.0]), np.array([0.0, 0.6, 1.2])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.2])),
    (np.array([0.0, 1.0, 2.0]), np.array([1.2, 1.2, 1.2])),
])
def test_garbled_or_flat_waveform_fails(t, v):
    with pytest.raises(FlowReportError):
        transitions(t, v, 1.2, rising=True)


def test_swapped_thresholds_fail():
    t, v = clock(rise=1.0, fall=1.0)
    with pytest.raises(FlowReportError):
        transitions(t, v, 1.2, rising=True, low=0.8, high=0.2)


# ------------------------------------------------------------------------------
# Clock transitions handed on by the flow
# ------------------------------------------------------------------------------

HANDED = """\
create_clock -name ck_par -period 6.4000 [get_ports {ck_par}]
set_input_transition -min 0.1420 [get_ports {ck_par}]
set_input_transition -max 0.2780 [get_ports {ck_par}]
set_input_transition -min 0.1280 [get_ports {ck_word}]
set_input_transition -max 0.2660 [get_ports {ck_word}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin {X} -input_transition_rise 0.0000 [get_ports {reg_write}]
"""


def test_handed_transitions_per_port():
    assert handed_transitions(HANDED, "ck_par") == (pytest.approx(0.278), pytest.approx(0.142))
    assert handed_transitions(HANDED, "ck_word") == (pytest.approx(0.266), pytest.approx(0.128))


@pytest.mark.parametrize("text", [
    "",
    HANDED.replace("set_input_transition -min 0.1420 [get_ports {ck_par}]\n", ""),
    HANDED.replace("-min 0.1420", "-max 0.1420"),
    HANDED + "set_input_transition -max 0.3000 [get_ports {ck_par}]\n",
    HANDED.replace("-max 0.2780", "-max abc"),
    HANDED.replace("-max 0.2780", "-rise -max 0.2780"),
    HANDED.replace("-max 0.2780", "-max 0.1000"),
    HANDED.replace("-min 0.1420", "-min 0.0000"),
])
def test_missing_repeated_or_garbled_handed_transition_fails(text):
    with pytest.raises(FlowReportError):
        handed_transitions(text, "ck_par")
