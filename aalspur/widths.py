# ==============================================================================
# widths.py  Alternate bit widths, comparator flip points, mismatch draws
# ==============================================================================

import re

import numpy as np

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

MIN_BITS       = 16
MIN_SWING_V    = 20e-3
WIDTH_RANGE_UI = (0.5, 1.5)
MIN_DECISIONS  = 4


class WidthError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _waveform(t, *columns):
    t = np.asarray(t, dtype=float)
    columns = [np.asarray(column, dtype=float) for column in columns]
    if t.ndim != 1 or t.size < 2 or any(c.ndim != 1 or c.size != t.size for c in columns):
        raise WidthError("time and signals must be 1-D arrays of equal length, at least 2")
    if not all(np.all(np.isfinite(array)) for array in [t] + columns):
        raise WidthError("waveform holds non-finite values")
    if np.any(np.diff(t) <= 0):
        raise WidthError("time does not increase monotonically")
    return [t] + columns


def _positive(name, value):
    value = float(value)
    if not (np.isfinite(value) and value > 0):
        raise WidthError(f"{name} must be positive, not {value!r}")
    return value


def _crossings(t, v, level):
    """Times and directions (+1 rising) at which v crosses level."""
    above = v >= level
    index = np.flatnonzero(above[:-1] != above[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    times = t[index] + fraction * (t[index + 1] - t[index])
    return times, np.where(above[index + 1], 1, -1)


# ------------------------------------------------------------------------------
# Bit widths of a 1010 pattern
# ------------------------------------------------------------------------------

def alternate_widths(t, v, ui, start, stop=None, min_bits=MIN_BITS, min_swing=MIN_SWING_V):
    """Mean widths of the high and the low bits of a 1010 waveform, s.

    Each edge is timed where v crosses the mid-level of the two bits beside
    it, read at their centres. A slow drift of the baseline, such as the
    channel's long tail after start-up, then moves no edge.
    """
    t, v = _waveform(t, v)
    ui = _positive("ui", ui)
    stop = t[-1] if stop is None else float(stop)
    if not (t[0] <= start < stop <= t[-1]):
        raise WidthError(f"window {start!r} to {stop!r} s lies outside the waveform "
                         f"({t[0]:.4g} to {t[-1]:.4g} s)")
    keep = (t >= start) & (t <= stop)
    t, v = t[keep], v[keep]
    if t.size < 2:
        raise WidthError("fewer than two samples in the window")
    swing = v.max() - v.min()
    if swing < min_swing:
        raise WidthError(f"swing {swing * 1e3:.3g} mV in the window, {min_swing * 1e3:.3g} mV needed")

    # Rough edges at the window's middle level
    rough, _ = _crossings(t, v, (v.max() + v.min()) / 2)
    if rough.size < 2:
        raise WidthError("fewer than two edges in the window")
    centres = (rough[:-1] + rough[1:]) / 2
    levels = np.interp(centres, t, v)

    # Edges at the local mid-level
    edges, directions = [], []
    for k in range(1, rough.size - 1):
        left, right = centres[k - 1], centres[k]
        inside = (t > left) & (t < right)
        segment_t = np.r_[left, t[inside], right]
        segment_v = np.r_[levels[k - 1], v[inside], levels[k]]
        found, direction = _crossings(segment_t, segment_v, (levels[k - 1] + levels[k]) / 2)
        if found.size != 1:
            raise WidthError(f"{found.size} crossings of the local mid-level near "
                             f"{rough[k]:.4g} s, one expected")
        edges.append(found[0])
        directions.append(direction[0])
    edges = np.array(edges)
    directions = np.array(directions)

    widths = np.diff(edges)
    bits = widths.size - widths.size % 2
    if bits < min_bits:
        raise WidthError(f"{bits} whole bits in the window, {min_bits} needed")
    widths, directions = widths[:bits], directions[:bits]
    low_limit, high_limit = (limit * ui for limit in WIDTH_RANGE_UI)
    if np.any(widths < low_limit) or np.any(widths > high_limit):
        raise WidthError(f"bit widths {widths.min() * 1e12:.1f} to {widths.max() * 1e12:.1f} ps "
                         f"with a {ui * 1e12:.0f} ps UI, not a 1010 pattern")

    # A bit is high when the edge that starts it rises
    high = widths[directions > 0]
    low = widths[directions < 0]
    return {"high": float(high.mean()), "low": float(low.mean()),
            "difference": float(high.mean() - low.mean()), "bits": int(bits),
            "spread": float(max(np.ptp(high), np.ptp(low)))}


def worst_difference(differences):
    """The signed difference of largest magnitude among the patterns."""
    values = np.asarray(differences, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise WidthError("no width differences to compare")
    if not np.all(np.isfinite(values)):
        raise WidthError("a width difference is not finite")
    return float(values[np.argmax(np.abs(values))])


def split_difference(first, second):
    """Clock and edge parts of the differences of two words one bit apart.

    Swapping the words moves the high bits to the other clock phase, so the
    clock's part changes sign and the edges' part does not.
    """
    first, second = float(first), float(second)
    if not (np.isfinite(first) and np.isfinite(second)):
        raise WidthError("a width difference is not finite")
    return (first - second) / 2, (first + second) / 2


# ------------------------------------------------------------------------------
# Comparator decisions
# ------------------------------------------------------------------------------

def decisions(t, clock, out, difference, level):
    """Input difference at each rising clock edge and the decision it gave.

    The decision is read from out just before the next rising edge, where the
    output latch holds it. The last edge has no next edge and is dropped.
    """
    t, clock, out, difference = _waveform(t, clock, out, difference)
    times, directions = _crossings(t, clock, level)
    rises = times[directions > 0]
    if rises.size < 2:
        raise WidthError(f"{rises.size} rising clock edges, at least 2 needed")
    spacing = np.diff(rises)
    reads = rises[1:] - 0.05 * spacing
    bits = (np.interp(reads, t, out) > level).astype(int)
    return np.interp(rises[:-1], t, difference), bits


def flip_point(difference, bits, rising):
    """Input difference where the decisions change over once, midway between
    the last decision of one value and the first of the other.

    rising: the decisions go from 0 to 1 as the difference rises.
    """
    difference = np.asarray(difference, dtype=float)
    bits = np.asarray(bits)
    if difference.ndim != 1 or difference.shape != bits.shape or difference.size == 0:
        raise WidthError("differences and decisions must be 1-D arrays of equal length")
    if not np.all(np.isfinite(difference)):
        raise WidthError("a difference is not finite")
    if not np.all((bits == 0) | (bits == 1)):
        raise WidthError("decisions must be 0 or 1")
    if np.any(np.diff(difference) <= 0):
        raise WidthError("the difference must rise at every decision")
    changes = np.flatnonzero(bits[1:] != bits[:-1])
    if changes.size != 1:
        raise WidthError(f"decisions change {changes.size} times, once expected")
    place = int(changes[0])
    first = 0 if rising else 1
    if bits[place] != first:
        raise WidthError(f"decisions go from {bits[place]} to {bits[place + 1]}, "
                         f"from {first} to {1 - first} expected")
    if place + 1 < MIN_DECISIONS or bits.size - place - 1 < MIN_DECISIONS:
        raise WidthError(f"flip after {place + 1} of {bits.size} decisions, "
                         f"{MIN_DECISIONS} needed on each side")
    return float((difference[place] + difference[place + 1]) / 2)


def comparator_offset(straight_flip, swapped_flip):
    """Offset that swapping inverts and the part that it leaves, as (offset, common).

    With straight inputs the decision is 1 above common - offset, with
    swapped inputs 1 below common + offset.
    """
    straight_flip, swapped_flip = float(straight_flip), float(swapped_flip)
    if not (np.isfinite(straight_flip) and np.isfinite(swapped_flip)):
        raise WidthError("flip points must be finite")
    return (swapped_flip - straight_flip) / 2, (swapped_flip + straight_flip) / 2


# ------------------------------------------------------------------------------
# Filter settling
# ------------------------------------------------------------------------------

def step_tau(t, v, step_time, initial, final):
    """Time from a step to 1 - 1/e of its way, the tau of a first-order lag, s."""
    t, v = _waveform(t, v)
    initial, final = float(initial), float(final)
    if not (np.isfinite(initial) and np.isfinite(final)) or final == initial:
        raise WidthError("initial and final levels must be finite and differ")
    if not t[0] <= step_time < t[-1]:
        raise WidthError(f"step at {step_time!r} s lies outside the waveform")
    level = initial + (1 - np.exp(-1)) * (final - initial)
    after = t >= step_time
    times, directions = _crossings(t[after], v[after], level)
    wanted = 1 if final > initial else -1
    times = times[directions == wanted]
    if times.size == 0:
        raise WidthError(f"the response never reaches {level:.4g} after the step")
    return float(times[0] - step_time)


# ------------------------------------------------------------------------------
# Mismatch draws
# ------------------------------------------------------------------------------

PRINTED = re.compile(r"^@n\.(\S+)\[(\w+)\]\s*=\s*(\S+)$")


def printed_parameters(text, prefix=""):
    """Device parameters printed by ngspice as @n.PATH[NAME] = VALUE, keyed by (PATH, NAME).

    prefix is taken off the front of each path, so that the same device in
    a deck of its own and inside the lane gives the same key. A path without
    the prefix is an error.
    """
    found = {}
    for line in str(text).splitlines():
        match = PRINTED.match(line.strip())
        if not match:
            continue
        path, name, value = match.groups()
        if not path.startswith(prefix):
            raise WidthError(f"printed device {path} lies outside {prefix!r}")
        path = path[len(prefix):]
        try:
            number = float(value)
        except ValueError:
            raise WidthError(f"{path}[{name}] printed as {value!r}, not a number") from None
        if not np.isfinite(number):
            raise WidthError(f"{path}[{name}] printed as {value!r}")
        key = (path, name)
        if key in found and found[key] != number:
            raise WidthError(f"{path}[{name}] printed twice with different values")
        found[key] = number
    return found


def same_draws(first, second, wanted):
    """Checks that two runs printed the same value of every wanted (path, name).

    ngspice prints seven significant digits, so one draw prints identically.
    Returns the number of values compared.
    """
    wanted = list(wanted)
    if not wanted:
        raise WidthError("no device parameters to compare")
    for key in wanted:
        for label, values in (("first", first), ("second", second)):
            if key not in values:
                raise WidthError(f"{key[0]}[{key[1]}] missing from the {label} run")
        one, other = first[key], second[key]
        if not np.isclose(one, other, rtol=1e-6, atol=1e-15):
            raise WidthError(f"{key[0]}[{key[1]}] is {one:.6g} in one run and {other:.6g} in the "
                             f"other, so the runs drew different mismatch")
    return len(wanted)
