# ==============================================================================
# test_model.py  Link model tests on responses with known answers
# ==============================================================================

import dataclasses
import itertools
import sys
from pathlib import Path

import numpy as np
import pytest

from aalspur import channel, measure, model, prbs

ROOT = Path(__file__).resolve().parent.parent

UI    = 400e-12
DT    = 1e-12
SPAN  = 24 * UI
Q     = model.Q_1E12
OFF   = {"pe_cur": 0, "early": 0, "late": 0}


# ------------------------------------------------------------------------------
# Response builders
# ------------------------------------------------------------------------------

def grid(span=SPAN, dt=DT):
    return np.arange(int(round(span / dt))) * dt


def ideal_step(level, at, span=SPAN, dt=DT):
    t = grid(span, dt)
    return np.where(t >= at - dt / 2, level, 0.0)


def step_from_pulse(pulse, dt=DT):
    """S(t) = 2 * sum over n >= 0 of h(t - nT), the step whose pulse is h."""
    shift = int(round(UI / dt))
    step = np.zeros_like(pulse)
    for start in range(0, pulse.size, shift):
        step[start:] += 2 * pulse[:pulse.size - start]
    return step


def cursor_pulse(cursors, first, ramp=40e-12, span=SPAN, dt=DT):
    """Pulse that ramps over ramp at each bit start and then holds cursor k flat."""
    t = grid(span, dt)
    times, levels = [0.0], [0.0]
    for k, level in enumerate(list(cursors) + [0.0]):
        start = first + k * UI
        times += [start, start + ramp]
        levels += [levels[-1], level]
    return np.interp(t, times, levels)


def responses(main, emphasis=None, early=(0, 20e-12, 40e-12, 60e-12), late=(300e-12, 350e-12, 400e-12, 450e-12),
              duty=0.0, aggressors=None, dt=DT, corner="test"):
    if emphasis is None:
        emphasis = {code: code / 6 * main for code in model.PE_CODES}
    if aggressors is None:
        aggressors = [np.zeros_like(main), np.zeros_like(main)]
    return model.Responses(dt=dt, ui=UI, main_step=main, emphasis_step=emphasis, early_delay=list(early),
                           late_delay=list(late), duty_distortion=duty, aggressor_step=aggressors,
                           corner=corner, channel=24)


def bump(centre, height, width=60e-12, span=SPAN, dt=DT):
    t = grid(span, dt)
    return height * np.clip(1 - np.abs(t - centre) / (width / 2), 0, None)


# ------------------------------------------------------------------------------
# Superposition
# ------------------------------------------------------------------------------

def test_superposition_of_known_steps():
    # Main step 0.3 V and window step 0.15 V through a 1 ns channel, window
    # from 100 ps to 500 ps: S steps to 0.3, 0.45, then back to 0.3.
    main = ideal_step(0.3, 1e-9)
    window = ideal_step(0.15, 1e-9)
    r = responses(main, {1: window / 3, 2: window / 1.5, 3: window},
                  early=(100e-12, 0, 0, 0), late=(0, 0, 0, 500e-12))
    t, h = model.pulse_response(r, {"pe_cur": 3, "early": 0, "late": 3})

    expected = [(1.05e-9, 0.15), (1.25e-9, 0.225), (1.45e-9, 0.075), (1.65e-9, -0.075),
                (1.85e-9, -0.075), (2.5e-9, 0.0), (0.5e-9, 0.0)]
    for time, value in expected:
        assert np.interp(time, t, h) == pytest.approx(value, abs=1e-12)


def test_window_in_ui():
    r = responses(ideal_step(0.3, 1e-9), early=(0, 20e-12, 40e-12, 60e-12),
                  late=(256e-12, 304e-12, 352e-12, 400e-12))
    assert model.window(r, 0, 3) == pytest.approx(1.0)
    assert model.window(r, 3, 0) == pytest.approx((256 - 60) / 400)
    with pytest.raises(model.ModelError):
        model.window(r, 4, 0)


# ------------------------------------------------------------------------------
# Peak distortion
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cursors, eye", [
    ([-0.01, 0.10, 0.03, -0.02, 0.01], 2 * (0.10 - 0.01 - 0.03 - 0.02 - 0.01)),
    ([0.02, -0.015, 0.12, 0.04], 2 * (0.12 - 0.02 - 0.015 - 0.04)),
])
def test_known_cursors_give_hand_computed_eye(cursors, eye):
    pulse = cursor_pulse(cursors, 2e-9)
    r = responses(step_from_pulse(pulse))
    quiet = model.analyse(r, OFF, noise_rms=0.0, jitter_rms=0.0)
    noisy = model.analyse(r, OFF)

    # Every cursor is flat over the last 360 ps of its bit, so the aperture
    # sits there and the jitter, times a zero slope, costs nothing.
    assert quiet.eye_mv == pytest.approx(eye * 1e3, abs=1e-6)
    assert quiet.margin_mv == pytest.approx(eye * 1e3 - 10, abs=1e-6)
    assert noisy.margin_mv == pytest.approx(eye * 1e3 - 2 * Q * 0.5 - 10, abs=1e-6)
    main = max(cursors, key=abs)
    assert noisy.main_cursor_mv == pytest.approx(main * 1e3, abs=1e-6)
    assert noisy.best_phase_ui == pytest.approx((40 + 360 / 2) / 400, abs=1 / 256)


def test_doubling_noise_moves_contour_by_its_share():
    pulse = cursor_pulse([-0.01, 0.10, 0.03, -0.02, 0.01], 2e-9)
    r = responses(step_from_pulse(pulse))
    single = model.analyse(r, OFF, noise_rms=0.5e-3, jitter_rms=0.0)
    double = model.analyse(r, OFF, noise_rms=1.0e-3, jitter_rms=0.0)

    assert np.allclose(single.contour - double.contour, 2 * Q * 0.5e-3, atol=1e-12)
    assert single.margin_mv - double.margin_mv == pytest.approx(2 * Q * 0.5, abs=1e-6)
    assert np.allclose(single.eye, double.eye)


def ramp_pulse(height=0.05, ramp=100e-12, first=2e-9):
    # Rises over ramp, holds, then falls over ramp one UI later, so the
    # periodic sum is flat and the step settles.
    t = grid()
    return np.interp(t, [0, first, first + ramp, first + UI, first + UI + ramp],
                     [0, 0, height, height, 0])


def test_width_with_noise_and_jitter_on_known_slope():
    # The half-eye is b = A (2x/r - 1) on the opening ramp and the mirror on
    # the closing one, so its slope is 2A/r = 1 mV/ps and the contour needs
    # b >= 5 mV + Q sqrt(sn^2 + (sj * 1 mV/ps)^2).
    height, ramp = 0.05, 100e-12
    r = responses(step_from_pulse(ramp_pulse(height, ramp)))
    for noise, jitter in ((0.0, 0.0), (0.5e-3, 1.5e-12), (0.5e-3, 3.0e-12)):
        eye = model.analyse(r, OFF, noise_rms=noise, jitter_rms=jitter)
        sigma = np.hypot(noise, jitter * 2 * height / ramp)
        needed = 5e-3 + Q * sigma
        start = ramp * (1 + needed / height) / 2
        width = (UI + ramp - 2 * start) / UI
        assert eye.width_ui == pytest.approx(width, abs=2e-3)
        assert eye.margin_ui == pytest.approx(width - 0.15, abs=2e-3)
        assert eye.margin_mv == pytest.approx(2 * (height - Q * noise) * 1e3 - 10, abs=1e-6)


@pytest.mark.parametrize("duty", [20e-12, -20e-12])
def test_duty_distortion_narrows_eye_by_the_short_bit(duty):
    # Alternate bits last T + e and T - e, so the eye is as wide as the
    # shorter bit, T - |e| less the ramp's share, and its centre moves by e / 2.
    height, ramp = 0.05, 100e-12
    r = responses(step_from_pulse(ramp_pulse(height, ramp)), duty=duty)
    eye = model.analyse(r, OFF, noise_rms=0.0, jitter_rms=0.0)
    plain = model.analyse(responses(step_from_pulse(ramp_pulse(height, ramp))), OFF,
                          noise_rms=0.0, jitter_rms=0.0)

    assert plain.width_ui == pytest.approx((UI - ramp * 10e-3 / (2 * height)) / UI, abs=2e-3)
    assert eye.width_ui == pytest.approx(plain.width_ui - abs(duty) / UI, abs=2e-3)
    assert eye.best_phase - plain.best_phase == pytest.approx(duty / 2, abs=UI / 128)


def worst_pattern_eye(r, picks, before):
    """Eye at each pick over every pattern of the bits from before bits ahead of
    the sampled one to three after it, sampled on an even and on an odd bit."""
    worst = np.full(picks.size, np.inf)
    for n in (8, 9):
        ones = np.full(picks.size, np.inf)
        zeros = np.full(picks.size, -np.inf)
        for pattern in itertools.product((0, 1), repeat=before + 4):
            bits = np.zeros(n + 6, dtype=int)
            bits[n - before:n + 4] = pattern
            v = model.waveform(r, OFF, bits, n * UI + picks)
            if bits[n]:
                ones = np.minimum(ones, v)
            else:
                zeros = np.maximum(zeros, v)
        worst = np.minimum(worst, ones - zeros)
    return worst


@pytest.mark.parametrize("duty", [0.0, 12e-12, -12e-12])
def test_peak_distortion_equals_worst_pattern(duty):
    # Every pattern of the eight bits that the pulse reaches, sampled on an
    # even and on an odd bit, through the waveform of given sequences.
    r = responses(step_from_pulse(cursor_pulse([0.01, 0.10, 0.03, -0.02], 2e-9)), duty=duty)
    eye = model.analyse(r, OFF, noise_rms=0.0, jitter_rms=0.0)
    picks = eye.taus[::16]

    worst = worst_pattern_eye(r, picks, before=4)

    assert np.allclose(eye.eye[::16], worst, atol=1e-12)


def test_sign_of_cursor_matters_not_for_peak_distortion():
    plus = responses(step_from_pulse(cursor_pulse([0.10, 0.03], 2e-9)))
    minus = responses(step_from_pulse(cursor_pulse([0.10, -0.03], 2e-9)))
    a = model.analyse(plus, OFF, noise_rms=0.0, jitter_rms=0.0)
    b = model.analyse(minus, OFF, noise_rms=0.0, jitter_rms=0.0)
    assert a.eye_mv == pytest.approx(140.0, abs=1e-6)
    assert b.eye_mv == pytest.approx(140.0, abs=1e-6)


# ------------------------------------------------------------------------------
# Aggressors
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("strong, weak", [(100e-12, 300e-12), (300e-12, 100e-12)])
def test_worst_aggressor_phase_found_in_both_orders(strong, weak):
    # A step that returns to zero within a UI gives sum over k of |g| = |A(u)|,
    # so the worst offset is the larger bump's position.
    main = step_from_pulse(cursor_pulse([0.10], 2e-9))
    base = 10 * UI
    first = bump(base + strong, 8e-3) + bump(base + weak, -5e-3)
    second = bump(base + weak, 6e-3) + bump(base + strong, 2e-3)
    r = responses(main, aggressors=[first, second])
    eye = model.analyse(r, OFF, noise_rms=0.0, jitter_rms=0.0)
    clean = model.analyse(responses(main), OFF, noise_rms=0.0, jitter_rms=0.0)

    assert eye.aggressor_offsets[0] == pytest.approx(strong, abs=1e-15)
    assert eye.aggressor_offsets[1] == pytest.approx(weak, abs=1e-15)
    assert eye.aggressor_mv == pytest.approx([16.0, 12.0], abs=1e-6)
    assert eye.eye_mv == pytest.approx(clean.eye_mv - 28.0, abs=1e-6)
    phases = [((eye.best_phase - offset) / UI) % 1.0 for offset in (strong, weak)]
    assert eye.aggressor_phases_ui == pytest.approx(phases)


def test_aggressor_phase_sweep_is_over_one_ui():
    main = step_from_pulse(cursor_pulse([0.10], 2e-9))
    late = 240 * UI / 256
    r = model.validate(responses(main, aggressors=[bump(10 * UI + late, 4e-3), np.zeros_like(main)]))
    offset, total = model.aggressor_worst(r, 0)
    assert offset == pytest.approx(late, abs=1e-15)
    assert total == pytest.approx(4e-3, rel=1e-9)


# ------------------------------------------------------------------------------
# Waveform of given sequences
# ------------------------------------------------------------------------------

def first_order_step(level=0.2, tau=200e-12, span=SPAN, dt=DT):
    t = grid(span, dt)
    return level * (1 - np.exp(-t / tau))


def test_sequence_eye_matches_first_order_answer():
    tau, level = 200e-12, 0.1
    r = responses(first_order_step(2 * level, tau))
    bits = np.tile(prbs.bits(7, 127), 3)
    t = np.arange(int(381 * UI / 2e-12)) * 2e-12
    result, v = model.sequence_eye(r, OFF, bits, prbs.bits(7, 127), t, judge_from=127 * UI)

    decay = np.exp(-UI / tau)
    assert result["errors"] == 0
    assert result["eye_height_mv"] == pytest.approx(2 * level * (1 - 2 * decay) * 1e3, abs=0.5)
    assert v[0] == pytest.approx(level * (2 * bits[0] - 1))


def test_waveform_places_edges_and_aggressors():
    main = first_order_step()
    aggressor = bump(3e-9, 5e-3)
    r = responses(main, aggressors=[aggressor, np.zeros_like(main)], duty=15e-12)
    t = np.arange(4000) * 1e-12
    bits = np.array([0, 0, 0, 1, 1, 1, 1, 1])
    quiet = model.waveform(r, OFF, bits, t, start=100e-12)
    settled = main[-1]

    # Bit 3 is odd, so its edge comes e late.
    expected = -settled / 2 + np.interp(t - 100e-12 - 3 * UI - 15e-12, grid(), main, left=0.0)
    assert np.allclose(quiet, expected, atol=1e-12)

    noisy = model.waveform(r, OFF, bits, t, start=100e-12,
                           aggressors=[(np.array([0, 0, 1, 1]), 210e-12)])
    shifted = np.interp(t - 210e-12 - 2 * UI, grid(), aggressor, left=0.0)
    assert np.allclose(noisy - quiet, shifted, atol=1e-12)


# ------------------------------------------------------------------------------
# Edge terms
# ------------------------------------------------------------------------------

def with_terms(r, preset, fall=0.0, one=0.0, zero=0.0, first=2e-9):
    """Flat edge terms over the bit that follows their edge, zero after it."""
    key = (preset["pe_cur"], preset["early"], preset["late"])
    shape = cursor_pulse([1.0], first)
    r.edge_terms = {key: {"fall": fall * shape, "one": one * shape, "zero": zero * shape}}
    return r


@pytest.mark.parametrize("preset", [OFF, {"pe_cur": 3, "early": 0, "late": 3}])
@pytest.mark.parametrize("duty", [0.0, 12e-12, -12e-12])
def test_chain_without_terms_is_peak_distortion(preset, duty):
    r = model.validate(responses(step_from_pulse(cursor_pulse([0.01, 0.10, 0.03, -0.02], 2e-9)), duty=duty))
    taus = np.arange(0, 4 * UI, UI / 32)
    for parity in (0, 1):
        boundary, _ = model.half_eye(r, preset, taus, parity)
        lowest, highest = model.chain_extremes(r, preset, taus, parity)
        assert np.allclose(0.5 * (lowest - highest), boundary, atol=1e-12)


@pytest.mark.parametrize("fall, one, zero, eye", [
    (0.0, -0.02, 0.0, 0.18),
    (0.0, -0.02, 0.03, 0.15),
    (-0.01, -0.02, 0.03, 0.14),
    (0.01, 0.0, 0.0, 0.20),
    (0.0, 0.02, -0.02, 0.20),
])
def test_edge_terms_give_hand_computed_eye(fall, one, zero, eye):
    # One flat cursor of 0.1 V and no ISI: a lone one sits at 0.1 + C1, a lone
    # zero at -0.1 - D + C0, and a zero after a longer one at -0.1 - D.
    r = with_terms(responses(step_from_pulse(cursor_pulse([0.10], 2e-9))), OFF, fall, one, zero)
    result = model.analyse(r, OFF, noise_rms=0.0, jitter_rms=0.0)
    assert result.eye_mv == pytest.approx(eye * 1e3, abs=1e-6)


@pytest.mark.parametrize("duty", [0.0, 12e-12])
def test_chain_equals_worst_pattern_with_terms(duty):
    r = responses(step_from_pulse(cursor_pulse([0.01, 0.10, 0.03, -0.02], 2e-9)), duty=duty)
    r = with_terms(r, OFF, fall=0.004, one=-0.015, zero=0.006)
    r.edge_terms[(0, 0, 0)]["one"] = cursor_pulse([-0.015, 0.005, -0.004], 2e-9)
    eye = model.analyse(r, OFF, noise_rms=0.0, jitter_rms=0.0)
    picks = eye.taus[::16]

    worst = worst_pattern_eye(r, picks, before=5)

    assert np.allclose(eye.eye[::16], worst, atol=1e-12)


def test_waveform_adds_terms_at_their_edges():
    main = first_order_step()
    r = responses(main)
    preset = {"pe_cur": 0, "early": 0, "late": 0}
    fall, one, zero = bump(1e-9, 4e-3), bump(1.2e-9, -3e-3), bump(1.4e-9, 2e-3)
    r.edge_terms = {(0, 0, 0): {"fall": fall, "one": one, "zero": zero}}
    t = np.arange(6000) * 1e-12
    bits = np.array([0, 0, 1, 0, 0, 1, 1, 0, 1])
    plain = model.waveform(responses(main), preset, bits, t)
    v = model.waveform(r, preset, bits, t)

    def at(term, k):
        return np.interp(t - k * UI, grid(), term, left=0.0, right=term[-1])

    # Falls at bits 3 and 7, lone ones at bits 2 and 8, a lone zero at bit 7;
    # the last bit is held, so bit 8 counts as lone only through bit 7's edge.
    expected = -at(fall, 3) - at(fall, 7) + at(one, 2) + at(zero, 7)
    assert np.allclose(v - plain, expected, atol=1e-12)


def test_waveform_takes_given_bit_starts():
    main = first_order_step()
    r = responses(main, duty=10e-12)
    t = np.arange(3000) * 1e-12
    bits = np.array([0, 0, 1, 1])
    starts = np.array([0.0, 400e-12, 830e-12, 1200e-12])
    v = model.waveform(r, OFF, bits, t, starts=starts)
    expected = -main[-1] / 2 + np.interp(t - 830e-12, grid(), main, left=0.0)
    assert np.allclose(v, expected, atol=1e-12)
    with pytest.raises(model.ModelError, match="one a bit"):
        model.waveform(r, OFF, bits, t, starts=starts[:3])


# ------------------------------------------------------------------------------
# Serial edge timing
# ------------------------------------------------------------------------------

# Entries [parity, bit k-2, bit k], all different so a swapped index shows
TABLE = np.array([[[1e-12, 2e-12], [3e-12, 4e-12]], [[-5e-12, 6e-12], [7e-12, -8e-12]]])


def test_bit_starts_follow_the_timing_table():
    r = responses(first_order_step(), duty=30e-12)
    r.edge_timing = TABLE
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0])
    starts = model.bit_starts(r, bits, start=100e-12)
    slots = 100e-12 + np.arange(bits.size) * UI
    # Bits before the sequence hold its first bit; bit 1 is odd, after a one, a zero
    expected = [TABLE[0, 1, 1], TABLE[1, 1, 0], TABLE[0, 1, 1], TABLE[1, 0, 1],
                TABLE[0, 1, 0], TABLE[1, 1, 0], TABLE[0, 0, 1], TABLE[1, 0, 0]]
    assert np.allclose(starts - slots, expected, rtol=0, atol=1e-18)
    assert starts[4] - slots[4] == pytest.approx(3e-12)
    assert starts[7] - slots[7] == pytest.approx(-5e-12)

    shifted = model.bit_starts(r, bits, start=100e-12, parity=1)
    assert shifted[1] - slots[1] == pytest.approx(TABLE[0, 1, 0])


@pytest.mark.parametrize("parity", [0, 1])
def test_bit_starts_without_table_keep_the_duty_grid(parity):
    r = responses(first_order_step(), duty=12e-12)
    bits = np.array([0, 1, 1, 0, 1, 0])
    index = np.arange(bits.size)
    expected = 50e-12 + index * UI + 12e-12 * ((index + parity) % 2)
    assert np.allclose(model.bit_starts(r, bits, 50e-12, parity), expected, rtol=0, atol=1e-18)


def test_waveform_places_edges_by_the_table():
    main = first_order_step()
    r = responses(main)
    r.edge_timing = TABLE * 3
    t = np.arange(4000) * 1e-12
    bits = np.array([0, 0, 1, 1, 0, 1])
    v = model.waveform(r, OFF, bits, t)

    def at(when):
        return np.interp(t - when, grid(), main, left=0.0)

    # Rise at bit 2 (even, bit 0 before it), fall at 4 (even, a one before), rise at 5 (odd, a one before)
    expected = (-main[-1] / 2 + at(2 * UI + 3 * TABLE[0, 0, 1]) - at(4 * UI + 3 * TABLE[0, 1, 0])
                + at(5 * UI + 3 * TABLE[1, 1, 1]))
    assert np.allclose(v, expected, atol=1e-12)


@pytest.mark.parametrize("terms", [False, True])
def test_chain_equals_worst_pattern_with_edge_timing(terms):
    r = responses(step_from_pulse(cursor_pulse([0.01, 0.10, 0.03, -0.02], 2e-9)))
    if terms:
        r = with_terms(r, OFF, fall=0.004, one=-0.015, zero=0.006)
    r.edge_timing = TABLE * 4
    eye = model.analyse(r, OFF, noise_rms=0.0, jitter_rms=0.0)
    plain = model.analyse(dataclasses.replace(r, edge_timing=None), OFF, noise_rms=0.0, jitter_rms=0.0)
    picks = eye.taus[::16]

    worst = worst_pattern_eye(r, picks, before=6)

    assert np.allclose(eye.eye[::16], worst, atol=1e-12)
    assert np.abs(eye.eye - plain.eye).max() > 1e-3


@pytest.mark.parametrize("table, message", [
    (np.zeros((2, 2)), "shape"),
    (np.full((2, 2, 2), np.nan), "finite"),
    (np.full((2, 2, 2), 120e-12), "quarter UI"),
    ("late", "numeric"),
])
def test_malformed_edge_timing_fails(table, message):
    with pytest.raises(model.ModelError, match=message):
        model.analyse(broken(lambda r: setattr(r, "edge_timing", table)), OFF)


@pytest.mark.parametrize("change, message", [
    (lambda r: setattr(r, "edge_terms", {(0, 0, 0): {"fall": r.main_step * 0, "one": r.main_step * 0}}),
     "fall, one and zero"),
    (lambda r: setattr(r, "edge_terms", {(0, 0): {name: r.main_step * 0 for name in model.EDGE_TERMS}}),
     "preset tuple"),
    (lambda r: setattr(r, "edge_terms", {(0, 0, 5): {name: r.main_step * 0 for name in model.EDGE_TERMS}}),
     "code 0 to 3"),
    (lambda r: setattr(r, "edge_terms", {(0, 0, 0): {"fall": r.main_step * 0.1, "one": r.main_step * 0,
                                                     "zero": r.main_step * 0}}), "not at zero"),
])
def test_malformed_edge_terms_fail(change, message):
    with pytest.raises(model.ModelError, match=message):
        model.analyse(broken(change), OFF)


# ------------------------------------------------------------------------------
# Preset choice
# ------------------------------------------------------------------------------

def lossy(tau, longest=400e-12, corner="lossy"):
    main = first_order_step(0.3, tau)
    return responses(main, {code: code / 6 * main for code in model.PE_CODES},
                     early=(0, 20e-12, 40e-12, 60e-12), late=(256e-12, 304e-12, 352e-12, longest),
                     corner=corner)


BOOSTED = {"pe_cur": 3, "early": 0, "late": 3}


@pytest.mark.parametrize("reverse", [False, True])
def test_preset_choice_picks_known_best(reverse):
    candidates = [OFF, BOOSTED]
    if reverse:
        candidates.reverse()
    preset, eyes = model.choose_presets([lossy(500e-12)], candidates)

    off = model.analyse(lossy(500e-12), OFF)
    assert preset == BOOSTED
    assert eyes[0].margin_mv > off.margin_mv


@pytest.mark.parametrize("reverse", [False, True])
def test_preset_choice_keeps_worst_corner(reverse):
    # Emphasis wins at the first corner, but the second corner's late code
    # gives a window of 1.75 UI, which makes the boosted eye the narrower
    # one there. The sum of scaled margins would still pick emphasis.
    corners = [lossy(300e-12), lossy(300e-12, longest=700e-12, corner="long")]
    if reverse:
        corners.reverse()
    preset, eyes = model.choose_presets(corners, [BOOSTED, OFF])

    boosted = [model.analyse(r, BOOSTED) for r in corners]
    total = lambda group: sum(e.margin_mv / 5 + e.margin_ui / 0.1 for e in group)
    assert preset == OFF
    assert [eye.corner for eye in eyes] == [r.corner for r in corners]
    assert model.score(eyes) > model.score(boosted)
    assert total(boosted) > total(eyes)


@pytest.mark.parametrize("reverse", [False, True])
def test_preset_ties_go_to_lowest_codes(reverse):
    # With pe_cur 0 the delay codes change nothing, so every one ties.
    candidates = [{"pe_cur": 0, "early": e, "late": l} for e in (3, 1, 0) for l in (2, 0)]
    if reverse:
        candidates.reverse()
    preset, _ = model.choose_presets([lossy(300e-12)], candidates)
    assert preset == OFF


def test_preset_choice_needs_one_channel():
    other = lossy(300e-12)
    other.channel = 8
    with pytest.raises(model.ModelError, match="more than one channel"):
        model.choose_presets([lossy(300e-12), other], [OFF])
    with pytest.raises(model.ModelError, match="no corner"):
        model.choose_presets([], [OFF])


# ------------------------------------------------------------------------------
# Responses files
# ------------------------------------------------------------------------------

def test_save_and_load_round_trip(tmp_path):
    r = lossy(300e-12)
    r.aggressor_step = [bump(3e-9, 2e-3), bump(3.1e-9, -1e-3)]
    r.duty_distortion = 3e-12
    path = model.save_responses(r, tmp_path / "typical.npz")
    back = model.load_responses(path)

    assert back.dt == r.dt and back.ui == r.ui and back.corner == "lossy" and back.channel == 24
    assert back.duty_distortion == 3e-12
    assert np.array_equal(back.main_step, r.main_step)
    for code in model.PE_CODES:
        assert np.array_equal(back.emphasis_step[code], r.emphasis_step[code])
    assert back.early_delay == list(r.early_delay) and back.late_delay == list(r.late_delay)
    assert all(np.array_equal(a, b) for a, b in zip(back.aggressor_step, r.aggressor_step))
    assert back.edge_terms == {}


def test_round_trip_keeps_edge_terms_and_measured_codes(tmp_path):
    r = with_terms(lossy(300e-12), BOOSTED, fall=0.002, one=-0.01, zero=0.003)
    del r.emphasis_step[1], r.emphasis_step[2]
    back = model.load_responses(model.save_responses(r, tmp_path / "slow.npz"))
    assert sorted(back.emphasis_step) == [3]
    assert list(back.edge_terms) == [(3, 0, 3)]
    for name in model.EDGE_TERMS:
        assert np.array_equal(back.edge_terms[(3, 0, 3)][name], r.edge_terms[(3, 0, 3)][name])
    assert model.analyse(back, BOOSTED).margin_mv == pytest.approx(model.analyse(r, BOOSTED).margin_mv)


def test_round_trip_keeps_edge_timing(tmp_path):
    r = lossy(300e-12)
    r.edge_timing = TABLE
    back = model.load_responses(model.save_responses(r, tmp_path / "slow.npz"))
    assert np.array_equal(back.edge_timing, TABLE)
    assert model.analyse(back, BOOSTED).margin_mv == pytest.approx(model.analyse(r, BOOSTED).margin_mv)


def test_format_two_file_loads_without_timing(tmp_path):
    r = lossy(300e-12)
    r.edge_timing = TABLE
    path = model.save_responses(r, tmp_path / "new.npz")
    with np.load(path) as data:
        stored = {key: data[key] for key in data.files if key != "edge_timing"}
    stored["format_version"] = np.array(2)
    np.savez(tmp_path / "old.npz", **stored)
    assert model.load_responses(tmp_path / "old.npz").edge_timing is None
    stored["format_version"] = np.array(3)
    np.savez(tmp_path / "short.npz", **stored)
    with pytest.raises(model.ModelError, match="missing edge_timing"):
        model.load_responses(tmp_path / "short.npz")


def test_format_one_file_still_loads(tmp_path):
    path = model.save_responses(lossy(300e-12), tmp_path / "new.npz")
    with np.load(path) as data:
        stored = {key: data[key] for key in data.files if key not in ("emphasis_codes", "edge_presets")}
    stored["format_version"] = np.array(1)
    np.savez(tmp_path / "old.npz", **stored)
    back = model.load_responses(tmp_path / "old.npz")
    assert sorted(back.emphasis_step) == [1, 2, 3] and back.edge_terms == {}


def test_load_missing_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no such responses file"):
        model.load_responses(tmp_path / "absent.npz")


def test_load_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.npz"
    path.write_bytes(b"PK\x03\x04 not really a zip archive")
    with pytest.raises(model.ModelError, match="not a responses file"):
        model.load_responses(path)


def test_load_file_missing_a_field_fails(tmp_path):
    path = model.save_responses(lossy(300e-12), tmp_path / "full.npz")
    with np.load(path) as data:
        stored = {key: data[key] for key in data.files if key != "emphasis_step_2"}
    np.savez(tmp_path / "short.npz", **stored)
    with pytest.raises(model.ModelError, match="missing emphasis_step_2"):
        model.load_responses(tmp_path / "short.npz")


def test_load_file_with_nan_fails(tmp_path):
    path = model.save_responses(lossy(300e-12), tmp_path / "full.npz")
    with np.load(path) as data:
        stored = {key: data[key] for key in data.files}
    stored["main_step"] = stored["main_step"].copy()
    stored["main_step"][500] = np.nan
    np.savez(tmp_path / "nan.npz", **stored)
    with pytest.raises(model.ModelError, match="non-finite"):
        model.load_responses(tmp_path / "nan.npz")


# ------------------------------------------------------------------------------
# Malformed responses and presets
# ------------------------------------------------------------------------------

def broken(change):
    r = lossy(300e-12)
    change(r)
    return r


@pytest.mark.parametrize("change, message", [
    (lambda r: r.main_step.__setitem__(100, np.nan), "non-finite"),
    (lambda r: setattr(r, "main_step", -r.main_step), "settle above zero"),
    (lambda r: setattr(r, "main_step", r.main_step[:2000]), "UI, at least"),
    (lambda r: r.emphasis_step.__setitem__(2, r.emphasis_step[2][:-5]), "samples"),
    (lambda r: r.emphasis_step.pop(3), "measured at pe_cur 3"),
    (lambda r: r.emphasis_step.clear(), "some of pe_cur 1, 2 and 3"),
    (lambda r: r.emphasis_step.__setitem__(0, r.main_step), "pe_cur 1, 2 and 3"),
    (lambda r: setattr(r, "early_delay", [0.0, 1e-11, 2e-11]), "4 values"),
    (lambda r: setattr(r, "late_delay", [0.0, 1e-11, float("nan"), 3e-11]), "not finite"),
    (lambda r: setattr(r, "aggressor_step", [r.main_step * 0]), "2 arrays"),
    (lambda r: setattr(r, "aggressor_step", [r.main_step * 0, np.ones((2, 10))]), "one-dimensional"),
    (lambda r: setattr(r, "duty_distortion", 250e-12), "half a UI"),
    (lambda r: setattr(r, "dt", 0.0), "positive"),
    (lambda r: setattr(r, "main_step", np.r_[r.main_step[:-400], np.linspace(0.25, 0.3, 400)]), "not settled"),
])
def test_malformed_responses_fail(change, message):
    with pytest.raises(model.ModelError, match=message):
        model.analyse(broken(change), {"pe_cur": 3, "early": 0, "late": 3})


@pytest.mark.parametrize("preset", [
    {"pe_cur": 4, "early": 0, "late": 0},
    {"pe_cur": 1, "early": -1, "late": 0},
    {"pe_cur": 1, "early": 0},
    {"pe_cur": 1.0, "early": 0, "late": 0},
    None,
])
def test_malformed_preset_fails(preset):
    with pytest.raises(model.ModelError):
        model.pulse_response(lossy(300e-12), preset)


def test_sequence_with_bad_bits_fails():
    r = lossy(300e-12)
    t = np.arange(1000) * 1e-12
    with pytest.raises(model.ModelError, match="other than 0 and 1"):
        model.waveform(r, OFF, np.array([0, 1, 2, 1]), t)
    with pytest.raises(model.ModelError, match="increasing"):
        model.waveform(r, OFF, np.array([0, 1, 0, 1]), t[::-1])


# ------------------------------------------------------------------------------
# Margin plot
# ------------------------------------------------------------------------------

def test_margin_plot_is_written(tmp_path):
    r = lossy(300e-12)
    r.aggressor_step = [bump(3e-9, 2e-3), bump(3.1e-9, -1e-3)]
    eye = model.analyse(r, BOOSTED)
    path = model.plot_margins(eye, r, tmp_path / "margins.png")
    assert path.stat().st_size > 1000
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_line_prints_margins(tmp_path, capsys):
    r = lossy(300e-12)
    path = model.save_responses(r, tmp_path / "typical.npz")
    assert model.main([str(path), "--preset", "3", "0", "3", "--png", str(tmp_path / "m.png")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())

    eye = model.analyse(r, BOOSTED)
    assert float(printed["margin_mv"]) == pytest.approx(eye.margin_mv, abs=0.01)
    assert float(printed["margin_ui"]) == pytest.approx(eye.margin_ui, abs=1e-4)
    assert float(printed["window_ui"]) == pytest.approx(1.0)
    assert (tmp_path / "m.png").is_file()


def test_command_line_fails_on_missing_file(tmp_path, capsys):
    assert model.main([str(tmp_path / "absent.npz"), "--preset", "3", "0", "3"]) != 0
    assert "no such responses file" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Emphasis ratio
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("main_level, emphasis_level, ratio", [
    (0.3, 0.15, 1.0),          # main -V to +V, emphasis 0 to V
    (0.3, 0.1635, 1.09),
    (0.26, 0.0433333, 1 / 3),
])
def test_emphasis_ratio_of_known_steps(main_level, emphasis_level, ratio):
    main = ideal_step(main_level, 1e-9)
    emphasis = ideal_step(emphasis_level, 1.1e-9)
    assert model.emphasis_ratio(main, emphasis) == pytest.approx(ratio, rel=1e-4)


def test_emphasis_ratio_in_both_orders():
    small, large = ideal_step(0.1, 1e-9), ideal_step(0.3, 1e-9)
    assert model.emphasis_ratio(large, small) == pytest.approx(2 / 3)
    assert model.emphasis_ratio(small, large) == pytest.approx(6.0)


@pytest.mark.parametrize("main, emphasis, message", [
    (ideal_step(0.3, 1e-9), ideal_step(0.15, 1e-9)[:-5], "samples"),
    (np.zeros(100), np.full(100, 0.15), "settles at"),
    (-ideal_step(0.3, 1e-9), ideal_step(0.15, 1e-9), "settles at"),
    (ideal_step(0.3, 1e-9), -ideal_step(0.15, 1e-9), "against the main step"),
    (ideal_step(0.3, 1e-9), np.full(int(round(SPAN / DT)), np.nan), "non-finite"),
    (np.ones((2, 50)), np.ones((2, 50)), "one-dimensional"),
    (["high"] * 10, ideal_step(0.15, 1e-9), "numeric"),
])
def test_garbled_emphasis_ratio_input_fails(main, emphasis, message):
    with pytest.raises(model.ModelError, match=message):
        model.emphasis_ratio(main, emphasis)


# ------------------------------------------------------------------------------
# Ideal-driver bound
# ------------------------------------------------------------------------------

def test_ideal_responses_scale_the_shape():
    shape = first_order_step(2.0, 300e-12)
    quiet = [np.zeros(shape.size), np.zeros(shape.size)]
    r = model.ideal_responses(shape, 0.26, 1.09, quiet, DT, UI)
    emphasis = r.emphasis_step[model.IDEAL_PRESET["pe_cur"]]
    assert r.main_step[-1] == pytest.approx(0.26)
    assert emphasis[-1] == pytest.approx(0.26 * 1.09 / 2)
    assert model.emphasis_ratio(r.main_step, emphasis) == pytest.approx(1.09)
    assert model.window(r, model.IDEAL_PRESET["early"], model.IDEAL_PRESET["late"]) == pytest.approx(1.0)

    # With a one-UI window the pulse is the two-tap FIR of (1 + a) and -a halves
    t, h = model.pulse_response(r, model.IDEAL_PRESET)
    step = np.interp(t, grid(), r.main_step, right=r.main_step[-1])
    shifted = np.interp(t - UI, grid(), r.main_step, left=0.0, right=r.main_step[-1])
    twice = np.interp(t - 2 * UI, grid(), r.main_step, left=0.0, right=r.main_step[-1])
    fir = 0.5 * ((1 + 1.09 / 2) * step - (1 + 1.09) * shifted + 1.09 / 2 * twice)
    assert np.allclose(h, fir, atol=1e-9)


@pytest.mark.parametrize("change, message", [
    ({"level": 0.0}, "main level"),
    ({"level": -0.26}, "main level"),
    ({"shape": np.zeros(int(round(SPAN / DT)))}, "settle above zero"),
    ({"ratio": -1.0}, "negative"),
    ({"aggressors": [np.zeros(100), np.zeros(100)]}, "samples"),
    ({"aggressors": [np.zeros(int(round(SPAN / DT)))]}, "2 arrays"),
    ({"shape": np.full(int(round(SPAN / DT)), np.nan)}, "non-finite"),
])
def test_garbled_ideal_input_fails(change, message):
    shape = first_order_step(1.0, 300e-12)
    arguments = {"shape": shape, "level": 0.26, "ratio": 1.0,
                 "aggressors": [np.zeros(shape.size), np.zeros(shape.size)]}
    arguments.update(change)
    with pytest.raises(model.ModelError, match=message):
        model.ideal_responses(arguments["shape"], arguments["level"], arguments["ratio"],
                              arguments["aggressors"], DT, UI)


# ------------------------------------------------------------------------------
# Ideal driver through the channel
# ------------------------------------------------------------------------------

# The ideal victim's crosstalk settles within 0.3 % of its peak by 48 UI.
IDEAL_AGGRESSOR_UI = 48


@pytest.fixture(scope="module")
def ideal_driver(tmp_path_factory):
    sys.path.insert(0, str(ROOT / "benches"))
    import linkruns
    folder = tmp_path_factory.mktemp("ideal")
    channel_file = channel.write_netlist(24, folder / "ch24.spice")
    shape, aggressors, _ = linkruns.ideal_run(folder, channel_file, channel.subcircuit_name(24), 1.2,
                                             aggressor_ui=IDEAL_AGGRESSOR_UI)
    return shape, aggressors, linkruns.DT, linkruns.UI


def test_ideal_driver_settles_at_its_dc_level(ideal_driver):
    shape, _, _, _ = ideal_driver
    # 3 mA from -I to +I into 100 ohm beside the line and receiver, divided down to the far end
    line = 2 * channel.R_DC_PER_INCH * 24
    swing = 2 * 3e-3 * 100 * 100 / (200 + line)
    assert shape[-1] == pytest.approx(swing, rel=0.01)


@pytest.mark.parametrize("ratio, margin_mv, margin_ui", [
    (1.0, -2.87, -0.064),      # the first attempt on the model rows
    (1.09, 6.3, 0.085),        # the review's recomputed bound
    (1.2, 17.9, 0.18),
])
def test_ideal_bound_at_the_3_ma_level_matches_the_records(ideal_driver, ratio, margin_mv, margin_ui):
    shape, aggressors, dt, ui = ideal_driver
    eye = model.ideal_eye(shape, shape[-1], ratio, aggressors, dt, ui)
    print(f"ideal a = {ratio}: margin_mv = {eye.margin_mv:.3f}, margin_ui = {eye.margin_ui:.4f}, "
          f"eye_mv = {eye.eye_mv:.3f}, aggressors {eye.aggressor_mv[0]:.2f} and {eye.aggressor_mv[1]:.2f} mV")
    assert eye.margin_mv == pytest.approx(margin_mv, abs=0.5)
    assert eye.margin_ui == pytest.approx(margin_ui, abs=0.01)


def test_ideal_bound_rises_with_a(ideal_driver):
    shape, aggressors, dt, ui = ideal_driver
    eyes = [model.ideal_eye(shape, shape[-1], ratio, aggressors, dt, ui) for ratio in (0.9, 1.0, 1.04, 1.09)]
    assert all(later.margin_mv > earlier.margin_mv + 1.0 for earlier, later in zip(eyes, eyes[1:]))
    assert all(later.margin_ui > earlier.margin_ui for earlier, later in zip(eyes, eyes[1:]))


def test_ideal_bound_falls_with_the_main_level(ideal_driver):
    shape, aggressors, dt, ui = ideal_driver
    full = model.ideal_eye(shape, shape[-1], 1.0, aggressors, dt, ui, jitter_rms=0.0)
    lower = model.ideal_eye(shape, 0.9 * shape[-1], 1.0, aggressors, dt, ui, jitter_rms=0.0)

    # Without jitter the contour is 2 (b - X - Q sn), and b scales with the level.
    crosstalk = sum(full.aggressor_mv) / 2
    half = full.margin_mv / 2 + 5 + crosstalk + Q * 0.5
    assert lower.margin_mv == pytest.approx(2 * (0.9 * half - crosstalk - Q * 0.5) - 10, abs=0.05)


def test_ideal_bound_falls_by_its_noise_share(ideal_driver):
    shape, aggressors, dt, ui = ideal_driver
    single = model.ideal_eye(shape, shape[-1], 1.0, aggressors, dt, ui, noise_rms=0.5e-3, jitter_rms=0.0)
    double = model.ideal_eye(shape, shape[-1], 1.0, aggressors, dt, ui, noise_rms=1.0e-3, jitter_rms=0.0)

    # Each rail gives up Q sn more, 7.03 mV of eye height in all
    assert single.margin_mv - double.margin_mv == pytest.approx(2 * Q * 0.5, abs=1e-6)
    assert np.allclose(single.contour - double.contour, 2 * Q * 0.5e-3, atol=1e-12)

    # With jitter the noise's share is smaller wherever the slope adds to sigma
    jittered = [model.ideal_eye(shape, shape[-1], 1.0, aggressors, dt, ui, noise_rms=noise)
                for noise in (0.5e-3, 1.0e-3)]
    assert 0 < jittered[0].margin_mv - jittered[1].margin_mv <= 2 * Q * 0.5 + 1e-6


# ------------------------------------------------------------------------------
# Code steps of a delay line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("steps", [(18e-12, 22e-12, 19e-12), (22e-12, 19e-12, 18e-12), (19e-12, 18e-12, 22e-12)])
def test_code_steps_in_any_order(steps):
    delays = 250e-12 + np.concatenate([[0.0], np.cumsum(steps)])
    largest, smallest = model.code_steps(delays)
    assert largest == pytest.approx(22e-12, abs=1e-18)
    assert smallest == pytest.approx(18e-12, abs=1e-18)


def test_code_steps_of_a_reversed_line_are_negative():
    delays = [250e-12, 268e-12, 290e-12, 309e-12]
    largest, smallest = model.code_steps(delays[::-1])
    assert largest == pytest.approx(-18e-12, abs=1e-18)
    assert smallest == pytest.approx(-22e-12, abs=1e-18)


def test_code_step_that_goes_back_reads_below_zero():
    largest, smallest = model.code_steps([250e-12, 290e-12, 280e-12, 300e-12])
    assert largest == pytest.approx(40e-12, abs=1e-18)
    assert smallest == pytest.approx(-10e-12, abs=1e-18)


@pytest.mark.parametrize("delays, message", [
    ([250e-12, 270e-12, 290e-12], "3 values"),
    ([250e-12, 270e-12, 290e-12, 310e-12, 330e-12], "5 values"),
    ([250e-12, np.nan, 290e-12, 310e-12], "non-finite"),
    (["250p", "270p", "290p", "310p"], "numeric"),
    ([[250e-12, 270e-12], [290e-12, 310e-12]], "one-dimensional"),
    ([], "0 values"),
])
def test_garbled_code_delays_fail(delays, message):
    with pytest.raises(model.ModelError, match=message):
        model.code_steps(delays)
