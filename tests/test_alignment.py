# ==============================================================================
# test_alignment.py  Emphasis arrival tests on known pad waves
# ==============================================================================

import numpy as np
import pytest

from aalspur import alignment, pad
from aalspur.alignment import AlignmentError

UI        = 400e-12
STEP      = 1e-12
RUN_UI    = 6
DATA_EDGE = 1.6e-9
MAIN      = 2.0e-9
EDGE      = 40e-12
LOW       = -0.150
HIGH      = 0.160
RAMP      = 60e-12


# ------------------------------------------------------------------------------
# Waveform builders
# ------------------------------------------------------------------------------

def grid():
    return np.arange(0.0, DATA_EDGE + (RUN_UI + 1) * UI, STEP)


def main_step(t, before, after):
    """Linear main edge of EDGE centred on MAIN between two settled levels."""
    return np.interp(t, [MAIN - EDGE / 2, MAIN + EDGE / 2], [before, after])


def window(t, opening, closing, height, ramp=RAMP):
    """Pulse that ramps to height from opening and back to zero from closing."""
    return np.interp(t, [opening, opening + ramp, closing, closing + ramp], [0.0, height, height, 0.0])


def pair(rising, opening, height, closing=MAIN + 250e-12):
    t = grid()
    before, after = (LOW, HIGH) if rising else (HIGH, LOW)
    reference = main_step(t, before, after)
    sign = 1.0 if rising else -1.0
    return t, reference, reference + sign * window(t, opening, closing, height)


# The main step is 310 mV, so the emphasis height is 155 mV and its half height 77.5 mV.
# A ramp of 60 ps to 155 mV crosses 77.5 mV 30 ps after it opens. The main crossing sits
# at the midpoint, 5 mV, which the linear edge reaches at MAIN whichever way it goes.
HEIGHT = 0.5 * (HIGH - LOW)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("rising, opening, offset", [
    (True, MAIN - 20e-12, 10e-12),
    (False, MAIN - 43e-12, -13e-12),
    (True, MAIN - 55e-12, -25e-12),
    (False, MAIN + 4e-12, 34e-12),
])
def test_offset_of_each_edge(rising, opening, offset):
    t, reference, boosted = pair(rising, opening, HEIGHT)
    found = alignment.align(t, reference, boosted, DATA_EDGE, RUN_UI)
    assert found.rising is rising
    assert found.main == pytest.approx(MAIN, abs=0.05e-12)
    assert found.offset == pytest.approx(offset, abs=0.05e-12)
    assert found.arrival == pytest.approx(opening + RAMP / 2, abs=0.05e-12)
    assert found.peak == pytest.approx(HEIGHT, rel=1e-6)


def test_levels_keep_their_order_and_sign():
    t, reference, boosted = pair(False, MAIN - 20e-12, HEIGHT)
    found = alignment.align(t, reference, boosted, DATA_EDGE, RUN_UI)
    assert found.before == pytest.approx(HIGH, rel=1e-9)
    assert found.after == pytest.approx(LOW, rel=1e-9)


def test_half_height_comes_from_the_main_step_not_the_pulse():
    # A pulse just above half the height reaches its own half height 30 ps after
    # opening, but half the main step's height only near its top, about 59 ps.
    t, reference, boosted = pair(True, MAIN - 20e-12, 0.5 * HEIGHT + 1e-3)
    found = alignment.align(t, reference, boosted, DATA_EDGE, RUN_UI)
    assert found.offset == pytest.approx(-20e-12 + RAMP * (0.5 * HEIGHT) / (0.5 * HEIGHT + 1e-3),
                                         abs=0.05e-12)


def test_a_pulse_of_the_wrong_sign_never_arrives():
    t, reference, boosted = pair(True, MAIN - 20e-12, HEIGHT)
    with pytest.raises(pad.PadError, match="no rising crossing"):
        alignment.align(t, reference, 2 * reference - boosted, DATA_EDGE, RUN_UI)


def test_worst_edge_in_both_orders():
    rise = alignment.align(*pair(True, MAIN - 18e-12, HEIGHT), DATA_EDGE, RUN_UI).offset
    fall = alignment.align(*pair(False, MAIN - 51e-12, HEIGHT), DATA_EDGE, RUN_UI).offset
    assert rise == pytest.approx(12e-12, abs=0.05e-12)
    assert fall == pytest.approx(-21e-12, abs=0.05e-12)
    assert pad.worst([rise, fall], 0.0) == pytest.approx(fall)
    assert pad.worst([fall, rise], 0.0) == pytest.approx(fall)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_pulse_short_of_half_height_fails():
    t, reference, boosted = pair(True, MAIN - 20e-12, 0.45 * HEIGHT)
    with pytest.raises(pad.PadError, match="no rising crossing"):
        alignment.align(t, reference, boosted, DATA_EDGE, RUN_UI)


def test_pulse_already_up_at_the_data_edge_fails():
    t, reference, boosted = pair(True, DATA_EDGE - 200e-12, HEIGHT)
    with pytest.raises(AlignmentError, match="at the data edge"):
        alignment.align(t, reference, boosted, DATA_EDGE, RUN_UI)


def test_no_main_transition_fails():
    t = grid()
    reference = np.interp(t, [MAIN - EDGE / 2, MAIN + EDGE / 2], [0.05, 0.15])
    with pytest.raises(AlignmentError, match="no main transition"):
        alignment.align(t, reference, reference, DATA_EDGE, RUN_UI)


def test_unsettled_main_level_fails():
    t, reference, boosted = pair(True, MAIN - 20e-12, HEIGHT)
    drift = np.where(t > MAIN, 0.02 * (t - MAIN) / (RUN_UI * UI), 0.0)
    with pytest.raises(pad.UnsettledError):
        alignment.align(t, reference + drift, boosted + drift, DATA_EDGE, RUN_UI)


def test_data_edge_outside_the_run_fails():
    t, reference, boosted = pair(True, MAIN - 20e-12, HEIGHT)
    with pytest.raises(AlignmentError, match="outside the run"):
        alignment.align(t, reference, boosted, t[-1] + UI, RUN_UI)


def test_short_run_fails():
    t, reference, boosted = pair(True, MAIN - 20e-12, HEIGHT)
    with pytest.raises(AlignmentError, match="too short"):
        alignment.align(t, reference, boosted, DATA_EDGE, 3)


def test_garbled_waves_fail():
    t, reference, boosted = pair(True, MAIN - 20e-12, HEIGHT)
    with pytest.raises(pad.PadError, match="does not match"):
        alignment.align(t, reference, boosted[:-1], DATA_EDGE, RUN_UI)
    spoilt = boosted.copy()
    spoilt[100] = np.nan
    with pytest.raises(pad.PadError, match="not finite"):
        alignment.align(t, reference, spoilt, DATA_EDGE, RUN_UI)
    with pytest.raises(pad.PadError, match="does not rise"):
        alignment.align(t[::-1], reference, boosted, DATA_EDGE, RUN_UI)
