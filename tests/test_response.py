# ==============================================================================
# test_response.py  Block-run measurement tests on known waveforms
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from aalspur import response
from aalspur.response import ResponseError

CASES = Path(__file__).parent / "cases"

UI = 400e-12
DT = 2e-12


def emphasis_shape(t, level=0.1, tau=300e-12, delay=100e-12):
    """A step that settles exponentially after its own delay."""
    return np.where(t > delay, level * (1 - np.exp(-(t - delay) / tau)), 0.0)


def window_pulse(t, opening, closing, **shape):
    return emphasis_shape(t - opening, **shape) - emphasis_shape(t - closing, **shape)


# ------------------------------------------------------------------------------
# Crossings and gate edges
# ------------------------------------------------------------------------------

def test_crossings_of_a_ramp():
    t = np.linspace(0, 1e-9, 101)
    v = np.interp(t, [0, 300e-12, 400e-12, 700e-12, 800e-12, 1e-9], [0, 0, 1.2, 1.2, 0, 0])
    assert response.crossings(t, v, 0.6, rising=True) == pytest.approx([350e-12], abs=1e-15)
    assert response.crossings(t, v, 0.6, rising=False) == pytest.approx([750e-12], abs=1e-15)
    assert response.crossings(t, v, 0.3, rising=True) == pytest.approx([325e-12], abs=1e-15)


def test_first_crossing_needs_one_after_the_time():
    t = np.linspace(0, 1e-9, 101)
    v = np.where(t > 500e-12, 1.0, 0.0)
    with pytest.raises(ResponseError, match="no rising crossing"):
        response.first_crossing(t, v, 0.5, rising=True, after=600e-12)
    with pytest.raises(ResponseError, match="no falling crossing"):
        response.first_crossing(t, v, 0.5, rising=False, after=0.0)


def test_gate_edge_takes_the_mean_of_the_pair():
    t = np.arange(0, 2e-9, 1e-12)
    # P gate falls at 500 ps and rises at 1200 ps, N gate rises at 540 ps and falls at 1160 ps
    p_gate = np.interp(t, [0, 490e-12, 510e-12, 1190e-12, 1210e-12, 2e-9], [1.2, 1.2, 0, 0, 1.2, 1.2])
    n_gate = np.interp(t, [0, 530e-12, 550e-12, 1150e-12, 1170e-12, 2e-9], [0, 0, 1.2, 1.2, 0, 0])
    opening = response.gate_edge(t, p_gate, n_gate, 0.6, 0.0, opening=True)
    closing = response.gate_edge(t, p_gate, n_gate, 0.6, 0.0, opening=False)
    assert opening == pytest.approx(520e-12, abs=0.01e-12)
    assert closing == pytest.approx(1180e-12, abs=0.01e-12)


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def test_step_removes_the_quiet_level():
    t = np.arange(0, 4e-9, 5e-12)
    v = -0.12 + 0.25 * (t > 1e-9) * (1 - np.exp(-(t - 1e-9) / 200e-12))
    values = response.step(t, v, 1e-9, DT, 1000, quiet=(0.0, 1e-9))
    assert values[0] == pytest.approx(0.0, abs=1e-6)
    assert values[-1] == pytest.approx(0.25 * (1 - np.exp(-10)), rel=1e-3)


def test_step_fails_outside_the_run_and_on_a_late_quiet_span():
    t = np.arange(0, 2e-9, 5e-12)
    v = np.zeros_like(t)
    with pytest.raises(ResponseError, match="leaves the run"):
        response.step(t, v, 1e-9, DT, 1000, quiet=(0.0, 1e-9))
    with pytest.raises(ResponseError, match="quiet span"):
        response.step(t, v, 1e-9, DT, 10, quiet=(0.0, 1.5e-9))


def test_settled_change_of_an_exponential():
    t = DT * np.arange(20000)
    settled = 0.3 * (1 - np.exp(-t / 1e-9))
    assert response.settled_change(settled, DT, UI) < 1e-6
    slow = 0.3 * (1 - np.exp(-t / 20e-9))
    change = response.settled_change(slow, DT, UI)
    expected = (np.exp(-(t[-1] - 3.2e-9) / 20e-9) - np.exp(-t[-1] / 20e-9)) / (1 - np.exp(-t[-1] / 20e-9))
    assert change == pytest.approx(expected, rel=0.01)
    with pytest.raises(ResponseError, match="moves"):
        response.check_settled(slow, DT, UI, "slow step")


def test_settled_change_with_a_scale_for_crosstalk():
    t = DT * np.arange(20000)
    crosstalk = 0.01 * np.exp(-t / 1e-9) * np.sin(t / 200e-12)
    with pytest.raises(ResponseError, match="no level"):
        response.settled_change(np.zeros(20000), DT, UI)
    assert response.settled_change(crosstalk, DT, UI, scale=0.01) < 1e-6


# ------------------------------------------------------------------------------
# Emphasis step by telescoping
# ------------------------------------------------------------------------------

def test_telescoping_recovers_the_step():
    t = DT * np.arange(6000)
    opening, closing = 430e-12, 810e-12
    pulse = window_pulse(t, opening, closing)
    values = response.emphasis_step(pulse, DT, opening, closing, 5000)
    expected = emphasis_shape(DT * np.arange(5000))
    assert np.max(np.abs(values - expected)) < 2e-4
    assert values[-1] == pytest.approx(0.1, rel=1e-3)


def test_telescoping_with_a_wrong_window_misses_the_level():
    t = DT * np.arange(6000)
    pulse = window_pulse(t, 430e-12, 810e-12)
    values = response.emphasis_step(pulse, DT, 430e-12, 430e-12 + 2 * 380e-12, 5000)
    assert values[-380:].mean() == pytest.approx(0.05, rel=0.02)


def test_telescoping_fails_on_a_short_window_or_pulse():
    pulse = window_pulse(DT * np.arange(6000), 430e-12, 810e-12)
    with pytest.raises(ResponseError, match="too short"):
        response.emphasis_step(pulse, DT, 430e-12, 432e-12, 5000)
    with pytest.raises(ResponseError, match="too short"):
        response.emphasis_step(pulse, DT, 810e-12, 430e-12, 5000)
    with pytest.raises(ResponseError, match="ends before"):
        response.emphasis_step(pulse, DT, 430e-12, 810e-12, 6000)
    with pytest.raises(ResponseError, match="finite"):
        response.emphasis_step(np.full(6000, np.nan), DT, 430e-12, 810e-12, 5000)


# ------------------------------------------------------------------------------
# Effective window
# ------------------------------------------------------------------------------

def test_window_offset_from_two_windows():
    t = DT * np.arange(20000)
    opening = 430e-12
    offset = -90e-12
    gates = (810e-12, 710e-12)
    pulses = [window_pulse(t, opening, closing + offset) for closing in gates]
    areas = [response.pulse_area(pulse, DT, UI) for pulse in pulses]
    assert areas[0] == pytest.approx(0.1 * (380e-12 - 90e-12), rel=1e-3)
    found, level = response.window_offset(areas, [closing - opening for closing in gates])
    assert found == pytest.approx(offset, abs=0.5e-12)
    assert level == pytest.approx(0.1, rel=1e-3)


def test_window_offset_needs_the_longer_window_first():
    with pytest.raises(ResponseError, match="longer"):
        response.window_offset([2e-11, 3e-11], [280e-12, 380e-12])
    with pytest.raises(ResponseError, match="no more charge"):
        response.window_offset([2e-11, 3e-11], [380e-12, 280e-12])


def test_smooth_tail_removes_ripple_of_one_window():
    t = DT * np.arange(20000)
    width = 380e-12
    settling = 0.1 * (1 - np.exp(-t / 5e-9))
    ripple = 0.003 * np.sin(2 * np.pi * t / width)
    smoothed = response.smooth_tail(settling + ripple, DT, width, 4e-9, 0.8e-9)
    late = t > 5e-9
    assert np.max(np.abs(smoothed - settling)[late & (t < t[-1] - width)]) < 2e-4
    early = t < 4e-9
    assert np.array_equal(smoothed[early], (settling + ripple)[early])


def test_smooth_tail_holds_the_level_to_the_end():
    t = DT * np.arange(20000)
    width = 380e-12
    ripple = 0.003 * np.sin(2 * np.pi * t / width)
    smoothed = response.smooth_tail(0.1 + ripple, DT, width, 4e-9, 0.8e-9)
    assert np.max(np.abs(smoothed[t > 5e-9] - 0.1)) < 2e-5
    with pytest.raises(ResponseError, match="one window after"):
        response.smooth_tail(0.1 + ripple, DT, width, 100e-12, 0.8e-9)


def test_settled_level_removed_before_telescoping():
    t = DT * np.arange(20000)
    opening, closing = 430e-12, 810e-12
    pulse = window_pulse(t, opening, closing)
    shifted = pulse + np.where(t > 600e-12, -4e-5, 0.0)
    corrected = response.without_settled_level(shifted, DT, UI)
    assert np.max(np.abs(corrected - pulse)) < 4.1e-5
    assert corrected[-3200:].mean() == pytest.approx(0.0, abs=1e-9)
    drifting = response.emphasis_step(shifted, DT, opening, closing, 19000)
    kept = response.emphasis_step(corrected, DT, opening, closing, 19000)
    assert abs(drifting[-1] - 0.1) > 3e-3
    assert kept[-1] == pytest.approx(0.1, rel=1e-3)
    with pytest.raises(ResponseError, match="zero"):
        response.without_settled_level(np.zeros(20000), DT, UI)


# ------------------------------------------------------------------------------
# Alternate bit widths
# ------------------------------------------------------------------------------

def alternating(high, low, bits=20, edge=30e-12):
    times, values, now, level = [0.0], [0.0], 200e-12, 0.0
    for index in range(bits):
        width = high if index % 2 == 0 else low
        target = 1.2 if index % 2 == 0 else 0.0
        times += [now - edge / 2, now + edge / 2]
        values += [level, target]
        level, now = target, now + width
    times.append(now + 100e-12)
    values.append(level)
    t = np.arange(0, times[-1], 1e-12)
    return t, np.interp(t, times, values)


def test_slot_bits_read_each_slot_at_its_middle():
    t, v = alternating(410e-12, 390e-12)
    bits = response.slot_bits(t, v, 0.6, 200e-12, 400e-12, 10e-12)
    assert list(bits[:6]) == [1, 0, 1, 0, 1, 0]
    # Read from the second slot on, the same waveform starts low
    bits = response.slot_bits(t, v, 0.6, 610e-12, 400e-12, -10e-12)
    assert list(bits[:4]) == [0, 1, 0, 1]


def test_slot_bits_fail_on_bad_slots():
    t, v = alternating(410e-12, 390e-12)
    with pytest.raises(ResponseError, match="slot"):
        response.slot_bits(t, v, 0.6, 200e-12, 400e-12, 150e-12)
    with pytest.raises(ResponseError, match="slots"):
        response.slot_bits(t, v, 0.6, t[-1] - 500e-12, 400e-12, 0.0)
    with pytest.raises(ResponseError):
        response.slot_bits(t, v * np.nan, 0.6, 200e-12, 400e-12, 0.0)


def test_slot_edges_take_each_crossing():
    t, v = alternating(410e-12, 390e-12)
    bits, starts = response.slot_edges(t, v, 0.6, 200e-12, 400e-12, 0.0)
    assert list(bits[:4]) == [1, 0, 1, 0]
    # Slot 0 has no bit before it, the later edges sit on the 410 and 390 ps rhythm
    assert starts[0] == pytest.approx(200e-12)
    assert starts[1] == pytest.approx(starts[0] + 410e-12, abs=1e-13)
    assert starts[2] == pytest.approx(starts[1] + 390e-12, abs=1e-13)


def test_slot_edges_keep_the_slot_start_without_an_edge():
    t = np.arange(0, 4e-9, 1e-12)
    v = np.where((t > 1.2e-9) & (t < 2.4e-9), 1.2, 0.0)
    bits, starts = response.slot_edges(t, v, 0.6, 0.0, 400e-12, 0.0)
    assert list(bits[:8]) == [0, 0, 0, 1, 1, 1, 0, 0]
    assert starts[4] == pytest.approx(1.6e-9)
    assert starts[3] == pytest.approx(1.2e-9, abs=2e-12)


def crossings_at(times, span=6e-9):
    """A 0-1.2 V waveform that toggles at the given times, 20 ps edges."""
    t = np.arange(0, span, 1e-12)
    levels = np.zeros_like(t)
    for index, when in enumerate(times):
        levels += np.clip((t - when) / 20e-12 + 0.5, 0, 1) * (1 if index % 2 == 0 else -1)
    return t, 1.2 * levels


@pytest.mark.parametrize("origin", [123e-12, 5e-12, 395e-12])
def test_slot_origin_is_the_mean_crossing(origin):
    offsets = np.array([-12e-12, 8e-12, 4e-12, -6e-12, 10e-12, -4e-12, 0.0, 0.0])
    times = 0.8e-9 + origin + np.array([0, 1, 3, 4, 6, 9, 10, 12]) * 400e-12 + offsets
    t, v = crossings_at(times)
    assert response.slot_origin(t, v, 0.6, 0.5e-9, 400e-12) == pytest.approx(origin, abs=0.3e-12)


def test_slot_origin_fails_off_grid_or_short():
    times = 1e-9 + np.array([0, 1, 2, 3, 4, 5]) * 400e-12
    times[3] += 150e-12
    t, v = crossings_at(times)
    with pytest.raises(ResponseError, match="off the slot grid"):
        response.slot_origin(t, v, 0.6, 0.5e-9, 400e-12)
    with pytest.raises(ResponseError, match="crossings after"):
        response.slot_origin(t, v, 0.6, 2.6e-9, 400e-12)


def timed_bits(table, bits, first=200e-12):
    bits = np.array(bits)
    index = np.arange(bits.size)
    starts = first + index * 400e-12
    for k in np.flatnonzero(np.diff(bits)) + 1:
        starts[k] += table[k % 2, bits[k - 2], bits[k]]
    return bits, starts


# Entries [parity, bit k-2, bit k], all different so a swapped index shows
TABLE = np.array([[[1e-12, 2e-12], [3e-12, 4e-12]], [[-5e-12, 6e-12], [7e-12, -8e-12]]])
EVERY_HISTORY = [0, 0, 1, 0, 1, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 0, 0, 1, 0, 1]


def test_edge_timing_recovers_each_entry():
    bits, starts = timed_bits(TABLE, EVERY_HISTORY)
    table, counts, residuals = response.edge_timing(bits, starts, 200e-12, 400e-12, 2)
    assert np.allclose(table, TABLE, rtol=0, atol=1e-18)
    assert counts.sum() == residuals.size == np.count_nonzero(np.diff(bits)[1:])
    assert np.all(counts > 0)
    assert np.abs(residuals).max() < 1e-18

    # A later edge of one entry moved by 2 ps shifts that mean and leaves a residual
    last = np.flatnonzero(np.diff(bits)).max() + 1
    starts[last] += 2e-12
    table, counts, residuals = response.edge_timing(bits, starts, 200e-12, 400e-12, 2)
    key = (last % 2, bits[last - 2], bits[last])
    assert table[key] == pytest.approx(TABLE[key] + 2e-12 / counts[key])
    assert np.sqrt(np.mean(residuals ** 2)) > 0


def test_edge_timing_needs_every_history():
    bits, starts = timed_bits(TABLE, [0, 0, 1, 0, 1, 0, 1, 0, 1, 0])
    with pytest.raises(ResponseError, match="no edge of parity"):
        response.edge_timing(bits, starts, 200e-12, 400e-12, 2)
    bits, starts = timed_bits(TABLE, EVERY_HISTORY)
    with pytest.raises(ResponseError, match="bit k-2"):
        response.edge_timing(bits, starts, 200e-12, 400e-12, 1)
    with pytest.raises(ResponseError, match="one length"):
        response.edge_timing(bits, starts[:-1], 200e-12, 400e-12, 2)


# ------------------------------------------------------------------------------
# Waveform file
# ------------------------------------------------------------------------------

def test_read_wrdata_of_two_vectors(tmp_path):
    path = tmp_path / "two.txt"
    rows = [f" {k * 1e-12:.6e}  {0.1 * k:.6e}  {k * 1e-12:.6e}  {-0.2 * k:.6e}\n" for k in range(5)]
    path.write_text("".join(rows))
    t, (first, second) = response.read_wrdata(path, 2)
    assert t[-1] == pytest.approx(4e-12)
    assert first[-1] == pytest.approx(0.4)
    assert second[-1] == pytest.approx(-0.8)


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "missing or empty"),
    ("no_such_file.txt", "missing or empty"),
    ("garbled_line.txt", "garbled"),
    ("one_column.txt", "columns"),
    ("three_columns.txt", "garbled|columns"),
    ("time_backwards.txt", "does not increase"),
    ("time_repeated.txt", "does not increase"),
    ("not_a_number.txt", "non-finite"),
])
def test_read_wrdata_fails_on_bad_files(name, message):
    with pytest.raises(ResponseError, match=message):
        response.read_wrdata(CASES / name, 1)
