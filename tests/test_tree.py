# ==============================================================================
# test_tree.py  Serialiser order, bit grid and edge timing tests
# ==============================================================================

import numpy as np
import pytest

from aalspur import prbs, tree

UI    = 400e-12
VDD   = 1.2
WORDS = prbs.bits(15, 16 * 16).reshape(16, 16).astype(int)


# ------------------------------------------------------------------------------
# Waveform builders
# ------------------------------------------------------------------------------

def nrz(bits, ui=UI, start=0.0, edge=40e-12, high=VDD):
    """Rail-to-rail NRZ whose crossings of high / 2 sit exactly on the bit boundaries."""
    bits = np.asarray(bits, dtype=float)
    times = [start - ui]
    values = [bits[0] * high]
    for k in range(1, bits.size):
        if bits[k] != bits[k - 1]:
            centre = start + k * ui
            times += [centre - edge / 2, centre + edge / 2]
            values += [bits[k - 1] * high, bits[k] * high]
    times.append(start + bits.size * ui)
    values.append(bits[-1] * high)
    return np.array(times), np.array(values)


def stream(words):
    return np.asarray(words).reshape(-1)


# ------------------------------------------------------------------------------
# Crossings and bit grid
# ------------------------------------------------------------------------------

def test_crossings_are_interpolated_and_split_by_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    rising, falling = tree.crossings(t, v, 0.25)
    assert rising == pytest.approx([0.25])
    assert falling == pytest.approx([2.75])
    rising, falling = tree.crossings(t, v, 0.25, start=1.0)
    assert rising.size == 0 and falling == pytest.approx([2.75])


@pytest.mark.parametrize("phase", [0.0, 0.1, 0.37, 0.9])
def test_decide_finds_grid_and_bits(phase):
    bits = stream(WORDS[:8])
    t, v = nrz(bits, start=phase * UI)
    bit_start, decisions = tree.decide(t, v, UI, VDD / 2, 2 * UI, (bits.size - 2) * UI)
    first = int(round((bit_start[0] - phase * UI) / UI))
    assert bit_start[0] == pytest.approx((first + phase) * UI, abs=1e-15)
    assert np.array_equal(decisions, bits[first:first + decisions.size])


def test_decide_refuses_twice_the_bit_time():
    bits = stream(WORDS[:8])
    t, v = nrz(bits)
    with pytest.raises(tree.TreeError, match="no bit grid"):
        tree.decide(t, v, 2 * UI, VDD / 2, 2 * UI, (bits.size - 2) * UI)


@pytest.mark.parametrize("change", ["time_back", "nan", "flat", "short_span"])
def test_decide_refuses_garbled_input(change):
    bits = stream(WORDS[:8])
    t, v = nrz(bits)
    start, stop = 2 * UI, (bits.size - 2) * UI
    if change == "time_back":
        t[5], t[6] = t[6], t[5]
    elif change == "nan":
        v[7] = np.nan
    elif change == "flat":
        v = np.zeros_like(v)
    else:
        stop = start + 20 * UI
    with pytest.raises(tree.TreeError):
        tree.decide(t, v, UI, VDD / 2, start, stop)


# ------------------------------------------------------------------------------
# Bit order
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("start", [0, 5, 16, 23, 48, 61])
def test_order_straight_with_offset(start):
    decisions = stream(WORDS)[start:start + 100]
    result = tree.order(decisions, WORDS)
    assert tree.straight(result)
    assert result["errors"] == 0
    assert result["offset"] == -start
    assert result["first_word"] == -(-start // 16)
    assert result["frames"] == (start + 100) // 16 - result["first_word"]


def test_order_names_a_swapped_pair():
    # Codes 0x53 + 13 i over eight words give every bit position its own column
    codes = (0x53 + 13 * np.arange(16)) % 256
    words = ((codes[None, :] >> np.arange(8)[:, None]) & 1).astype(int)
    assert len({tuple(column) for column in words.T}) == 16
    swapped = words[:, [1, 0] + list(range(2, 16))]
    result = tree.order(stream(swapped), words)
    assert not tree.straight(result)
    assert list(result["slots"][:3]) == [1, 0, 2]
    assert result["offset"] == 0


def test_order_one_wrong_bit_is_not_straight():
    decisions = stream(WORDS[2:8]).copy()
    decisions[37] ^= 1
    result = tree.order(decisions, WORDS)
    assert not tree.straight(result)
    assert result["errors"] == 1
    assert result["slots"][37 % 16] == -1


def test_order_bits_in_reverse_are_not_straight():
    decisions = stream(WORDS[2:8, ::-1])
    try:
        result = tree.order(decisions, WORDS)
    except tree.TreeError:
        return
    assert not tree.straight(result)


@pytest.mark.parametrize("decisions", [np.zeros(96, dtype=int), 1 - stream(WORDS[2:8])])
def test_order_stuck_or_inverted_is_not_straight(decisions):
    try:
        result = tree.order(decisions, WORDS)
    except tree.TreeError:
        return
    assert not tree.straight(result)


@pytest.mark.parametrize("decisions, words", [
    (np.full(96, 2), WORDS),
    (np.zeros((6, 16), dtype=int), WORDS),
    (stream(WORDS[:6]), WORDS[:, :8]),
    (stream(WORDS[:6]), WORDS[:2]),
])
def test_order_refuses_garbled_input(decisions, words):
    with pytest.raises(tree.TreeError):
        tree.order(decisions, words)


def test_order_needs_enough_frames():
    with pytest.raises(tree.TreeError):
        tree.order(stream(WORDS[:3]), WORDS, min_frames=4)


# ------------------------------------------------------------------------------
# Edge timing
# ------------------------------------------------------------------------------

def test_shift_of_a_delay_cell():
    reference = np.arange(10) * 1.6e-9
    moved = reference + np.r_[np.full(5, 210e-12), np.full(5, 190e-12)]
    low, high = tree.shift(reference, moved[::-1], 800e-12)
    assert low == pytest.approx(190e-12)
    assert high == pytest.approx(210e-12)


def test_shift_beyond_one_period_is_refused():
    reference = np.arange(10) * 1.6e-9
    with pytest.raises(tree.TreeError, match="limit"):
        tree.shift(reference, reference + 900e-12, 800e-12)
    with pytest.raises(tree.TreeError, match="before every"):
        tree.shift(reference + 1e-9, reference, 800e-12)


@pytest.mark.parametrize("offset", [-12e-12, 0.0, 7e-12])
def test_drift_keeps_its_sign(offset):
    reference = np.arange(10) * 800e-12
    moved = reference[2:7] + offset
    low, high = tree.drift(reference, moved, 100e-12)
    assert low == pytest.approx(offset, abs=1e-18)
    assert high == pytest.approx(offset, abs=1e-18)


def test_drift_beyond_limit_is_refused():
    reference = np.arange(10) * 800e-12
    with pytest.raises(tree.TreeError, match="limit"):
        tree.drift(reference, reference + 150e-12, 100e-12)


def test_margins_from_closes_and_data():
    period = 800e-12
    closes = np.arange(20) * period
    data = np.r_[closes[1:15:2] + 150e-12, closes[2:16:3] + 170e-12]
    setup, hold = tree.margins(closes, data, period)
    assert setup == pytest.approx(period - 170e-12)
    assert hold == pytest.approx(150e-12)
    assert tree.margins(closes[::-1], data[::-1], period) == pytest.approx((setup, hold))

    # Swapped arguments time the closes from the data and read differently
    swapped = tree.margins(data, closes, period)
    assert swapped != pytest.approx((setup, hold))


def test_margins_skip_cycles_without_a_change():
    period = 800e-12
    closes = np.arange(20) * period
    data = closes[[3, 11]] + 300e-12
    setup, hold = tree.margins(closes, data, period)
    assert setup == pytest.approx(500e-12)
    assert hold == pytest.approx(300e-12)


@pytest.mark.parametrize("closes, data", [
    (np.array([1e-9]), np.array([1.2e-9, 2.2e-9])),
    (np.arange(5) * 800e-12, np.array([np.nan, 1e-9])),
    (np.arange(5) * 800e-12, np.arange(5) * 800e-12 + 5e-9),
])
def test_margins_refuse_garbled_input(closes, data):
    with pytest.raises(tree.TreeError):
        tree.margins(closes, data, 800e-12)
