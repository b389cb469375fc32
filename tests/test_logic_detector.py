# ==============================================================================
# test_logic_detector.py  Duty detector model tests
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from aalspur.detector import Detector, check_table, read_table

CASES = Path(__file__).parent / "cases" / "logic"
UNIFORM = [2.5 * (code - 16) for code in range(32)]


@pytest.fixture(scope="module")
def plan():
    return read_table(CASES / "dcc_plan.txt")


# ------------------------------------------------------------------------------
# Levels
# ------------------------------------------------------------------------------

def test_three_millivolts_per_picosecond():
    detector = Detector(UNIFORM, 0.0, 0.5, 150.0)
    assert detector.mv_per_ps == pytest.approx(3.0)


def test_level_sign_follows_high_time():
    low = Detector(UNIFORM, 0.0, 0.46, 150.0)
    high = Detector(UNIFORM, 0.0, 0.54, 150.0)
    assert low.error_ps(16) == pytest.approx(-32.0)
    assert low.settled_mv(16) == pytest.approx(-96.0)
    assert high.settled_mv(16) == pytest.approx(96.0)

    # A higher code adds high time
    assert low.settled_mv(20) == pytest.approx(-96.0 + 3.0 * 10.0)


# ------------------------------------------------------------------------------
# Filter lag
# ------------------------------------------------------------------------------

def test_first_order_lag():
    detector = Detector(UNIFORM, 0.0, 0.5, 150.0)
    detector.start(16, 0.0)
    detector.set_code(20, 100.0)
    step = detector.settled_mv(20) - detector.settled_mv(16)
    assert detector.vdiff_mv(100.0) == pytest.approx(0.0)
    assert detector.vdiff_mv(250.0) == pytest.approx(step * (1 - math.exp(-1)))
    assert detector.vdiff_mv(100.0 + 5 * 150.0) == pytest.approx(step * (1 - math.exp(-5)))


def test_change_during_lag_starts_from_the_present_level():
    detector = Detector(UNIFORM, 0.0, 0.5, 100.0)
    detector.start(16, 0.0)
    detector.set_code(26, 0.0)
    middle = detector.vdiff_mv(100.0)
    detector.set_code(16, 100.0)
    assert detector.vdiff_mv(100.0) == pytest.approx(middle)
    assert detector.vdiff_mv(200.0) == pytest.approx(middle * math.exp(-1))


def test_residual_after_five_time_constants(plan):
    detector = Detector(plan, 0.0, 0.5, 150.0)
    assert detector.residual_mv(750.0) == pytest.approx(3.0 * 170.0 * math.exp(-5))


# ------------------------------------------------------------------------------
# Comparator and swap
# ------------------------------------------------------------------------------

def test_swap_inverts_the_input_but_not_the_offset():
    detector = Detector(UNIFORM, 0.0, 0.5, 150.0)
    detector.start(17, 0.0)
    assert detector.vdiff_mv(0.0) == pytest.approx(7.5)
    assert detector.decide(0.0, swap=0) == 1
    assert detector.decide(0.0, swap=1) == 0

    shifted = Detector(UNIFORM, 10.0, 0.5, 150.0)
    shifted.start(17, 0.0)
    assert shifted.decide(0.0, swap=0) == 1
    assert shifted.decide(0.0, swap=1) == 1

    negative = Detector(UNIFORM, -10.0, 0.5, 150.0)
    negative.start(17, 0.0)
    assert negative.decide(0.0, swap=0) == 0
    assert negative.decide(0.0, swap=1) == 0


def test_flip_codes_move_apart_with_offset():
    # 7.5 mV is one step of 2.5 ps
    straight, bracketed = Detector(UNIFORM, 0.0, 0.5, 150.0).flip_code(False)
    assert (straight, bracketed) == (16, True)
    detector = Detector(UNIFORM, 16.0, 0.5, 150.0)
    assert detector.flip_code(False) == (13, True)
    assert detector.flip_code(True) == (18, True)
    detector = Detector(UNIFORM, -16.0, 0.5, 150.0)
    assert detector.flip_code(False) == (18, True)
    assert detector.flip_code(True) == (13, True)


def test_kept_code_rounds_an_odd_difference_up(plan):
    # Balance at code 25.16, straight and swapped floors 23 and 26
    detector = Detector(plan, 11.0, 0.462, 150.0)
    assert detector.balance() == pytest.approx(25.16)
    assert detector.flip_code(False)[0] == 23
    assert detector.flip_code(True)[0] == 26
    assert detector.kept_code() == 25
    assert detector.within_one_step(25)
    assert not detector.within_one_step(24)


def test_unreachable_duty_has_no_bracket(plan):
    detector = Detector(plan, 0.0, 0.35, 150.0)
    assert detector.balance() is None
    assert detector.flip_code(False) == (31, False)
    assert detector.flip_code(True) == (31, False)
    assert not detector.within_one_step(31)
    low = Detector(plan, 0.0, 0.65, 150.0)
    assert low.flip_code(False) == (0, False)


def test_balance_interpolates_the_table(plan):
    assert Detector(plan, 0.0, 0.46, 150.0).balance() == pytest.approx(25.8)
    assert Detector(plan, 0.0, 0.40, 150.0).balance() == pytest.approx(30.75)
    assert Detector(plan, 0.0, 0.60, 150.0).balance() == pytest.approx(0.25)


def test_flip_codes_with_margin():
    detector = Detector(UNIFORM, 0.0, 0.5, 150.0)
    assert detector.flip_codes(False, 1.0) == [15, 16]
    assert detector.flip_codes(False, 0.0) == [16]


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_tables_are_read_and_checked(plan, tmp_path):
    assert plan.shape == (32,)
    assert plan[13] == 0.0
    assert np.all(np.diff(read_table(CASES / "dcc_uneven.txt")) > 0)

    with pytest.raises(ValueError, match="32 values"):
        check_table(UNIFORM[:31])
    with pytest.raises(ValueError, match="rise"):
        check_table(UNIFORM[::-1])
    with pytest.raises(ValueError, match="finite"):
        check_table(UNIFORM[:31] + [float("nan")])

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(str(value) for value in UNIFORM[:10]) + "\n1.5 ps\n")
    with pytest.raises(ValueError, match="not a number"):
        read_table(garbled)
    with pytest.raises(FileNotFoundError):
        read_table(tmp_path / "missing.txt")


def test_bad_parameters_fail():
    with pytest.raises(ValueError):
        Detector(UNIFORM, 0.0, 1.2, 150.0)
    with pytest.raises(ValueError):
        Detector(UNIFORM, 0.0, 0.5, 0.0)
    with pytest.raises(ValueError):
        Detector(UNIFORM, float("nan"), 0.5, 150.0)

    detector = Detector(UNIFORM, 0.0, 0.5, 150.0)
    with pytest.raises(RuntimeError):
        detector.decide(0.0, 0)
    detector.start(16, 100.0)
    with pytest.raises(ValueError, match="backwards"):
        detector.vdiff_mv(50.0)
    with pytest.raises(ValueError):
        detector.set_code(32, 200.0)


def test_falling_table_searches_but_has_no_balance():
    table = list(UNIFORM)
    table[20], table[21] = table[21], table[20]
    detector = Detector(table, 0.0, 0.5, 150.0)
    assert detector.flip_code(False) == (16, True)
    assert detector.settled_mv(20) == pytest.approx(3.0 * 12.5)
    with pytest.raises(ValueError, match="rise"):
        detector.balance()
