# ==============================================================================
# test_pad.py  Pad level, boost, edge, return-loss and energy tests
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

from aalspur import channel, pad

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "pad"

UI     = pad.UI
STEP   = 1e-12
LEVEL  = 0.15
EDGE   = 40e-12
LAUNCH = 1e-9


# ------------------------------------------------------------------------------
# Waveform builders
# ------------------------------------------------------------------------------

def nrz(bits, first=None, edge=EDGE, delay=0.0, spike=0.0, spike_width=50e-12, settle=None,
        first_fall=None):
    """Differential pad wave of a bit pattern on a 1 ps grid.

    Each bit sits at +-LEVEL, and the first bit after a transition at +-first, or at
    -first_fall after a falling one where that is given. Each
    transition is a linear ramp of width edge centred on its boundary plus delay. A
    triangular spike of the given height and base width follows each crossing, and
    settle = (height, tau) adds height * exp(-t / tau) to each run, as a line that
    keeps rising after its round trip.
    """
    bits = np.asarray(bits)
    first = LEVEL if first is None else first
    first_fall = first if first_fall is None else first_fall
    t = np.arange(0.0, LAUNCH + (len(bits) + 2) * UI, STEP)
    sign = 2.0 * bits - 1.0
    targets = sign * LEVEL
    boundaries = [0] + [k for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    for k in boundaries[1:]:
        targets[k] = first if bits[k] else -first_fall
    v = np.full(t.size, targets[0])
    for k in range(1, len(bits)):
        centre = LAUNCH + k * UI + delay
        step = np.clip((t - centre) / edge + 0.5, 0.0, 1.0)
        v += (targets[k] - targets[k - 1]) * step
    for k in boundaries[1:]:
        centre = LAUNCH + k * UI + delay
        shape = np.clip(1 - np.abs(t - centre - spike_width / 2) / (spike_width / 2), 0, None)
        v += sign[k] * spike * shape
    if settle is not None:
        height, tau = settle
        for k in boundaries[1:]:
            after = t - (LAUNCH + k * UI + delay)
            v += np.where(after > 0, sign[k] * height * np.exp(-np.clip(after, 0, None) / tau), 0.0)
    return t, v


def pattern_figures(t, v, bits, held_first=True):
    base = pad.pad_base(t, v, bits, LAUNCH)
    settled = pad.settled_levels(t, v, np.full(t.size, 0.6), bits, base, held_first)
    return base, settled, pad.transitions(t, v, bits, base, settled, held_first)


PATTERN = pad.emphasis_pattern()


# ------------------------------------------------------------------------------
# Levels
# ------------------------------------------------------------------------------

def test_level_is_the_centre_half_mean():
    t = np.arange(0, 2 * UI, STEP)
    v = np.where(t < 0.25 * UI, 1.0, 0.2) + np.where(t > 0.75 * UI, 5.0, 0.0)
    assert pad.level(t, v, 0.0) == pytest.approx(0.2, abs=1e-9)
    assert pad.level(t, 2 * v, 0.0) == pytest.approx(0.4, abs=1e-9)


def test_level_of_a_ramp_is_its_centre_value():
    t = np.linspace(0, UI, 11)
    assert pad.level(t, t / UI, 0.0) == pytest.approx(0.5, abs=1e-12)


def test_level_outside_the_waveform_fails():
    t = np.arange(0, UI, STEP)
    with pytest.raises(pad.PadError):
        pad.level(t, np.ones(t.size), 0.5 * UI)


def test_settled_pattern_reads_its_levels():
    t, v = nrz(PATTERN)
    _, settled, _ = pattern_figures(t, v, PATTERN)
    by_value = {item.value: item for item in settled}
    assert by_value[1].level == pytest.approx(LEVEL, abs=1e-9)
    assert by_value[0].level == pytest.approx(-LEVEL, abs=1e-9)
    assert by_value[1].spread == pytest.approx(0.0, abs=1e-9)
    assert by_value[1].common == pytest.approx(0.6, abs=1e-12)


def test_settling_spread_reads_its_known_value():
    tau = 30 * UI
    t, v = nrz(PATTERN, settle=(0.05, tau))
    _, settled, _ = pattern_figures(t, v, PATTERN)
    ones = [item for item in settled if item.value == 1][0]

    # Nine centre-half means of an exponential, at the end of a 96-bit run
    def mean(k):
        a, b = (k + 0.25) * UI, (k + 0.75) * UI
        return LEVEL + 0.05 * tau * (np.exp(-a / tau) - np.exp(-b / tau)) / (0.5 * UI)
    spread = (mean(87) - mean(95)) / mean(95)
    assert ones.level == pytest.approx(mean(95), rel=1e-6)
    assert ones.spread == pytest.approx(spread, rel=1e-3)
    assert 0.004 < ones.spread < 0.005


def test_last_bit_before_an_edge_is_left_out():
    t, v = nrz(PATTERN)
    base = pad.pad_base(t, v, PATTERN, LAUNCH)
    last = base + (pad.LEAD_BITS + pad.RUN_BITS + pad.GUARD_BITS - 1) * UI
    kicked = v - np.where((t > last) & (t < last + UI), 0.01, 0.0)
    _, settled, _ = pattern_figures(t, kicked, PATTERN)
    assert [item.level for item in settled] == pytest.approx([-LEVEL, LEVEL], abs=1e-9)
    assert [item.end for item in settled] == [pad.LEAD_BITS - pad.GUARD_BITS,
                                             pad.LEAD_BITS + pad.RUN_BITS]


def test_short_held_run_is_checked_over_its_own_bits():
    bits = pad.emphasis_pattern(lead=6)
    t, v = nrz(bits)
    base = pad.pad_base(t, v, bits, LAUNCH)

    # A kick ahead of bit 0 that no read may reach, and a known drift over bits 0 to 3
    drift = 3e-4
    kicked = v + np.where(t < base, 0.05, 0.0)
    kicked += drift * np.clip((t - base) / UI, 0.0, 4.0)
    _, settled, _ = pattern_figures(t, kicked, bits)
    held = settled[0]
    last = -LEVEL + 3.5 * drift
    assert held.end == 4
    assert held.level == pytest.approx(last, abs=1e-6)
    assert held.spread == pytest.approx(3 * drift / abs(last), rel=1e-3)


@pytest.mark.parametrize("lead, fails", [(4, True), (5, False)])
def test_held_run_of_too_few_bits_fails(lead, fails):
    bits = pad.emphasis_pattern(lead=lead)
    t, v = nrz(bits)
    if fails:
        with pytest.raises(pad.PadError, match="too few bits"):
            pattern_figures(t, v, bits)
    else:
        assert [item.end for item in pattern_figures(t, v, bits)[1]] == [lead - pad.GUARD_BITS,
                                                                        lead + pad.RUN_BITS]


def test_unsettled_run_fails_loudly():
    t, v = nrz(PATTERN, settle=(0.1, 60 * UI))
    with pytest.raises(pad.UnsettledError, match="moves"):
        pattern_figures(t, v, PATTERN)


def test_pattern_without_a_settled_run_fails():
    bits = np.array([0] * 8 + [1] * 40 + [0] * 40 + [1, 0] * 4)
    t, v = nrz(bits)
    with pytest.raises(pad.PadError, match="settled run"):
        pattern_figures(t, v, bits, held_first=False)


def test_short_lead_counts_only_when_held():
    t, v = nrz(PATTERN)
    with pytest.raises(pad.PadError, match="settled run"):
        pattern_figures(t, v, PATTERN, held_first=False)
    assert len(pattern_figures(t, v, PATTERN)[1]) == 2


def test_inverted_pads_fail():
    t, v = nrz(PATTERN)
    with pytest.raises(pad.PadError):
        pattern_figures(t, -v, PATTERN)


# ------------------------------------------------------------------------------
# Latency and alignment
# ------------------------------------------------------------------------------

def test_latency_reads_the_known_delay():
    t, v = nrz(PATTERN, delay=123e-12)
    base = pad.pad_base(t, v, PATTERN, LAUNCH)
    assert base - LAUNCH == pytest.approx(123e-12, abs=0.5e-12)


def test_latency_of_a_wave_that_never_crosses_fails():
    t = np.arange(0, 100 * UI, STEP)
    with pytest.raises(pad.PadError, match="no rising crossing"):
        pad.latency(t, np.full(t.size, -0.1), 10 * UI)


# ------------------------------------------------------------------------------
# Boost and overshoot
# ------------------------------------------------------------------------------

def test_flat_nrz_with_spike_reads_no_boost():
    t, v = nrz(PATTERN, spike=0.1)
    _, _, found = pattern_figures(t, v, PATTERN)
    assert len(found) == 2
    assert {item.rising for item in found} == {True, False}
    for item in found:
        assert item.boost_db == pytest.approx(0.0, abs=1e-6)
        assert item.overshoot == pytest.approx(0.1 / LEVEL, rel=0.02)


@pytest.mark.parametrize("first, expected", [(2 * LEVEL, 6.0206), (0.5 * LEVEL, -6.0206),
                                             (1.5 * LEVEL, 3.5218)])
def test_two_known_levels_read_their_ratio(first, expected):
    t, v = nrz(PATTERN, first=first)
    _, _, found = pattern_figures(t, v, PATTERN)
    for item in found:
        assert item.boost_db == pytest.approx(expected, abs=1e-4)


def test_boost_in_both_orders():
    t = np.arange(0, 4 * UI, STEP)
    higher = np.where(t < UI, -0.1, np.where(t < 2 * UI, 0.3, 0.15))
    assert pad.boost_db(t, higher, UI, 0.15) == pytest.approx(6.0206, abs=1e-4)
    lower = np.where(t < UI, 0.3, np.where(t < 2 * UI, -0.075, -0.15))
    assert pad.boost_db(t, lower, UI, -0.15) == pytest.approx(-6.0206, abs=1e-4)


def test_boost_against_the_wrong_sign_fails():
    t = np.arange(0, 4 * UI, STEP)
    v = np.where(t < UI, -0.1, 0.2)
    with pytest.raises(pad.PadError, match="differ in sign"):
        pad.boost_db(t, v, UI, -0.2)


def test_boost_without_a_transition_fails():
    t = np.arange(0, 4 * UI, STEP)
    with pytest.raises(pad.PadError, match="no transition"):
        pad.boost_db(t, np.full(t.size, 0.2), UI, 0.2)


def test_overshoot_of_a_flat_bit_is_zero():
    t = np.arange(0, 4 * UI, STEP)
    v = np.where(t < UI, -0.1, 0.2)
    assert pad.overshoot(t, v, UI) == pytest.approx(0.0, abs=1e-12)


# ------------------------------------------------------------------------------
# Boost per transition
# ------------------------------------------------------------------------------

def edges(rise, fall, rising_first=True):
    found = [pad.Transition(True, rise, 0.0, 30e-12), pad.Transition(False, fall, 0.0, 30e-12)]
    return found if rising_first else found[::-1]


@pytest.mark.parametrize("rise, fall", [(3.57, 3.33), (3.33, 3.57)])
@pytest.mark.parametrize("rising_first", [True, False])
def test_weaker_transition_is_picked_in_both_orders(rise, fall, rising_first):
    boost = pad.transition_boost(edges(rise, fall, rising_first), 3)
    assert (boost.rise_db, boost.fall_db) == (pytest.approx(rise), pytest.approx(fall))
    assert boost.weaker_db == pytest.approx(3.33)


@pytest.mark.parametrize("rise, fall, expected", [
    (0.3, -0.5, -0.5), (-0.5, 0.3, -0.5),
    (-0.2, 0.4, 0.4), (0.4, -0.2, 0.4),
    (0.6, 0.9, 0.9), (-0.9, -0.6, -0.9),
])
def test_setting_zero_picks_the_one_farther_from_zero(rise, fall, expected):
    assert pad.transition_boost(edges(rise, fall), 0).weaker_db == pytest.approx(expected)


def test_setting_zero_rule_differs_from_the_boosted_rule():
    assert pad.transition_boost(edges(0.6, 0.9), 1).weaker_db == pytest.approx(0.6)
    assert pad.transition_boost(edges(0.6, 0.9), 0).weaker_db == pytest.approx(0.9)


@pytest.mark.parametrize("rise_first, fall_first", [(2 * LEVEL, 4 * LEVEL), (4 * LEVEL, 2 * LEVEL)])
def test_unequal_transitions_of_a_wave_read_their_known_levels(rise_first, fall_first):
    t, v = nrz(PATTERN, first=rise_first, first_fall=fall_first)
    _, _, found = pattern_figures(t, v, PATTERN)
    boost = pad.transition_boost(found, 3)
    expected = {2 * LEVEL: 6.0206, 4 * LEVEL: 12.0412}
    assert boost.rise_db == pytest.approx(expected[rise_first], abs=1e-4)
    assert boost.fall_db == pytest.approx(expected[fall_first], abs=1e-4)
    assert boost.weaker_db == pytest.approx(6.0206, abs=1e-4)


def test_a_mean_of_the_transitions_is_not_the_figure():
    t, v = nrz(PATTERN, first=1.5 * LEVEL, first_fall=2 * LEVEL)
    _, _, found = pattern_figures(t, v, PATTERN)
    boost = pad.transition_boost(found, 2)
    assert boost.weaker_db == pytest.approx(3.5218, abs=1e-4)
    assert boost.weaker_db < np.mean([item.boost_db for item in found]) - 1.0


@pytest.mark.parametrize("found, message", [
    ([pad.Transition(False, 3.3, 0.0, 30e-12)], "one rising and one falling"),
    ([pad.Transition(True, 3.3, 0.0, 30e-12)], "one rising and one falling"),
    ([], "one rising and one falling"),
    (edges(3.5, 3.3) + edges(3.6, 3.2), "one rising and one falling"),
    (edges(float("nan"), 3.3), "not finite"),
    (edges(3.5, float("inf")), "not finite"),
    ([(True, 3.5, 0.0, 30e-12), (False, 3.3, 0.0, 30e-12)], "transitions only"),
])
def test_missing_or_garbled_transitions_fail(found, message):
    with pytest.raises(pad.PadError, match=message):
        pad.transition_boost(found, 3)


@pytest.mark.parametrize("setting", [-1, 1.0, "3", None, True])
def test_garbled_setting_fails(setting):
    with pytest.raises(pad.PadError, match="setting"):
        pad.transition_boost(edges(3.5, 3.3), setting)


def test_steps_are_taken_per_transition():
    # A mean of rising and falling would step 1.0 dB at every setting.
    rises = [0.0, 2.0, 2.5, 4.0]
    falls = [0.0, 0.0, 2.5, 3.0]
    boosts = [pad.transition_boost(edges(rise, fall), setting)
              for setting, (rise, fall) in enumerate(zip(rises, falls))]
    steps = pad.boost_steps(boosts)
    assert steps.rise_db == pytest.approx(0.5)
    assert steps.fall_db == pytest.approx(0.0)
    assert steps.min_db == pytest.approx(0.0)


@pytest.mark.parametrize("rises, falls, expected", [
    ([0.0, 1.0, 2.0, 3.0], [0.0, 1.5, 3.0, 4.0], (1.0, 1.0, 1.0)),
    ([0.0, 1.5, 3.0, 4.0], [0.0, 1.0, 2.0, 3.0], (1.0, 1.0, 1.0)),
    ([0.0, 2.0, 1.0, 3.0], [0.0, 1.0, 2.0, 3.0], (-1.0, 1.0, -1.0)),
    ([0.0, 1.0, 2.0, 3.0], [0.0, 2.0, 1.0, 3.0], (1.0, -1.0, -1.0)),
])
def test_smallest_step_in_both_orders(rises, falls, expected):
    boosts = [pad.Boost(rise, fall, min(rise, fall)) for rise, fall in zip(rises, falls)]
    steps = pad.boost_steps(boosts)
    assert (steps.rise_db, steps.fall_db, steps.min_db) == pytest.approx(expected)


def test_steps_ignore_the_picked_boost():
    boosts = [pad.Boost(0.0, 0.0, -5.0), pad.Boost(3.0, 2.0, 9.0)]
    assert tuple(pad.boost_steps(boosts)) == pytest.approx((3.0, 2.0, 2.0))


@pytest.mark.parametrize("boosts", [
    [],
    [pad.Boost(0.0, 0.0, 0.0)],
    [pad.Boost(0.0, 0.0, 0.0), (1.0, 1.0, 1.0)],
    [pad.Boost(0.0, 0.0, 0.0), pad.Boost(float("nan"), 1.0, 1.0)],
])
def test_steps_of_missing_or_garbled_boosts_fail(boosts):
    with pytest.raises(pad.PadError):
        pad.boost_steps(boosts)


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("edge", [40e-12, 80e-12])
def test_edge_time_of_a_ramp(edge):
    t, v = nrz(PATTERN, edge=edge)
    _, _, found = pattern_figures(t, v, PATTERN)
    for item in found:
        assert item.edge == pytest.approx(0.6 * edge, abs=0.5e-12)


def test_edge_in_the_wrong_direction_fails():
    t, v = nrz(PATTERN)
    base = pad.pad_base(t, v, PATTERN, LAUNCH)
    falling = base + (pad.LEAD_BITS + pad.RUN_BITS + pad.GUARD_BITS) * UI
    assert pad.edge_time(t, v, falling, rising=False) == pytest.approx(0.6 * EDGE, abs=0.5e-12)
    with pytest.raises(pad.PadError, match="wrong way"):
        pad.edge_time(t, v, falling, rising=True)


# ------------------------------------------------------------------------------
# Tail headroom
# ------------------------------------------------------------------------------

def test_boosted_windows_hold_every_transition():
    bits = np.array([0, 0, 1, 1, 1, 0, 1, 0])
    windows = pad.boosted_windows(bits, 0.0)
    assert windows == [(pytest.approx(1.5 * UI), pytest.approx(3.25 * UI)),
                       (pytest.approx(4.5 * UI), pytest.approx(6.25 * UI)),
                       (pytest.approx(5.5 * UI), pytest.approx(7.25 * UI)),
                       (pytest.approx(6.5 * UI), pytest.approx(8.25 * UI))]


def test_tail_headroom_finds_the_dip_at_the_crossing():
    t = np.arange(0, 10 * UI, STEP)
    vdd = 1.2
    top = np.full(t.size, 0.9)
    bottom = np.full(t.size, 0.3)
    bottom[np.argmin(np.abs(t - 4.9 * UI))] = 0.12
    top[np.argmin(np.abs(t - 5.6 * UI))] = 1.05
    bottom[np.argmin(np.abs(t - 8.0 * UI))] = 0.01
    tails = [("tail_mp", "top", top), ("tail_mn", "bottom", bottom)]
    vds, name, when = pad.tail_headroom(t, tails, vdd, [(4.5 * UI, 6.25 * UI)])
    assert (vds, name) == (pytest.approx(0.12), "tail_mn")
    assert when == pytest.approx(4.9 * UI, abs=STEP)

    swapped = [("tail_mp", "bottom", top), ("tail_mn", "top", bottom)]
    assert pad.tail_headroom(t, swapped, vdd, [(4.5 * UI, 6.25 * UI)])[0] == pytest.approx(0.9)


def test_tail_headroom_top_tail_worst():
    t = np.arange(0, 10 * UI, STEP)
    top = np.full(t.size, 0.9)
    top[np.argmin(np.abs(t - 5.6 * UI))] = 1.1
    tails = [("tail_mp", "top", top), ("tail_mn", "bottom", np.full(t.size, 0.3))]
    vds, name, _ = pad.tail_headroom(t, tails, 1.2, [(4.5 * UI, 6.25 * UI)])
    assert (vds, name) == (pytest.approx(0.1), "tail_mp")


def test_tail_headroom_bad_input_fails():
    t = np.arange(0, 10 * UI, STEP)
    flat = np.full(t.size, 0.3)
    with pytest.raises(pad.PadError, match="side"):
        pad.tail_headroom(t, [("tail_mn", "left", flat)], 1.2, [(UI, 2 * UI)])
    with pytest.raises(pad.PadError, match="outside"):
        pad.tail_headroom(t, [("tail_mn", "bottom", flat)], 1.2, [(9 * UI, 11 * UI)])
    with pytest.raises(pad.PadError):
        pad.tail_headroom(t, [("tail_mn", "bottom", flat[:-5])], 1.2, [(UI, 2 * UI)])
    with pytest.raises(pad.PadError):
        pad.tail_headroom(t, [], 1.2, [(UI, 2 * UI)])


# ------------------------------------------------------------------------------
# Worst-picks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values, centre, expected", [
    ([252.0, 300.0, 310.0], 300.0, 252.0),
    ([300.0, 310.0, 252.0], 300.0, 252.0),
    ([0.65, 0.60, 0.58], 0.6, 0.65),
    ([0.58, 0.60, 0.65], 0.6, 0.65),
])
def test_worst_in_both_orders(values, centre, expected):
    assert pad.worst(values, centre) == pytest.approx(expected)


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(pad.PadError):
        pad.worst([], 0.6)
    with pytest.raises(pad.PadError):
        pad.worst([0.6, float("nan")], 0.6)


# ------------------------------------------------------------------------------
# Return loss
# ------------------------------------------------------------------------------

def test_return_loss_of_known_impedances():
    assert np.isinf(pad.return_loss(100.0))
    assert pad.return_loss(50.0) == pytest.approx(9.5424, abs=1e-4)
    assert pad.return_loss(200.0) == pytest.approx(9.5424, abs=1e-4)
    assert pad.return_loss(100.0 * 1.5) == pytest.approx(13.979, abs=1e-3)


def test_worst_return_loss_of_a_known_rc():
    frequency = np.logspace(7, np.log10(1.25e9), 81)
    omega_rc = 2 * np.pi * frequency * 100.0 * 1e-12
    impedance = 100.0 / (1 + 1j * omega_rc)
    loss, where, low = pad.worst_return_loss(frequency, impedance, (10e6, 1.25e9))
    top = omega_rc[-1]
    assert loss == pytest.approx(-20 * np.log10(top / np.sqrt(4 + top ** 2)), abs=1e-6)
    assert loss == pytest.approx(8.741, abs=1e-3)
    assert where == pytest.approx(1.25e9)
    assert low == pytest.approx(100.0, abs=0.01)


def test_return_loss_band_not_covered_fails():
    frequency = np.logspace(7, 9, 41)
    with pytest.raises(pad.PadError, match="band"):
        pad.worst_return_loss(frequency, np.full(41, 90.0 + 0j), (10e6, 1.25e9))


def test_return_loss_garbled_arrays_fail():
    frequency = np.logspace(7, np.log10(1.25e9), 41)
    impedance = np.full(41, 90.0 + 0j)
    with pytest.raises(pad.PadError):
        pad.worst_return_loss(frequency[::-1], impedance, (10e6, 1.25e9))
    broken = impedance.copy()
    broken[3] = np.nan
    with pytest.raises(pad.PadError):
        pad.worst_return_loss(frequency, broken, (10e6, 1.25e9))
    with pytest.raises(pad.PadError):
        pad.worst_return_loss(frequency, impedance[:-1], (10e6, 1.25e9))


@pytest.mark.parametrize("voltage, expected", [(0.5, 100.0), (1 / 3, 50.0), (2 / 3, 200.0),
                                               (0.25, 100.0 / 3)])
def test_port_impedance_of_known_voltages(voltage, expected):
    assert pad.port_impedance(voltage) == pytest.approx(expected, rel=1e-12)


def test_port_impedance_of_a_complex_load_and_source():
    impedance = np.array([100.0 / (1 + 1j), 40.0 - 25.0j, 250.0 + 80.0j])
    voltage = 2.0 * impedance / (impedance + 100.0)
    assert pad.port_impedance(voltage, source=2.0) == pytest.approx(impedance, rel=1e-12)
    assert pad.port_impedance(voltage / 2) == pytest.approx(impedance, rel=1e-12)
    assert pad.port_impedance(voltage) != pytest.approx(impedance, rel=0.1)


def test_port_impedance_of_an_open_or_bad_port_fails():
    with pytest.raises(pad.PadError, match="open port"):
        pad.port_impedance(np.array([0.5, 1.0]))
    with pytest.raises(pad.PadError, match="not finite"):
        pad.port_impedance(np.array([0.5, np.nan]))
    with pytest.raises(pad.PadError):
        pad.port_impedance(0.5, source=0.0)


def test_impedance_file_reads_its_known_value():
    frequency, impedance = pad.read_impedance(CASES / "zdiff_rc.txt")
    loss, where, _ = pad.worst_return_loss(frequency, impedance, (10e6, 1.25e9))
    assert loss == pytest.approx(8.741, abs=1e-3)
    assert where == pytest.approx(1.25e9, rel=1e-6)


# ------------------------------------------------------------------------------
# Supply energy
# ------------------------------------------------------------------------------

def test_energy_of_a_steady_current():
    t = np.linspace(0, 100e-9, 1001)
    power, energy = pad.supply_energy(t, np.full(t.size, -5e-3), 1.2, (10e-9, 60.8e-9))
    assert power == pytest.approx(6e-3, rel=1e-9)
    assert energy == pytest.approx(2.4e-12, rel=1e-9)


def test_energy_of_a_square_current():
    t = np.arange(0, 100e-9, STEP)
    current = np.where((t % 4e-9) < 2e-9, -10e-3, 0.0)
    power, energy = pad.supply_energy(t, current, 1.2, (8e-9, 88e-9))
    assert power == pytest.approx(6e-3, rel=1e-3)
    assert energy == pytest.approx(2.4e-12, rel=1e-3)


def test_energy_with_the_wrong_sign_fails():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(pad.PadError, match="sign"):
        pad.supply_energy(t, np.full(t.size, 5e-3), 1.2, (10e-9, 60e-9))


def test_energy_window_outside_the_run_fails():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(pad.PadError, match="outside"):
        pad.supply_energy(t, np.full(t.size, -5e-3), 1.2, (50e-9, 150e-9))


def test_energy_file_reads_its_known_value():
    data = pad.read_columns(CASES / "supply_square.txt", 2)
    power, energy = pad.supply_energy(data[:, 0], data[:, 1], 1.2, (4e-9, 52e-9))
    assert power == pytest.approx(6e-3, rel=1e-3)
    assert energy == pytest.approx(2.4e-12, rel=1e-3)


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, count, message", [
    ("absent.txt", 2, "missing"),
    ("empty.txt", 2, "missing or empty"),
    ("not_a_number.txt", 4, "not finite"),
    ("three_columns.txt", 4, "columns"),
    ("time_backwards.txt", 4, "backwards"),
    ("one_row.txt", 4, "fewer than two"),
    ("garbled_line.txt", 4, "garbled"),
    ("time_columns_differ.txt", 4, "not the time"),
])
def test_bad_files_fail(name, count, message):
    with pytest.raises(pad.PadError, match=message):
        pad.read_columns(CASES / name, count)


def test_good_file_reads_on_the_grid():
    data = pad.read_columns(CASES / "two_vectors.txt", 4)
    assert data.shape[1] == 3
    assert np.allclose(np.diff(data[:, 0]), pad.GRID, rtol=1e-3, atol=0)
    assert data[-1, 0] == pytest.approx(1e-9, rel=1e-9)
    assert np.allclose(data[:, 1], 2 * data[:, 0] / 1e-9)
    assert np.allclose(data[:, 2], -data[:, 1])


@pytest.mark.parametrize("t, v", [
    (np.array([0.0, 1e-10, 2e-10]), np.array([0.0, np.nan, 0.0])),
    (np.array([0.0, 2e-10, 1e-10]), np.array([0.0, 0.1, 0.2])),
    (np.array([0.0, 1e-10]), np.array([0.0, 0.1, 0.2])),
    (np.array([0.0]), np.array([0.0])),
    (np.zeros((2, 2)), np.zeros((2, 2))),
])
def test_bad_arrays_fail(t, v):
    with pytest.raises(pad.PadError):
        pad.level(t, v, 0.0)


@pytest.mark.parametrize("bits", [[], [0, 1, 2], [[0, 1], [1, 0]]])
def test_bad_patterns_fail(bits):
    with pytest.raises(pad.PadError):
        pad.runs(bits)


# ------------------------------------------------------------------------------
# Ideal current-mode driver through the channel
# ------------------------------------------------------------------------------

IDEAL_CURRENT = 3e-3


def ideal_deck(channel_file, bits, vdd=1.2, current=IDEAL_CURRENT, edge=50e-12):
    sys.path.insert(0, str(ROOT / "benches"))
    import benchlib

    # A linear ramp spends 60 % of its width between 20 and 80 %
    points = benchlib.pwl(bits, UI, LAUNCH, -current, current, edge / 0.6)
    stop = LAUNCH + (len(bits) + 2) * UI
    return f"""* ideal current-mode driver through the 24-inch channel
.include {channel_file}

* Differential current into the back-termination and pads
iout      txn  txp  {benchlib.pwl_text(points)}
rbt_p     txp  vmid 50
rbt_n     txn  vmid 50
vmid      vmid 0 {vdd / 2}

* Pads, channel and receiver, aggressors quiet
{benchlib.channel_block(channel_file)}
{benchlib.quiet_aggressors(vdd)}

.options klu
.save v(txp) v(txn)
.control
tran 20p {stop:.6e}
wrdata probes.txt v(txp) v(txn)
.endc
.end
"""


@pytest.fixture(scope="module")
def ideal_run(tmp_path_factory):
    sys.path.insert(0, str(ROOT / "benches"))
    import benchlib
    folder = tmp_path_factory.mktemp("ideal")
    channel_file = folder / "ch24.spice"
    channel.write_netlist(24, channel_file)
    deck = folder / "ideal.sp"
    deck.write_text(ideal_deck(channel_file, PATTERN))
    benchlib.run_ngspice(deck, folder)
    data = pad.read_columns(folder / "probes.txt", 4)
    t, diff, common = data[:, 0], data[:, 1] - data[:, 2], (data[:, 1] + data[:, 2]) / 2
    return t, diff, common


def test_ideal_driver_reads_no_boost(ideal_run):
    t, diff, common = ideal_run
    base = pad.pad_base(t, diff, PATTERN, LAUNCH)
    settled = pad.settled_levels(t, diff, common, PATTERN, base, held_first=True)
    found = pad.transitions(t, diff, PATTERN, base, settled, held_first=True)
    print("ideal driver boost_db =", ", ".join(f"{item.boost_db:.3f}" for item in found))
    print("ideal driver overshoot_pct =", ", ".join(f"{100 * item.overshoot:.2f}" for item in found))

    # The first UI sees the line's own impedance, which rises towards the DC level, so
    # the level lies between the lossless-line step and the settled level.
    settled_level = max(item.level for item in settled)
    lossless = 20 * np.log10((2 * IDEAL_CURRENT * 50.0 - settled_level) / settled_level)
    assert {item.rising for item in found} == {True, False}
    for item in found:
        assert lossless < item.boost_db < 0.0
        assert item.overshoot > 0.2


def test_ideal_driver_settles_near_its_dc_level(ideal_run):
    t, diff, common = ideal_run
    base = pad.pad_base(t, diff, PATTERN, LAUNCH)
    settled = pad.settled_levels(t, diff, common, PATTERN, base, held_first=True)
    swing = max(item.level for item in settled) - min(item.level for item in settled)

    # 3 mA into 100 ohm beside the line's DC resistance and the 100 ohm receiver
    line = 2 * channel.R_DC_PER_INCH * 24
    expected = 2 * IDEAL_CURRENT * 100 * (100 + line) / (200 + line)
    print(f"ideal driver swing_mvppd = {1e3 * swing:.2f}, dc {1e3 * expected:.2f}")
    assert swing == pytest.approx(expected, rel=0.02)
