# ==============================================================================
# test_clock.py  High-time, code-table and ripple measurement tests
# ==============================================================================

import numpy as np
import pytest

from aalspur import clock

PERIOD = 800e-12
VDD    = 1.2
LEVEL  = VDD / 2


# ------------------------------------------------------------------------------
# Waveform builders
# ------------------------------------------------------------------------------

def square(high, periods=8, edge=40e-12, delay=100e-12, period=PERIOD, vdd=VDD):
    """Trapezoid clock whose half-level high time is exactly high."""
    times, values = [0.0], [0.0]
    for index in range(periods):
        rise = delay + index * period
        fall = rise + high
        times += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        values += [0.0, vdd, vdd, 0.0]
    times.append(delay + periods * period)
    values.append(0.0)
    return np.array(times), np.array(values)


def on_grid(t, v, step=1e-12):
    grid = np.arange(t[0], t[-1], step)
    return grid, np.interp(grid, t, v)


# ------------------------------------------------------------------------------
# Edges and high times
# ------------------------------------------------------------------------------

def test_crossings_of_a_ramp():
    t = np.array([0.0, 1e-9, 2e-9])
    v = np.array([0.0, 1.0, 0.0])
    assert clock.crossings(t, v, 0.25, rising=True) == pytest.approx([0.25e-9])
    assert clock.crossings(t, v, 0.25, rising=False) == pytest.approx([1.75e-9])


def test_high_time_error_of_a_46_percent_clock():
    t, v = on_grid(*square(368e-12))
    assert clock.high_time_error(t, v, LEVEL, PERIOD, 4) == pytest.approx(-32e-12, abs=1e-14)


def test_inverted_clock_changes_sign():
    t, v = on_grid(*square(368e-12))
    assert clock.high_time_error(t, VDD - v, LEVEL, PERIOD, 4) == pytest.approx(32e-12, abs=1e-14)


def test_sum_of_true_and_complement():
    t, ck = on_grid(*square(410e-12))
    ckb = np.interp(t, *square(407e-12, delay=100e-12 + 410e-12))
    assert clock.sum_error(t, ck, ckb, LEVEL, PERIOD, 4) == pytest.approx(17e-12, abs=1e-14)


def test_period_twice_the_expected_fails():
    t, v = on_grid(*square(800e-12, period=1600e-12, periods=5))
    with pytest.raises(clock.ClockError, match="period"):
        clock.high_time_error(t, v, LEVEL, PERIOD, 2)


def test_too_few_pulses_fail():
    t, v = on_grid(*square(400e-12, periods=2))
    with pytest.raises(clock.ClockError, match="complete high pulses"):
        clock.high_time_error(t, v, LEVEL, PERIOD, 4)


def test_stuck_clock_fails():
    t = np.linspace(0, 5e-9, 501)
    with pytest.raises(clock.ClockError):
        clock.high_time_error(t, np.full_like(t, VDD), LEVEL, PERIOD, 2)


@pytest.mark.parametrize("t, v", [
    (np.array([0.0, 1e-9, 1e-9, 2e-9]), np.array([0.0, 1.0, 1.0, 0.0])),
    (np.array([0.0, 2e-9, 1e-9]), np.array([0.0, 1.0, 0.0])),
    (np.array([0.0, 1e-9, 2e-9]), np.array([0.0, np.nan, 0.0])),
    (np.array([0.0, 1e-9]), np.array([0.0, 1.0, 0.0])),
])
def test_garbled_waveforms_fail(t, v):
    with pytest.raises(clock.ClockError):
        clock.crossings(t, v, 0.5, rising=True)


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def test_read_clocks(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" 0.0 0.0 1.2\n 1e-12 0.1 1.1\n 2e-12 0.2 1.0\n")
    t, ck, ckb = clock.read_clocks(path, 2)
    assert t == pytest.approx([0.0, 1e-12, 2e-12])
    assert ck == pytest.approx([0.0, 0.1, 0.2])
    assert ckb == pytest.approx([1.2, 1.1, 1.0])


@pytest.mark.parametrize("text", [
    "",
    " 0.0 0.0\n 1e-12 0.1\n",
    " 0.0 0.0 1.2\n 1e-12 0.1 1.l\n",
    " 0.0 0.0 1.2\n 1e-12 nan 1.1\n",
    " 1e-12 0.0 1.2\n 0.0 0.1 1.1\n",
])
def test_garbled_files_fail(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(clock.ClockError):
        clock.read_clocks(path, 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(clock.ClockError, match="no such"):
        clock.read_clocks(tmp_path / "absent.txt", 2)


# ------------------------------------------------------------------------------
# Code tables
# ------------------------------------------------------------------------------

def table():
    """Coarse steps of 15 ps below code 8 and above 24, fine steps of 2 ps between."""
    steps = [15e-12] * 8 + [2e-12] * 16 + [8e-12] * 7
    return np.concatenate([[0.0], np.cumsum(steps)]) - 140e-12


def test_steps_of_a_known_table():
    assert clock.steps(table()).max() == pytest.approx(15e-12)
    assert clock.steps(table()).min() == pytest.approx(2e-12)


def test_falling_table_fails():
    errors = table()
    errors[12], errors[13] = errors[13], errors[12]
    with pytest.raises(clock.ClockError, match="does not rise from code 12"):
        clock.steps(errors)


@pytest.mark.parametrize("errors", [np.zeros(31), np.zeros((32, 2)), np.full(32, np.nan)])
def test_malformed_tables_fail(errors):
    with pytest.raises(clock.ClockError):
        clock.steps(errors)


def test_best_code_either_side():
    errors = table()
    code, error = clock.best_code(errors + 13.5e-12)
    assert (code, error) == (11, pytest.approx(-0.5e-12))
    code, error = clock.best_code(errors + 12.5e-12)
    assert (code, error) == (12, pytest.approx(0.5e-12))


def test_balance_in_the_fine_and_the_coarse_band():
    code, step = clock.balance(table() - 5e-12)
    assert (code, step) == (20, pytest.approx(2e-12))
    code, step = clock.balance(table() + 30e-12)
    assert (code, step) == (7, pytest.approx(15e-12))


def test_window_balance():
    errors = table() - 5e-12
    window = {code: errors[code] for code in range(18, 23)}
    assert clock.window_balance(window) == (20, pytest.approx(2e-12))


def test_window_without_a_sign_change_fails():
    errors = table() - 5e-12
    with pytest.raises(clock.ClockError, match="no balance"):
        clock.window_balance({code: errors[code] for code in range(14, 19)})


def test_falling_window_fails():
    errors = table() - 5e-12
    window = {code: -errors[code] for code in range(18, 23)}
    with pytest.raises(clock.ClockError, match="do not rise"):
        clock.window_balance(window)


def test_window_with_a_gap_at_the_sign_change_fails():
    errors = table() - 5e-12
    with pytest.raises(clock.ClockError, match="no balance"):
        clock.window_balance({18: errors[18], 19: errors[19], 20: errors[20], 22: errors[22]})


def test_balance_off_either_end():
    assert clock.balance(table() + 1) is None
    assert clock.balance(table() - 1) is None


# ------------------------------------------------------------------------------
# Search windows
# ------------------------------------------------------------------------------

def search(errors, predicted):
    """Runs the window search on a known table, returning the codes read."""
    window = clock.first_window(predicted)
    while window is not None:
        measured = {code: errors[code] for code in range(window[0], window[1] + 1)}
        window = clock.wider_window(measured, *window)
        last = measured
    return last


def test_first_window_at_the_predicted_zero():
    assert clock.first_window(table() - 5e-12) == (20, 21)
    assert clock.first_window(table() + 30e-12) == (7, 8)


def test_first_window_off_either_end():
    assert clock.first_window(table() + 1) == (0, 1)
    assert clock.first_window(table() - 1) == (30, 31)


def test_exact_guide_needs_two_codes():
    errors = table() - 5e-12
    found = search(errors, errors)
    assert sorted(found) == [20, 21]
    assert clock.best_code(errors)[0] in found


@pytest.mark.parametrize("guide_shift", [-40e-12, -9e-12, 6e-12, 45e-12])
def test_wrong_guide_still_reaches_the_best_code(guide_shift):
    errors = table() - 5e-12
    found = search(errors, errors + guide_shift)
    best, _ = clock.best_code(errors)
    assert min(found, key=lambda code: abs(found[code])) == best
    assert clock.window_balance(found) == (20, pytest.approx(2e-12))


def test_search_stops_at_the_ends():
    errors = table()
    assert sorted(search(errors + 1, errors + 1)) == [0, 1]
    assert min(search(errors + 1, errors)) == 0
    assert max(search(errors - 1, errors)) == clock.CODES - 1


def test_widening_by_one_code_each_way():
    errors = dict(enumerate(table() - 5e-12))
    assert clock.wider_window({code: errors[code] for code in (21, 22)}, 21, 22) == (20, 22)
    assert clock.wider_window({code: errors[code] for code in (18, 19)}, 18, 19) == (18, 20)
    assert clock.wider_window({code: errors[code] for code in (20, 21)}, 20, 21) is None


@pytest.mark.parametrize("window", [(5, 5), (-1, 1), (30, 32), (6, 4)])
def test_bad_windows_fail(window):
    errors = dict(enumerate(table()))
    with pytest.raises(clock.ClockError, match="does not lie"):
        clock.wider_window(errors, *window)


def test_unmeasured_code_in_the_window_fails():
    errors = dict(enumerate(table()))
    del errors[12]
    with pytest.raises(clock.ClockError, match="not measured"):
        clock.wider_window(errors, 11, 13)


def test_garbled_window_fails():
    errors = dict(enumerate(table()))
    errors[12] = float("nan")
    with pytest.raises(clock.ClockError, match="non-finite"):
        clock.wider_window(errors, 11, 13)


# ------------------------------------------------------------------------------
# Detector ripple
# ------------------------------------------------------------------------------

def test_sampled_ripple_of_a_known_wave():
    t = np.linspace(0, 40e-9, 400001)
    ripple = 2e-3 * np.sin(2 * np.pi * t / PERIOD)
    drift = 5e-3 + 1e5 * t
    samples = 12.8e-9 * np.arange(1, 3) + PERIOD / 4
    result = clock.sampled_ripple(t, drift + ripple, samples, PERIOD, VDD)
    expected = 2e-3 * PERIOD / (2 * VDD)
    assert result == pytest.approx([expected, expected], rel=1e-3)


def test_sampled_ripple_sign_follows_phase():
    t = np.linspace(0, 20e-9, 200001)
    wave = 2e-3 * np.sin(2 * np.pi * t / PERIOD)
    result = clock.sampled_ripple(t, wave, [8e-9 + 3 * PERIOD / 4], PERIOD, VDD)
    assert result[0] == pytest.approx(-2e-3 * PERIOD / (2 * VDD), rel=1e-3)


def test_sample_at_the_end_fails():
    t = np.linspace(0, 20e-9, 2001)
    with pytest.raises(clock.ClockError, match="half a period"):
        clock.sampled_ripple(t, np.zeros_like(t), [19.9e-9], PERIOD, VDD)
