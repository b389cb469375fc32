# ==============================================================================
# test_widths.py  Bit width, flip point, filter tau and draw tests
# ==============================================================================

import numpy as np
import pytest

from aalspur import widths

UI    = 400e-12
LEVEL = 0.15


# ------------------------------------------------------------------------------
# Waveform builders
# ------------------------------------------------------------------------------

def alternating(high_width, low_width, bits=40, edge=40e-12, rise=None, fall=None,
                first_high=True, drift=0.0, points=20):
    """1010 trapezoid whose mid-level crossings sit exactly high_width and
    low_width apart, with rise and fall times of its own and a linear drift
    of the baseline in V/s."""
    rise = edge if rise is None else rise
    fall = edge if fall is None else fall
    times, values = [0.0], [LEVEL if first_high else -LEVEL]
    edge_time = high_width if first_high else low_width
    high = first_high
    for _ in range(bits - 1):
        ramp = fall if high else rise
        start, stop = (LEVEL, -LEVEL) if high else (-LEVEL, LEVEL)
        times += [edge_time - ramp / 2, edge_time + ramp / 2]
        values += [start, stop]
        high = not high
        edge_time += high_width if high else low_width
    times.append(edge_time)
    values.append(LEVEL if high else -LEVEL)

    fine = np.linspace(0.0, times[-1], int(points * len(times)))
    fine = np.union1d(fine, times)
    v = np.interp(fine, times, values) + drift * fine
    return fine, v


# ------------------------------------------------------------------------------
# Alternate widths
# ------------------------------------------------------------------------------

def test_known_widths_read_their_difference():
    t, v = alternating(410e-12, 390e-12)
    result = widths.alternate_widths(t, v, UI, 2e-9)
    assert result["high"] == pytest.approx(410e-12, abs=0.05e-12)
    assert result["low"] == pytest.approx(390e-12, abs=0.05e-12)
    assert result["difference"] == pytest.approx(20e-12, abs=0.05e-12)
    assert result["bits"] >= 30


def test_wide_low_bits_give_a_negative_difference():
    t, v = alternating(390e-12, 410e-12)
    result = widths.alternate_widths(t, v, UI, 2e-9)
    assert result["difference"] == pytest.approx(-20e-12, abs=0.05e-12)


@pytest.mark.parametrize("first_high", [True, False])
def test_phase_of_the_pattern_does_not_matter(first_high):
    t, v = alternating(406e-12, 394e-12, first_high=first_high)
    result = widths.alternate_widths(t, v, UI, 1.1e-9)
    assert result["difference"] == pytest.approx(12e-12, abs=0.05e-12)


def test_equal_widths_read_zero_with_unequal_edges():
    # Crossings sit at the boundaries whatever the ramp, so the mid-level
    # timing must not see a slow fall as a width difference.
    t, v = alternating(400e-12, 400e-12, rise=30e-12, fall=60e-12)
    result = widths.alternate_widths(t, v, UI, 2e-9)
    assert result["difference"] == pytest.approx(0.0, abs=0.05e-12)


def test_baseline_drift_moves_no_edge():
    # 10 mV over the whole run would move a fixed 0 V threshold by 0.4 ps a
    # bit at this slope, and the drift is linear over each bit.
    t, v = alternating(410e-12, 390e-12, drift=10e-3 / 16e-9)
    result = widths.alternate_widths(t, v, UI, 2e-9)
    assert result["difference"] == pytest.approx(20e-12, abs=0.1e-12)


def test_window_start_and_stop_are_kept():
    t, v = alternating(410e-12, 390e-12)
    short = widths.alternate_widths(t, v, UI, 2e-9, 10e-9, min_bits=10)
    assert short["bits"] < 21
    assert short["difference"] == pytest.approx(20e-12, abs=0.05e-12)


# ------------------------------------------------------------------------------
# Worst of the two patterns
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values, worst", [((20e-12, -5e-12), 20e-12), ((-5e-12, 20e-12), 20e-12),
                                           ((3e-12, -9e-12), -9e-12), ((-9e-12, 3e-12), -9e-12)])
def test_worst_difference_in_both_orders(values, worst):
    assert widths.worst_difference(values) == worst


@pytest.mark.parametrize("values", [(), (np.nan, 1e-12), (1e-12, np.inf)])
def test_worst_difference_refuses_missing_values(values):
    with pytest.raises(widths.WidthError):
        widths.worst_difference(values)


@pytest.mark.parametrize("first, second, clock, edges",
                         [(10e-12, 2e-12, 4e-12, 6e-12), (2e-12, 10e-12, -4e-12, 6e-12),
                          (-3e-12, 5e-12, -4e-12, 1e-12)])
def test_clock_and_edge_parts(first, second, clock, edges):
    assert widths.split_difference(first, second) == pytest.approx((clock, edges), abs=1e-18)


# ------------------------------------------------------------------------------
# Bad waveforms
# ------------------------------------------------------------------------------

def test_short_run_fails():
    t, v = alternating(410e-12, 390e-12, bits=10)
    with pytest.raises(widths.WidthError, match="whole bits"):
        widths.alternate_widths(t, v, UI, 0.0)


def test_flat_waveform_fails():
    t = np.linspace(0, 20e-9, 2001)
    with pytest.raises(widths.WidthError, match="swing"):
        widths.alternate_widths(t, np.full_like(t, 0.01), UI, 1e-9)


def test_wrong_rate_fails():
    # A 1100 pattern has bits two UI wide
    t, v = alternating(800e-12, 800e-12)
    with pytest.raises(widths.WidthError, match="not a 1010 pattern"):
        widths.alternate_widths(t, v, UI, 2e-9)


def test_ringing_at_an_edge_fails():
    # The falling edge at 10.01 ns rings back above the mid-level
    t, v = alternating(410e-12, 390e-12)
    v = v.copy()
    v[(t > 10.035e-9) & (t < 10.055e-9)] = LEVEL
    with pytest.raises(widths.WidthError):
        widths.alternate_widths(t, v, UI, 2e-9)


@pytest.mark.parametrize("change", ["nan", "backwards", "lengths", "window"])
def test_garbled_input_fails(change):
    t, v = alternating(410e-12, 390e-12)
    start = 2e-9
    if change == "nan":
        v = v.copy()
        v[100] = np.nan
    elif change == "backwards":
        t = t.copy()
        t[100] = t[99]
    elif change == "lengths":
        v = v[:-1]
    else:
        start = t[-1] + 1e-9
    with pytest.raises(widths.WidthError):
        widths.alternate_widths(t, v, UI, start)


# ------------------------------------------------------------------------------
# Comparator decisions and flip points
# ------------------------------------------------------------------------------

def comparator_run(flip, rising, period=12.8e-9, count=60, start=-6e-3, step=0.2e-3):
    """Clock, held decision and a rising difference, decided at each rising edge."""
    t = np.arange(0.0, count * period, period / 64)
    clock = np.where((t % period) < period / 2, 1.2, 0.0)
    difference = start + step * t / period
    edges = np.arange(count) * period
    decided = difference[np.searchsorted(t, edges)] > flip
    if not rising:
        decided = ~decided
    held = decided[np.clip(np.searchsorted(edges, t, side="right") - 1, 0, count - 1)]
    out = np.where(t % period < period / 8, np.roll(held.astype(float), 8), held.astype(float)) * 1.2
    return t, clock, out, difference


@pytest.mark.parametrize("flip, rising", [(1.3e-3, True), (-2.1e-3, True), (1.3e-3, False)])
def test_flip_point_of_a_ramp(flip, rising):
    t, clock, out, difference = comparator_run(flip, rising)
    vd, bits = widths.decisions(t, clock, out, difference, 0.6)
    assert vd.size == 58
    assert widths.flip_point(vd, bits, rising) == pytest.approx(flip, abs=0.1e-3)


def test_flip_in_the_wrong_direction_fails():
    t, clock, out, difference = comparator_run(1.3e-3, rising=False)
    vd, bits = widths.decisions(t, clock, out, difference, 0.6)
    with pytest.raises(widths.WidthError, match="expected"):
        widths.flip_point(vd, bits, rising=True)


@pytest.mark.parametrize("bits", [[0] * 10, [1] * 10, [0, 0, 0, 0, 1, 0, 1, 1, 1, 1],
                                  [0, 1, 1, 1, 1, 1, 1, 1, 1, 1]])
def test_no_single_clean_flip_fails(bits):
    with pytest.raises(widths.WidthError):
        widths.flip_point(np.arange(10) * 1e-3, bits, rising=True)


def test_falling_difference_fails():
    with pytest.raises(widths.WidthError, match="rise"):
        widths.flip_point(-np.arange(10) * 1e-3, [0] * 5 + [1] * 5, rising=True)


@pytest.mark.parametrize("straight, swapped, offset, common",
                         [(-4e-3, 4e-3, 4e-3, 0.0), (4e-3, -4e-3, -4e-3, 0.0),
                          (-3e-3, 5e-3, 4e-3, 1e-3)])
def test_offset_and_common_part(straight, swapped, offset, common):
    found = widths.comparator_offset(straight, swapped)
    assert found == pytest.approx((offset, common), abs=1e-12)


# ------------------------------------------------------------------------------
# Filter tau
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tau, final", [(190e-9, 1.2), (95e-9, 1.2), (190e-9, -0.5)])
def test_tau_of_a_first_order_step(tau, final):
    t = np.linspace(0.0, 2e-6, 20001)
    step = 20e-9
    v = np.where(t < step, 0.0, final * (1 - np.exp(-(t - step) / tau)))
    assert widths.step_tau(t, v, step, 0.0, final) == pytest.approx(tau, rel=1e-3)


def test_tau_of_a_response_that_never_settles_fails():
    t = np.linspace(0.0, 100e-9, 1001)
    v = 1.2 * (1 - np.exp(-t / 190e-9))
    with pytest.raises(widths.WidthError, match="never reaches"):
        widths.step_tau(t, v, 0.0, 0.0, 1.2)


# ------------------------------------------------------------------------------
# Mismatch draws
# ------------------------------------------------------------------------------

TABLE_LOG = """
Warning: Model issue on line 233 :
Unknown model type pspnqs103va - ignored
@n.xckin.xin_n.nsg13_lv_nmos[delvto] = 9.564887e-03
@n.xckin.xin_n.nsg13_lv_nmos[factuo] = 1.014976e+00
@n.xdcc.xo2_p.nsg13_lv_pmos[delvto] = -1.155204e-02
Note: Simulation executed from .control section
"""

LANE_LOG = """
 Reference value :  1.23863e-08
@n.xlane.xckin.xin_n.nsg13_lv_nmos[delvto] = 9.564887e-03
@n.xlane.xckin.xin_n.nsg13_lv_nmos[factuo] = 1.014976e+00
@n.xlane.xdcc.xo2_p.nsg13_lv_pmos[delvto] = -1.155204e-02
"""

KEYS = [("xckin.xin_n.nsg13_lv_nmos", "delvto"), ("xckin.xin_n.nsg13_lv_nmos", "factuo"),
        ("xdcc.xo2_p.nsg13_lv_pmos", "delvto")]


def test_printed_parameters_are_read_with_their_sign():
    found = widths.printed_parameters(TABLE_LOG)
    assert found == {KEYS[0]: 9.564887e-03, KEYS[1]: 1.014976, KEYS[2]: -1.155204e-02}


def test_lane_prefix_is_taken_off():
    assert widths.printed_parameters(LANE_LOG, "xlane.") == widths.printed_parameters(TABLE_LOG)


def test_path_outside_the_prefix_fails():
    with pytest.raises(widths.WidthError, match="outside"):
        widths.printed_parameters(TABLE_LOG, "xlane.")


@pytest.mark.parametrize("value", ["nan", "9.56e-0x", "inf"])
def test_garbled_printed_value_fails(value):
    with pytest.raises(widths.WidthError):
        widths.printed_parameters(f"@n.xdcc.xo2_p.nsg13_lv_pmos[delvto] = {value}")


def test_same_draws_count_every_key():
    first = widths.printed_parameters(TABLE_LOG)
    second = widths.printed_parameters(LANE_LOG, "xlane.")
    assert widths.same_draws(first, second, KEYS) == 3
    assert widths.same_draws(second, first, KEYS) == 3


@pytest.mark.parametrize("order", [0, 1])
def test_another_draw_fails_in_either_order(order):
    first = widths.printed_parameters(TABLE_LOG)
    second = dict(first)
    second[KEYS[2]] = 2 * first[KEYS[2]]
    runs = (first, second) if order == 0 else (second, first)
    with pytest.raises(widths.WidthError, match="different mismatch"):
        widths.same_draws(*runs, KEYS)


def test_sign_swapped_draw_fails():
    first = widths.printed_parameters(TABLE_LOG)
    second = dict(first)
    second[KEYS[0]] = -first[KEYS[0]]
    with pytest.raises(widths.WidthError, match="different mismatch"):
        widths.same_draws(first, second, KEYS)


@pytest.mark.parametrize("order", [0, 1])
def test_missing_parameter_fails(order):
    first = widths.printed_parameters(TABLE_LOG)
    second = {key: value for key, value in first.items() if key != KEYS[1]}
    runs = (first, second) if order == 0 else (second, first)
    with pytest.raises(widths.WidthError, match="missing"):
        widths.same_draws(*runs, KEYS)


def test_empty_log_and_empty_key_list_fail():
    with pytest.raises(widths.WidthError, match="missing"):
        widths.same_draws({}, widths.printed_parameters(TABLE_LOG), KEYS)
    with pytest.raises(widths.WidthError, match="no device"):
        widths.same_draws({}, {}, [])
