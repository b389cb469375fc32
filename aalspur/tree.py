# ==============================================================================
# tree.py  Serialiser bit order, bit grid and edge timing
# ==============================================================================

import numpy as np

WORD_BITS      = 16
MIN_FRAMES     = 4
MIN_CROSSINGS  = 8
PHASE_SPREAD   = 0.1


class TreeError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _wave(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size or t.size < 2:
        raise TreeError("time and voltage must be 1-D arrays of equal length, at least 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise TreeError("waveform holds non-finite values")
    if np.any(np.diff(t) <= 0):
        raise TreeError("time does not increase monotonically")
    return t, v


def _words(words):
    words = np.asarray(words)
    if words.ndim != 2 or words.shape[1] != WORD_BITS or words.shape[0] < MIN_FRAMES:
        raise TreeError(f"words must be an array of at least {MIN_FRAMES} rows of {WORD_BITS} bits")
    if np.any((words != 0) & (words != 1)):
        raise TreeError("words hold values other than 0 and 1")
    return words.astype(np.int64)


# ------------------------------------------------------------------------------
# Crossings and decisions
# ------------------------------------------------------------------------------

def crossings(t, v, level, start=None, stop=None):
    """Rising and falling crossing times of level, linearly interpolated."""
    t, v = _wave(t, v)
    above = v > level
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    times = t[index] + fraction * (t[index + 1] - t[index])
    rising = above[index + 1]
    keep = np.ones(times.size, dtype=bool)
    if start is not None:
        keep &= times >= start
    if stop is not None:
        keep &= times <= stop
    return times[keep & rising], times[keep & ~rising]


def decide(t, v, ui, level, start, stop):
    """Bit boundaries from the crossings after start, and the level at each bit centre.

    Returns the start time of every whole bit between start and stop and its
    decision. The boundary phase is the circular mean of the crossings modulo
    ui, and a spread of crossings beyond a tenth of a UI leaves no grid.
    """
    t, v = _wave(t, v)
    if not (np.isfinite(ui) and ui > 0):
        raise TreeError(f"unit interval must be positive, not {ui!r}")
    if not (t[0] <= start < stop <= t[-1]):
        raise TreeError(f"span {start!r} to {stop!r} lies outside the waveform")
    rising, falling = crossings(t, v, level, start, stop)
    edges = np.sort(np.concatenate([rising, falling]))
    if edges.size < MIN_CROSSINGS:
        raise TreeError(f"only {edges.size} crossings of {level} V between start and stop")

    angle = 2 * np.pi * ((edges - start) / ui)
    mean = np.exp(1j * angle).mean()
    spread = np.sqrt(-2 * np.log(max(abs(mean), 1e-12))) / (2 * np.pi)
    if spread > PHASE_SPREAD:
        raise TreeError(f"crossings spread over {spread:.2f} UI, no bit grid")
    phase = (np.angle(mean) / (2 * np.pi)) % 1.0

    first = start + phase * ui
    count = int(np.floor((stop - first) / ui))
    if count < 2 * WORD_BITS:
        raise TreeError(f"only {count} whole bits between start and stop")
    bit_start = first + ui * np.arange(count)
    decisions = (np.interp(bit_start + ui / 2, t, v) > level).astype(np.int64)
    return bit_start, decisions


# ------------------------------------------------------------------------------
# Bit order
# ------------------------------------------------------------------------------

def _frames(decisions, words, offset):
    """Launched words and received frames that overlap when word 0 starts at offset."""
    first = -(offset // WORD_BITS) if offset < 0 else 0
    last = min(words.shape[0], (decisions.size - offset) // WORD_BITS)
    if last - first < 1:
        return None, None, first
    rows = np.arange(first, last)
    index = offset + WORD_BITS * rows[:, None] + np.arange(WORD_BITS)[None, :]
    return decisions[index], words[first:last], first


def order(decisions, words, min_frames=MIN_FRAMES):
    """Which launched bit leaves in each slot of a word, and where word 0 starts.

    words[w, i] is bit i of word w as launched. Every offset of word 0 in the
    decisions is tried over the whole frames that overlap, at least
    min_frames, and the offset with the smallest share of bits out of order 0
    to 15 wins,
    then the one with the most slots identified. Each slot is identified by
    the bit position whose launched bits it alone matches in every frame; with
    no bit out of order every slot carries its own. A tie leaves no order.
    Returns slots (the bit position per slot, -1 where none or several
    match), offset, frames (the number compared), first_word and errors.
    """
    decisions = np.asarray(decisions)
    if decisions.ndim != 1 or np.any((decisions != 0) & (decisions != 1)):
        raise TreeError("decisions must be a 1-D array of 0 and 1")
    decisions = decisions.astype(np.int64)
    words = _words(words)
    if min_frames < 1:
        raise TreeError(f"at least one frame must be compared, not {min_frames}")

    best = None
    tied = False
    low = -WORD_BITS * (words.shape[0] - min_frames)
    high = decisions.size - WORD_BITS * min_frames
    for offset in range(low, high + 1):
        received, launched, first = _frames(decisions, words, offset)
        if received is None or received.shape[0] < min_frames:
            continue
        errors = int(np.count_nonzero(received != launched))
        if errors == 0:
            slots = np.arange(WORD_BITS)
        else:
            match = np.all(received[:, :, None] == launched[:, None, :], axis=0)
            counts = match.sum(axis=1)
            slots = np.where(counts == 1, match.argmax(axis=1), -1)
        score = int(np.count_nonzero(slots >= 0))
        rank = (-errors / received.size, score)
        if best is None or rank > best["rank"]:
            best = {"rank": rank, "slots": slots, "offset": offset,
                    "frames": received.shape[0], "first_word": first, "errors": errors}
            tied = False
        elif rank == best["rank"]:
            tied = True

    if best is None or best["rank"][1] == 0:
        raise TreeError("no slot of the received frames matches any launched bit position")
    if tied:
        raise TreeError(f"no unique word alignment: several offsets leave {best['errors']} bits "
                        f"out of order and {best['rank'][1]} slots identified")
    return {key: value for key, value in best.items() if key != "rank"}


def straight(result):
    """True when every compared bit left in its own slot, bit 0 first."""
    return bool(result["errors"] == 0 and np.array_equal(result["slots"], np.arange(WORD_BITS)))
# ------------------------------------------------------------------------------
# Edge timing
# ------------------------------------------------------------------------------

def _times(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise TreeError(f"{name} must be a 1-D array of finite times")
    return np.sort(values)


def _limit(limit):
    if not (np.isfinite(limit) and limit > 0):
        raise TreeError(f"limit must be positive, not {limit!r}")
    return float(limit)


def shift(reference, moved, limit):
    """Delay of each moved crossing after the last reference crossing before it.

    Both hold the crossing times of one direction, such as a delay cell's
    input and output. A moved crossing with no reference crossing within limit
    before it leaves no shift. Returns the smallest and largest delay.
    """
    reference = _times(reference, "reference")
    moved = _times(moved, "moved")
    limit = _limit(limit)
    if moved.size < 1:
        raise TreeError("no moved crossing")
    index = np.searchsorted(reference, moved, side="right") - 1
    if np.any(index < 0):
        raise TreeError("a moved crossing comes before every reference crossing")
    delays = moved - reference[index]
    if np.any(delays > limit):
        raise TreeError(f"a moved crossing lies {delays.max() * 1e12:.0f} ps after its reference, "
                        f"beyond the {limit * 1e12:.0f} ps limit")
    return float(delays.min()), float(delays.max())


def drift(reference, moved, limit):
    """Signed offset of each moved crossing from the nearest reference crossing.

    For the same net in two runs that differ by a small load. Returns the
    smallest and largest offset, which must lie within limit either way.
    """
    reference = _times(reference, "reference")
    moved = _times(moved, "moved")
    limit = _limit(limit)
    if moved.size < 1 or reference.size < 1:
        raise TreeError("no crossing to compare")
    index = np.clip(np.searchsorted(reference, moved), 1, max(reference.size - 1, 1))
    before = reference[index - 1]
    after = reference[np.minimum(index, reference.size - 1)]
    offsets = np.where(np.abs(moved - before) <= np.abs(moved - after), moved - before, moved - after)
    if np.any(np.abs(offsets) > limit):
        raise TreeError(f"a moved crossing lies {np.abs(offsets).max() * 1e12:.0f} ps from every "
                        f"reference crossing, beyond the {limit * 1e12:.0f} ps limit")
    return float(offsets.min()), float(offsets.max())


def margins(closes, data, period):
    """Time from the last data crossing to each close, and from a close to the next crossing.

    Closes are the rising edges of a stage's clock, data the crossings of its
    inputs in both directions. Gaps beyond one period (no data change in that
    cycle) are skipped. Returns the smallest of each.
    """
    closes = _times(closes, "closes")
    data = _times(data, "data")
    period = _limit(period)
    if closes.size < 2 or data.size < 2:
        raise TreeError("at least two closes and two data crossings are needed")

    index = np.searchsorted(data, closes, side="right") - 1
    valid = index >= 0
    before = closes[valid] - data[index[valid]]
    before = before[before <= period]

    index = np.searchsorted(closes, data, side="right") - 1
    valid = index >= 0
    after = data[valid] - closes[index[valid]]
    after = after[after <= period]

    if before.size < 1 or after.size < 1:
        raise TreeError("no data crossing within one period of a close")
    return float(before.min()), float(after.min())
