# ==============================================================================
# test_prbs.py  PRBS generator and word packing tests
# ==============================================================================

import numpy as np
import pytest

from aalspur import prbs


# ------------------------------------------------------------------------------
# Periods
# ------------------------------------------------------------------------------

def _windows(stream, order):
    doubled = np.concatenate([stream, stream[:order - 1]])
    weights = 1 << np.arange(order - 1, -1, -1)
    return {int(np.dot(doubled[i:i + order], weights)) for i in range(stream.size)}


def test_prbs7_period_and_balance():
    stream = prbs.bits(7, 3 * 127)
    assert prbs.period(7) == 127
    assert int(stream[:127].sum()) == 64
    assert np.array_equal(stream[:127], stream[127:254])
    assert np.array_equal(stream[:127], stream[254:])

    # Every non-zero 7-bit state once per period, so no shorter period
    assert _windows(stream[:127], 7) == set(range(1, 128))


def test_prbs15_period():
    stream = prbs.bits(15, 2 * 32767)
    assert prbs.period(15) == 32767
    assert int(stream[:32767].sum()) == 16384
    assert np.array_equal(stream[:32767], stream[32767:])
    assert len(_windows(stream[:32767], 15)) == 32767


# ------------------------------------------------------------------------------
# Known sequences
# ------------------------------------------------------------------------------

def test_prbs7_first_bits_default_seed():
    expected = "1111111000000100000110000101000111100100"
    assert "".join(map(str, prbs.bits(7, 40))) == expected
    assert prbs.bits(7, 40).dtype == np.uint8


def test_prbs15_first_bits_default_seed():
    expected = "1" * 15 + "0" * 14 + "1" + "0" * 10
    assert "".join(map(str, prbs.bits(15, 40))) == expected


def test_recurrence_follows_polynomial():
    # Output MSB first with feedback from the top two bits gives
    # b[n + N] = b[n] xor b[n + 1]
    for order in (7, 15):
        stream = prbs.bits(order, 500, seed=0b1010011)
        assert np.array_equal(stream[order:], stream[:-order] ^ stream[1:-order + 1])


def test_seed_sets_first_bits():
    assert "".join(map(str, prbs.bits(7, 7, seed=0b1000001))) == "1000001"
    assert "".join(map(str, prbs.bits(7, 7, seed=0b0000001))) == "0000001"


@pytest.mark.parametrize("order, seed", [(7, 0), (15, 0), (7, 128), (7, -1)])
def test_bad_seed_raises(order, seed):
    with pytest.raises(ValueError):
        prbs.bits(order, 10, seed=seed)


def test_bad_order_raises():
    with pytest.raises(ValueError):
        prbs.bits(9, 10)
    with pytest.raises(ValueError):
        prbs.period(31)


# ------------------------------------------------------------------------------
# Word packing
# ------------------------------------------------------------------------------

def test_words_bit0_is_earliest():
    stream = np.zeros(32, dtype=np.uint8)
    stream[0] = 1
    stream[17] = 1
    stream[31] = 1
    assert prbs.words(stream, 16).tolist() == [0x0001, 0x8002]


def test_words_of_prbs7():
    assert prbs.words(prbs.bits(7, 32), 16).tolist() == [0x207F, 0x8A18]


def test_words_round_trip():
    stream = prbs.bits(15, 64 * 5)
    packed = prbs.words(stream, 64)
    unpacked = ((packed[:, None] >> np.arange(64, dtype=np.uint64)) & np.uint64(1)).ravel()
    assert np.array_equal(unpacked.astype(np.uint8), stream)


@pytest.mark.parametrize("stream, width", [
    (np.ones(15, dtype=np.uint8), 16),
    (np.array([0, 1, 2, 0]), 2),
    (np.ones(4, dtype=np.uint8), 0),
])
def test_words_bad_input_raises(stream, width):
    with pytest.raises(ValueError):
        prbs.words(stream, width)
