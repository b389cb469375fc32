# ==============================================================================
# pad.py  Pad levels, boost, edges, return loss and supply energy
# ==============================================================================

from pathlib import Path
from typing import NamedTuple

import numpy as np

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

UI            = 400e-12
GRID          = 2e-12
RUN_BITS      = 96
GUARD_BITS    = 2
SETTLE_SPAN   = 8
SPAN_MIN      = 2
SETTLE_LIMIT  = 0.01
LATENCY_MAX   = 5e-9
EDGE_LOW      = 0.2
EDGE_HIGH     = 0.8
GATE_LEAD     = 0.5
WINDOW_LAG    = 0.25
LEAD_BITS     = 6
TRAIL_BITS    = 6
MIXED         = (0, 1, 0, 1, 1, 0, 0, 1, 1, 1, 0, 0, 0, 1)


class PadError(ValueError):
    pass


class UnsettledError(PadError):
    pass


class Settled(NamedTuple):
    value: int
    end: int
    level: float
    spread: float
    common: float


class Transition(NamedTuple):
    rising: bool
    boost_db: float
    overshoot: float
    edge: float


class Boost(NamedTuple):
    rise_db: float
    fall_db: float
    weaker_db: float


class BoostSteps(NamedTuple):
    rise_db: float
    fall_db: float
    min_db: float


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def read_table(path, count):
    """Every row of a numeric text file, finite, with a first column that never falls."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise PadError(f"{path} is missing or empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PadError(f"{path} is garbled: {error}") from error
    if data.shape[1] != count:
        raise PadError(f"{path} has {data.shape[1]} columns, {count} expected")
    if data.shape[0] < 2:
        raise PadError(f"{path} holds fewer than two rows")
    if not np.all(np.isfinite(data)):
        raise PadError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise PadError(f"{path} has time going backwards")
    return data


def read_columns(path, count):
    """Numeric columns of an ngspice wrdata file, resampled on a grid of about 2 ps that ends on the last sample."""
    data = read_table(path, count)
    if count % 2:
        raise PadError(f"a wrdata file has pairs of columns, {count} asked")
    t = data[:, 0]
    for index in range(2, count, 2):
        if not np.array_equal(data[:, index], t):
            raise PadError(f"{path} column {index + 1} is not the time of column 1")
    steps = int(round((t[-1] - t[0]) / GRID))
    if steps < 2:
        raise PadError(f"{path} spans less than two grid steps")
    grid = np.linspace(t[0], t[-1], steps + 1)
    columns = [grid] + [np.interp(grid, t, data[:, index]) for index in range(1, count, 2)]
    return np.column_stack(columns)


def read_impedance(path):
    """Frequency and complex impedance of a wrdata file of real and imaginary parts."""
    data = read_table(path, 4)
    frequency = data[:, 0]
    if not np.array_equal(data[:, 2], frequency):
        raise PadError(f"{path} column 3 is not the frequency of column 1")
    return frequency, data[:, 1] + 1j * data[:, 3]


# ------------------------------------------------------------------------------
# Waveform checks
# ------------------------------------------------------------------------------

def checked(t, *values):
    """Float arrays of one waveform, with time strictly rising and every value finite."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise PadError("time must be a 1-D array of two samples or more")
    arrays = [np.asarray(value, dtype=float) for value in values]
    for array in arrays:
        if array.shape != t.shape:
            raise PadError(f"a waveform of shape {array.shape} does not match time {t.shape}")
    if not all(np.all(np.isfinite(array)) for array in [t] + arrays):
        raise PadError("a waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise PadError("time does not rise at every sample")
    return (t, *arrays)


def mean_over(t, v, start, stop):
    """Time average of the linearly interpolated waveform from start to stop."""
    if not t[0] <= start < stop <= t[-1]:
        raise PadError(f"window {start * 1e9:.4f} to {stop * 1e9:.4f} ns lies outside the waveform")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, v)
    return float(np.trapezoid(values, times) / (stop - start))


# ------------------------------------------------------------------------------
# Levels and timing
# ------------------------------------------------------------------------------

def level(t, v, start, ui=UI):
    """Mean over the centre half of the UI that begins at start."""
    t, v = checked(t, v)
    return mean_over(t, v, start + 0.25 * ui, start + 0.75 * ui)


def crossing(t, v, after, rising=True, threshold=0.0):
    """First time after a given time at which v crosses the threshold in one direction."""
    t, v = checked(t, v)
    above = v - threshold if rising else threshold - v
    found = np.nonzero((above[:-1] < 0) & (above[1:] >= 0) & (t[1:] > after))[0]
    if found.size == 0:
        direction = "rising" if rising else "falling"
        raise PadError(f"no {direction} crossing of {threshold:g} after {after * 1e9:.3f} ns")
    index = found[0]
    fraction = -above[index] / (above[index + 1] - above[index])
    return float(t[index] + fraction * (t[index + 1] - t[index]))


def latency(t, diff, launch, rising=True, ui=UI, limit=LATENCY_MAX):
    """Delay from a launched transition to the pad crossing that follows it."""
    delay = crossing(t, diff, launch - 0.5 * ui, rising) - launch
    if not -0.5 * ui < delay < limit:
        raise PadError(f"pad latency {delay * 1e9:.3f} ns is implausible")
    return delay


def settled_level(t, v, run_end, ui=UI, span=SETTLE_SPAN, limit=SETTLE_LIMIT):
    """Level of the last UI of a run and its spread over the run's last span UI.

    The spread is taken over the centre-half levels of the last span + 1 bits, whose
    centres lie span UI apart, as a fraction of the last level. A spread of limit or
    more raises UnsettledError, so an unsettled level never reads as a figure.
    """
    levels = np.array([level(t, v, run_end - (k + 1) * ui, ui) for k in range(span, -1, -1)])
    last = levels[-1]
    if last == 0:
        raise PadError(f"the run ending at {run_end * 1e9:.3f} ns sits at zero")
    change = float((levels.max() - levels.min()) / abs(last))
    if change >= limit:
        raise UnsettledError(f"the level ending at {run_end * 1e9:.3f} ns moves {100 * change:.2f} % "
                             f"over its last {span} UI, {100 * limit:g} % allowed")
    return float(last), change


def boost_db(t, diff, boundary, settled, ui=UI):
    """First UI after a transition over the settled level of the same polarity, in dB."""
    first = level(t, diff, boundary, ui)
    before = level(t, diff, boundary - ui, ui)
    if first * before >= 0:
        raise PadError(f"no transition at {boundary * 1e9:.3f} ns")
    if first * settled <= 0:
        raise PadError(f"the first UI at {boundary * 1e9:.3f} ns and its settled level differ in sign")
    return float(20 * np.log10(first / settled))


def overshoot(t, diff, boundary, ui=UI):
    """Peak of the first UI after a transition beyond that UI's own level, as a fraction."""
    t, diff = checked(t, diff)
    first = level(t, diff, boundary, ui)
    if first == 0:
        raise PadError(f"the UI at {boundary * 1e9:.3f} ns sits at zero")
    window = (t >= boundary) & (t <= boundary + ui)
    peak = np.max(np.sign(first) * diff[window])
    return float((peak - abs(first)) / abs(first))


def edge_time(t, v, boundary, rising, ui=UI, low=EDGE_LOW, high=EDGE_HIGH):
    """20 to 80 % time of the edge at a bit boundary, between the levels of the UIs beside it."""
    t, v = checked(t, v)
    before, after = level(t, v, boundary - ui, ui), level(t, v, boundary, ui)
    span = after - before
    if (span <= 0) if rising else (span >= 0):
        raise PadError(f"the edge at {boundary * 1e9:.3f} ns goes the wrong way")
    window = (t >= boundary - 0.5 * ui) & (t <= boundary + 0.5 * ui)
    tw, share = t[window], (v[window] - before) / span
    if share.size < 2 or share[0] >= low:
        raise PadError(f"the edge at {boundary * 1e9:.3f} ns starts outside its window")
    start = crossing(tw, share, tw[0] - ui, True, low)
    stop = crossing(tw, share, start, True, high)
    return stop - start


# ------------------------------------------------------------------------------
# Patterns of settled runs
# ------------------------------------------------------------------------------

def runs(bits):
    """Start, length and value of every run of equal bits."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise PadError("a bit pattern is a non-empty 1-D array of zeros and ones")
    starts = np.concatenate(([0], np.nonzero(np.diff(bits))[0] + 1))
    lengths = np.diff(np.concatenate((starts, [bits.size])))
    return [(int(start), int(length), int(bits[start])) for start, length in zip(starts, lengths)]


def emphasis_pattern(lead=LEAD_BITS, mixed=MIXED, trail=TRAIL_BITS, run_bits=RUN_BITS):
    """Zeros held from the operating point, a settled run of ones, then short runs."""
    bits = [0] * lead + [1] * (run_bits + GUARD_BITS) + list(mixed) + [0] * trail
    return np.array(bits, dtype=np.uint8)


def settled_runs(bits, held_first=False, run_bits=RUN_BITS):
    """Runs long enough to settle, and the first run too where it was held before the pattern."""
    return [run for index, run in enumerate(runs(bits))
            if run[1] >= run_bits + GUARD_BITS or (held_first and index == 0)]


def level_bit(run, run_bits=RUN_BITS):
    """Bit after the end of the settled part of a run.

    A run is read at its bit run_bits, or for a shorter held run GUARD_BITS before
    its end, because the window gates switch ahead of the next main edge and move
    the pads during the last bit before it.
    """
    start, length, _ = run
    return start + min(run_bits, length - GUARD_BITS)


def pad_base(t, diff, bits, launch, ui=UI):
    """Pad time of bit 0, found from the pad crossing of the first transition."""
    first = runs(bits)
    if len(first) < 2:
        raise PadError("the pattern has no transition")
    index, _, value = first[1]
    return launch + latency(t, diff, launch + index * ui, bool(value), ui)


def settled_levels(t, diff, common, bits, base, held_first=False, ui=UI, run_bits=RUN_BITS):
    """Settled level, spread and common mode at the end of every settled run.

    With held_first the first run counts as settled whatever its length, for a pattern
    that starts from an operating point or after long waits at its first bit. The spread
    never reaches back past a run's first bit, so a short held run is checked over the
    bits it holds, and one of fewer than SPAN_MIN + 1 readable bits fails.
    """
    found = []
    for run in settled_runs(bits, held_first, run_bits):
        start, _, value = run
        end = base + level_bit(run, run_bits) * ui
        span = min(SETTLE_SPAN, level_bit(run, run_bits) - start - 1)
        if span < SPAN_MIN:
            raise PadError(f"the run starting at bit {start} holds too few bits to show that it settled")
        differential, change = settled_level(t, diff, end, ui, span)
        if (differential > 0) != bool(value):
            raise PadError(f"the run of {value}s ending at {end * 1e9:.3f} ns has the wrong sign")
        found.append(Settled(value, level_bit(run, run_bits), differential, change,
                             level(t, common, end - ui, ui)))
    if not {item.value for item in found} >= {0, 1}:
        raise PadError(f"the pattern needs a settled run of {run_bits} ones and one of zeros")
    return found


def transitions(t, diff, bits, base, settled, held_first=False, ui=UI, run_bits=RUN_BITS):
    """Boost, overshoot and edge time of every transition out of a settled run.

    Each boost is taken over the settled level of the new value from the nearest settled
    run of that value.
    """
    references = {}
    for item in settled:
        references.setdefault(item.value, []).append((item.end, item.level))
    found = []
    pattern = runs(bits)
    chosen = settled_runs(bits, held_first, run_bits)
    for run, (start, _, value) in zip(pattern, pattern[1:]):
        if run not in chosen:
            continue
        boundary = base + start * ui
        reference = min(references[value], key=lambda item: abs(item[0] - start))[1]
        rising = bool(value)
        found.append(Transition(rising, boost_db(t, diff, boundary, reference, ui),
                                overshoot(t, diff, boundary, ui),
                                edge_time(t, diff, boundary, rising, ui)))
    if not found:
        raise PadError(f"the pattern has no transition out of a run of {run_bits} bits")
    return found


def transition_boost(found, setting):
    """Boost of the rising and of the falling transition, and the weaker of the two.

    At setting 0 the weaker is the one farther from 0 dB, since no boost is wanted
    there. Exactly one transition each way is expected, so a pattern with more or
    fewer fails rather than being picked from.
    """
    if isinstance(setting, bool) or not isinstance(setting, (int, np.integer)) or setting < 0:
        raise PadError(f"pe_cur setting {setting!r} is not a whole number of 0 or more")
    found = list(found)
    if not all(isinstance(item, Transition) for item in found):
        raise PadError("boost is read from transitions only")
    rising = [item.boost_db for item in found if item.rising]
    falling = [item.boost_db for item in found if not item.rising]
    if len(rising) != 1 or len(falling) != 1:
        raise PadError(f"boost needs one rising and one falling transition, "
                       f"{len(rising)} and {len(falling)} found")
    rise, fall = float(rising[0]), float(falling[0])
    if not (np.isfinite(rise) and np.isfinite(fall)):
        raise PadError("a transition's boost is not finite")
    if setting == 0:
        weaker = rise if abs(rise) >= abs(fall) else fall
    else:
        weaker = min(rise, fall)
    return Boost(rise, fall, weaker)


def boost_steps(boosts):
    """Smallest step between neighbouring settings, rising and falling each and of both."""
    boosts = list(boosts)
    if len(boosts) < 2 or not all(isinstance(item, Boost) for item in boosts):
        raise PadError("boost steps need the boosts of two settings or more")
    rise = np.diff([item.rise_db for item in boosts])
    fall = np.diff([item.fall_db for item in boosts])
    if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
        raise PadError("a boost step is not finite")
    return BoostSteps(float(rise.min()), float(fall.min()), float(min(rise.min(), fall.min())))


def boosted_windows(bits, base, ui=UI, lead=GATE_LEAD, lag=WINDOW_LAG):
    """Time spans of every bit that follows a transition, crossing included.

    Each span opens lead UI before the pad crossing, since the switch gates cross
    ahead of the pads, and closes lag UI after the bit, since the window gates
    close late.
    """
    return [(base + (start - lead) * ui, base + (start + 1 + lag) * ui)
            for start, _, _ in runs(bits)[1:]]


def tail_headroom(t, tails, vdd, windows):
    """Smallest tail Vds over the windows, with its tail name and time.

    tails holds (name, side, voltage) with side "top" (Vds = vdd - v) or "bottom" (Vds = v).
    """
    if not tails or not windows:
        raise PadError("tail headroom needs tails and windows")
    t = checked(t)[0]
    inside = np.zeros(t.size, dtype=bool)
    for start, stop in windows:
        if not t[0] <= start < stop <= t[-1]:
            raise PadError(f"window {start * 1e9:.4f} to {stop * 1e9:.4f} ns lies outside the waveform")
        inside |= (t >= start) & (t <= stop)
    worst = None
    for name, side, voltage in tails:
        voltage = checked(t, voltage)[1]
        if side == "top":
            vds = vdd - voltage
        elif side == "bottom":
            vds = voltage
        else:
            raise PadError(f"tail {name} has side {side!r}, not top or bottom")
        index = int(np.argmin(np.where(inside, vds, np.inf)))
        if worst is None or vds[index] < worst[0]:
            worst = (float(vds[index]), name, float(t[index]))
    return worst


def worst(values, centre):
    """The value farthest from centre, the first of equals."""
    values = [float(value) for value in values]
    if not values:
        raise PadError("no values to pick from")
    if not all(np.isfinite(values)):
        raise PadError("a value to pick from is not finite")
    return max(values, key=lambda value: abs(value - centre))


# ------------------------------------------------------------------------------
# Return loss
# ------------------------------------------------------------------------------

def return_loss(impedance, reference=100.0):
    """Return loss in dB of an impedance against a real reference, infinite at a match."""
    impedance = np.asarray(impedance, dtype=complex)
    gamma = np.abs((impedance - reference) / (impedance + reference))
    with np.errstate(divide="ignore"):
        return -20 * np.log10(gamma)


def port_impedance(voltage, source=1.0, reference=100.0):
    """Impedance behind a port from its voltage, driven by a source through the reference.

    The port voltage is source * Z / (Z + reference). A voltage equal to the source (an
    open port) or one that is not finite fails.
    """
    voltage = np.asarray(voltage, dtype=complex)
    if not np.all(np.isfinite(voltage)):
        raise PadError("a port voltage is not finite")
    if source == 0 or reference <= 0:
        raise PadError("a port needs a non-zero source and a positive reference")
    remainder = source - voltage
    if np.any(np.abs(remainder) <= 1e-12 * abs(source)):
        raise PadError("a port voltage equals its source, an open port")
    return reference * voltage / remainder


def worst_return_loss(frequency, impedance, band, reference=100.0):
    """Lowest return loss over a band that the sweep must cover, its frequency and |Z| at the bottom."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 2 or impedance.shape != frequency.shape:
        raise PadError("frequency and impedance must be 1-D arrays of one length, two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))):
        raise PadError("a frequency or impedance is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise PadError("frequency must be positive and rise at every point")
    if frequency[0] > band[0] * 1.01 or frequency[-1] < band[1] * 0.99:
        raise PadError("the sweep does not cover the band")
    inside = (frequency >= band[0] * 0.99) & (frequency <= band[1] * 1.01)
    loss = return_loss(impedance[inside], reference)
    index = int(np.argmin(loss))
    return float(loss[index]), float(frequency[inside][index]), float(abs(impedance[inside][0]))


# ------------------------------------------------------------------------------
# Supply energy
# ------------------------------------------------------------------------------

def supply_energy(t, branch_current, vdd, window, ui=UI):
    """Mean supply power over a window and the energy per bit.

    branch_current is the ngspice current of the supply source, which flows into its
    positive node, so it is negative while the supply delivers power.
    """
    t, current = checked(t, branch_current)
    power = -vdd * mean_over(t, current, *window)
    if power <= 0:
        raise PadError(f"supply power {power:.4g} W is not positive: the current has the wrong sign")
    return power, power * ui
