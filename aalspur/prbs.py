# ==============================================================================
# prbs.py  PRBS7 and PRBS15 sequences and word packing
# ==============================================================================

import numpy as np

# ------------------------------------------------------------------------------
# Polynomials
# ------------------------------------------------------------------------------

PERIODS = {
    7:  127,
    15: 32767,
}


def _check_order(order):
    if order not in PERIODS:
        raise ValueError(f"PRBS order must be 7 or 15, not {order!r}")


def period(order):
    _check_order(order)
    return PERIODS[order]


def default_seed(order):
    _check_order(order)
    return (1 << order) - 1


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

def bits(order, count, seed=None):
    """Fibonacci LFSR for x^N + x^(N-1) + 1, sending the state MSB first.

    Each step sends state[N-1], then shifts left and enters
    state[N-1] XOR state[N-2] at bit 0.
    """
    _check_order(order)
    mask = (1 << order) - 1
    state = default_seed(order) if seed is None else int(seed)
    if state <= 0 or state > mask:
        raise ValueError(f"PRBS{order} seed must be in 1..{mask}, not {seed!r}")
    count = int(count)
    if count < 0:
        raise ValueError(f"bit count must not be negative, not {count}")

    out = np.empty(count, dtype=np.uint8)
    top = order - 1
    for index in range(count):
        msb = (state >> top) & 1
        feedback = msb ^ ((state >> (top - 1)) & 1)
        out[index] = msb
        state = ((state << 1) | feedback) & mask
    return out


# ------------------------------------------------------------------------------
# Word packing
# ------------------------------------------------------------------------------

def words(stream, width):
    """Pack bits into words, bit 0 of each word being the earliest bit."""
    width = int(width)
    if not 1 <= width <= 64:
        raise ValueError(f"word width must be 1 to 64, not {width}")
    stream = np.asarray(stream)
    if stream.ndim != 1:
        raise ValueError("bit stream must be one-dimensional")
    if stream.size % width:
        raise ValueError(f"{stream.size} bits do not fill whole {width}-bit words")
    if np.any((stream != 0) & (stream != 1)):
        raise ValueError("bit stream holds values other than 0 and 1")

    groups = stream.astype(np.uint64).reshape(-1, width)
    weights = np.left_shift(np.uint64(1), np.arange(width, dtype=np.uint64))
    return (groups * weights).sum(axis=1, dtype=np.uint64)
