# ==============================================================================
# response.py  Step, delay and duty figures of the block runs
# ==============================================================================

from pathlib import Path

import numpy as np

SETTLE_SPAN_UI   = 8
SETTLE_TOLERANCE = 0.01
MIN_EDGES        = 4


class ResponseError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size or t.size < 2:
        raise ResponseError("time and voltage must be 1-D arrays of equal length, at least 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ResponseError("waveform holds non-finite values")
    if np.any(np.diff(t) <= 0):
        raise ResponseError("time does not increase")
    return t, v


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def crossings(t, v, level, rising):
    """Interpolated times at which v passes level in one direction."""
    t, v = _waveform(t, v)
    above = v >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def first_crossing(t, v, level, rising, after):
    times = crossings(t, v, level, rising)
    times = times[times > after]
    if times.size == 0:
        direction = "rising" if rising else "falling"
        raise ResponseError(f"no {direction} crossing of {level:.4g} V after {after * 1e9:.3f} ns")
    return float(times[0])


def gate_edge(t, p_gate, n_gate, level, after, opening):
    """Mean crossing time of a P and N switch gate pair after a data edge.

    An opening edge is the P gate falling and the N gate rising, a closing
    edge the reverse.
    """
    p_time = first_crossing(t, p_gate, level, rising=not opening, after=after)
    n_time = first_crossing(t, n_gate, level, rising=opening, after=after)
    return 0.5 * (p_time + n_time)


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def resample(t, v, origin, dt, count):
    """v at origin + k dt for k = 0 .. count - 1, all inside the run."""
    t, v = _waveform(t, v)
    if dt <= 0 or count < 2:
        raise ResponseError("the grid needs a positive step and two points")
    end = origin + (count - 1) * dt
    if origin < t[0] or end > t[-1] * (1 + 1e-12):
        raise ResponseError(f"grid {origin * 1e9:.3f} to {end * 1e9:.3f} ns leaves the run "
                            f"({t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns)")
    return np.interp(origin + dt * np.arange(count), t, v)


def step(t, v, origin, dt, count, quiet):
    """Response after origin less its mean level over the quiet span before it."""
    t, v = _waveform(t, v)
    window = (t >= quiet[0]) & (t <= quiet[1])
    if quiet[1] > origin or not window.any():
        raise ResponseError("the quiet span must hold samples and end before the edge")
    return resample(t, v, origin, dt, count) - v[window].mean()


def settled_change(response, dt, ui, span_ui=SETTLE_SPAN_UI, scale=None):
    """Change over the last span_ui UIs as a fraction of scale.

    The scale is the final level unless given, and a crosstalk step, which
    settles near zero, is scaled by its largest excursion instead.
    """
    response = np.asarray(response, dtype=float)
    points = int(round(span_ui * ui / dt))
    if response.ndim != 1 or response.size <= points:
        raise ResponseError(f"response is shorter than {span_ui} UI")
    if not np.all(np.isfinite(response)):
        raise ResponseError("response holds non-finite values")
    scale = abs(response[-1]) if scale is None else abs(scale)
    if scale == 0:
        raise ResponseError("response has no level to settle to")
    return float(np.ptp(response[-points:]) / scale)


def check_settled(response, dt, ui, name, tolerance=SETTLE_TOLERANCE, scale=None):
    change = settled_change(response, dt, ui, scale=scale)
    if change > tolerance:
        raise ResponseError(f"{name} moves {100 * change:.2f} % over its last "
                            f"{SETTLE_SPAN_UI} UI, above {100 * tolerance:g} %")
    return change


# ------------------------------------------------------------------------------
# Emphasis step by telescoping
# ------------------------------------------------------------------------------

def emphasis_step(difference, dt, opening, closing, count):
    """Emphasis step E from one window pulse P(t) = E(t - d_e) - E(t - d_l).

    P is sampled from the data edge at t = 0. With w = d_l - d_e the sum of
    P(tau + d_e - n w) over n >= 0 telescopes to E(tau), because E is zero
    before its own gate edge. E is returned on tau = k dt from that edge.
    """
    difference = np.asarray(difference, dtype=float)
    if difference.ndim != 1 or not np.all(np.isfinite(difference)):
        raise ResponseError("the window pulse must be a finite 1-D array")
    width = closing - opening
    if opening < 0 or width < 4 * dt:
        raise ResponseError(f"window of {width * 1e12:.1f} ps from {opening * 1e12:.1f} ps "
                            "is too short to telescope")
    tau = dt * np.arange(count)
    last = tau[-1] + opening
    if last > (difference.size - 1) * dt:
        raise ResponseError(f"the window pulse ends before {last * 1e9:.3f} ns")
    grid = dt * np.arange(difference.size)
    total = np.zeros(count)
    for n in range(int(np.floor(last / width)) + 1):
        total += np.interp(tau + opening - n * width, grid, difference, left=0.0)
    return total


# ------------------------------------------------------------------------------
# Serial slots and edge timing
# ------------------------------------------------------------------------------

def slot_bits(t, v, level, first, ui, duty):
    """Bits of a serial waveform, one a slot from first to the end of the waveform.

    Slot k starts at first + kT, plus the high-time error e when k is odd,
    and is read at its middle.
    """
    t, v = _waveform(t, v)
    if not (np.isfinite(ui) and ui > 0 and abs(duty) < ui / 4):
        raise ResponseError(f"slot of {ui!r} s with error {duty!r} s is not usable")
    count = int(np.floor((t[-1] - first) / ui)) - 1
    if first < t[0] or count < 2:
        raise ResponseError(f"fewer than two whole slots from {first * 1e9:.3f} ns")
    index = np.arange(count)
    middles = first + index * ui + duty * (index % 2) + 0.5 * ui
    return (np.interp(middles, t, v) > level).astype(np.uint8)


def slot_edges(t, v, level, first, ui, duty):
    """Bits of a serial waveform as slot_bits reads them, and the start time of each bit.

    A bit that differs from the one before starts at the crossing of level
    nearest to its slot's start, and must find one within half a UI. Any
    other bit starts at its slot's start.
    """
    bits = slot_bits(t, v, level, first, ui, duty)
    index = np.arange(bits.size)
    starts = first + index * ui + duty * (index % 2)
    rises = crossings(t, v, level, rising=True)
    falls = crossings(t, v, level, rising=False)
    for k in np.flatnonzero(np.diff(bits)) + 1:
        times = rises if bits[k] else falls
        if times.size == 0:
            raise ResponseError(f"no crossing for the edge of bit {k}")
        nearest = times[np.argmin(np.abs(times - starts[k]))]
        if abs(nearest - starts[k]) > ui / 2:
            raise ResponseError(f"bit {k}: nearest crossing lies {abs(nearest - starts[k]) * 1e12:.0f} ps "
                                "from its slot")
        starts[k] = nearest
    return bits, starts


def slot_origin(t, v, level, start, ui):
    """Start of the slot grid modulo T, the mean of every crossing after start on the circle."""
    if not (np.isfinite(ui) and ui > 0):
        raise ResponseError(f"ui {ui!r} must be positive")
    times = np.concatenate([crossings(t, v, level, rising=True), crossings(t, v, level, rising=False)])
    times = times[times > start]
    if times.size < MIN_EDGES:
        raise ResponseError(f"only {times.size} crossings after {start * 1e9:.3f} ns")
    angle = 2 * np.pi * times / ui
    mean = np.angle(np.exp(1j * angle).mean())
    spread = np.abs(np.angle(np.exp(1j * (angle - mean)))) * ui / (2 * np.pi)
    if spread.max() > ui / 4:
        raise ResponseError(f"a crossing lies {spread.max() * 1e12:.0f} ps off the slot grid")
    return float((mean % (2 * np.pi)) * ui / (2 * np.pi))


def edge_timing(bits, starts, first, ui, after):
    """Mean start of the edge bits against their slots by parity, bit k-2 and bit k, s.

    Slot k starts at first + kT and has the parity of k. Only edges of bits k
    from after on count (after >= 2). Returns the [2, 2, 2] table, the
    number of edges in each entry and each counted edge's residual.
    """
    bits = np.asarray(bits).astype(int)
    starts = np.asarray(starts, dtype=float)
    if bits.ndim != 1 or starts.shape != bits.shape:
        raise ResponseError("bits and starts must be 1-D and of one length")
    if after < 2:
        raise ResponseError("edges before bit 2 have no bit k-2")
    edges = np.flatnonzero(np.diff(bits)) + 1
    edges = edges[edges >= after]
    offsets = starts[edges] - (first + edges * ui)
    keys = (edges % 2, bits[edges - 2], bits[edges])
    table, counts = np.zeros((2, 2, 2)), np.zeros((2, 2, 2), dtype=int)
    residuals = np.zeros(edges.size)
    for parity in (0, 1):
        for earlier in (0, 1):
            for bit in (0, 1):
                chosen = (keys[0] == parity) & (keys[1] == earlier) & (keys[2] == bit)
                if not chosen.any():
                    raise ResponseError(f"no edge of parity {parity} with bit k-2 = {earlier} and "
                                        f"bit k = {bit}")
                table[parity, earlier, bit] = offsets[chosen].mean()
                counts[parity, earlier, bit] = chosen.sum()
                residuals[chosen] = offsets[chosen] - table[parity, earlier, bit]
    return table, counts, residuals


# ------------------------------------------------------------------------------
# Waveform file
# ------------------------------------------------------------------------------

def read_wrdata(path, vectors):
    """Time and one column for each vector of an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise ResponseError(f"{path} is missing or empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ResponseError(f"{path} is garbled: {error}") from error
    if data.shape[1] != 2 * vectors:
        raise ResponseError(f"{path} has {data.shape[1]} columns, {2 * vectors} expected")
    t = data[:, 0]
    for index in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, index], t):
            raise ResponseError(f"{path} has unequal time columns")
    columns = [data[:, index] for index in range(1, data.shape[1], 2)]
    _waveform(t, columns[0])
    for column in columns:
        if not np.all(np.isfinite(column)):
            raise ResponseError(f"{path} holds non-finite values")
    return t, columns


# ------------------------------------------------------------------------------
# Effective window
# ------------------------------------------------------------------------------

def pulse_area(difference, dt, ui, span_ui=SETTLE_SPAN_UI):
    """Area of a window pulse above the level it settles to, in V s."""
    difference = np.asarray(difference, dtype=float)
    points = int(round(span_ui * ui / dt))
    if difference.ndim != 1 or difference.size <= 2 * points or not np.all(np.isfinite(difference)):
        raise ResponseError("the window pulse must be a finite 1-D array longer than twice the settling span")
    return float(np.sum(difference - difference[-points:].mean()) * dt)


def window_offset(areas, gate_windows):
    """Effective window less the gate window, from two windows of one setting.

    Each pulse holds E(inf) times its effective window, so two gate windows
    that differ by a known amount give E(inf), and with it the offset by which
    the current's window differs from the gate crossings. Returns the offset
    and E(inf).
    """
    (area_long, area_short), (window_long, window_short) = areas, gate_windows
    if window_long - window_short <= 0:
        raise ResponseError("the first gate window must be the longer")
    level = (area_long - area_short) / (window_long - window_short)
    if not level > 0:
        raise ResponseError(f"the longer window holds no more charge ({area_long:.4g} against {area_short:.4g} V s)")
    return area_long / level - window_long, level


def smooth_tail(values, dt, width, start, blend):
    """Moving mean over one window from start on, blended in over blend seconds.

    Averaging over exactly one window removes any ripple of that period and
    leaves a slowly settling step unchanged. The last half window holds the
    last full mean.
    """
    values = np.asarray(values, dtype=float)
    points = int(round(width / dt))
    if points < 2 or values.ndim != 1 or values.size <= 2 * points:
        raise ResponseError("the window must span two samples and fit twice into the step")
    t = dt * np.arange(values.size)
    if start < width:
        raise ResponseError("the smoothing must start one window after the step begins")
    before, after = points // 2, points - points // 2
    sums = np.concatenate([[0.0], np.cumsum(values)])
    centre = np.arange(before, values.size - after + 1)
    mean = values.copy()
    mean[centre] = (sums[centre + after] - sums[centre - before]) / points
    mean[centre[-1] + 1:] = mean[centre[-1]]
    weight = np.clip((t - start) / blend, 0.0, 1.0)
    return (1 - weight) * values + weight * mean


def without_settled_level(difference, dt, ui, span_ui=SETTLE_SPAN_UI):
    """Window pulse less its settled level from its first half-peak sample on.

    A setting that moves the steady level by a fraction of a millivolt would
    otherwise add that level once a window in the telescoped sum, so E would
    drift. The level is the mean over the last span_ui UIs.
    """
    difference = np.asarray(difference, dtype=float)
    points = int(round(span_ui * ui / dt))
    if difference.ndim != 1 or difference.size <= 2 * points or not np.all(np.isfinite(difference)):
        raise ResponseError("the window pulse must be a finite 1-D array longer than twice the settling span")
    level = difference[-points:].mean()
    peak = np.abs(difference).max()
    if peak == 0:
        raise ResponseError("the window pulse is zero")
    arrival = int(np.argmax(np.abs(difference) >= 0.5 * peak))
    corrected = difference.copy()
    corrected[arrival:] -= level
    return corrected
