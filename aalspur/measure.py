# ==============================================================================
# measure.py  Far-end bit alignment, errors and eye
# ==============================================================================

import argparse
import sys

import numpy as np

from aalspur import prbs

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

POINTS_PER_UI   = 64
DEAD_SWING_V    = 2e-3
PEAK_MIN_RATIO  = 0.5
SIDE_MAX_RATIO  = 0.5
TIE_TOLERANCE_V = 1e-9


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Waveform file
# ------------------------------------------------------------------------------

def echoed_figures(text, names):
    """Figures that a deck echoes as NAME = NUMBER, each name of names exactly once."""
    found = {}
    for line in str(text).splitlines():
        fields = line.split()
        if len(fields) != 3 or fields[1] != "=" or fields[0] not in names:
            continue
        try:
            value = float(fields[2])
        except ValueError:
            raise MeasureError(f"{fields[0]} echoed as {fields[2]!r}, not a number") from None
        if not np.isfinite(value):
            raise MeasureError(f"{fields[0]} echoed as {fields[2]!r}")
        if fields[0] in found:
            raise MeasureError(f"{fields[0]} echoed twice")
        found[fields[0]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError("deck echoed no " + ", ".join(missing))
    return {name: found[name] for name in names}


def read_wave(path):
    """Read an ngspice wrdata file of one vector as time and voltage arrays."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.readlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such waveform file") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text waveform file") from None

    times = []
    values = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(
                f"{path}:{number}: expected 2 columns (time, voltage), found {len(fields)}")
        try:
            time, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number pair: {line.strip()!r}") from None
        if not (np.isfinite(time) and np.isfinite(value)):
            raise MeasureError(f"{path}:{number}: non-finite value: {line.strip()!r}")
        times.append(time)
        values.append(value)

    if len(times) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    t = np.array(times)
    v = np.array(values)
    steps = np.diff(t)
    if np.any(steps <= 0):
        first = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"{path}: time does not increase after sample {first}")
    return t, v


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _check_inputs(t, v, ui, pattern, start):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size or t.size < 2:
        raise MeasureError("time and voltage must be 1-D arrays of equal length, at least 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds non-finite values")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase monotonically")
    if not (np.isfinite(ui) and ui > 0):
        raise MeasureError(f"unit interval must be positive, not {ui!r}")
    if not (np.isfinite(start) and t[0] <= start < t[-1]):
        raise MeasureError(f"start {start!r} lies outside the waveform {t[0]!r} to {t[-1]!r}")

    pattern = np.asarray(pattern)
    if pattern.ndim != 1 or pattern.size < 2:
        raise MeasureError("pattern must be a 1-D bit sequence of at least 2 bits")
    if np.any((pattern != 0) & (pattern != 1)):
        raise MeasureError("pattern holds values other than 0 and 1")
    if pattern.min() == pattern.max():
        raise MeasureError("pattern must hold both ones and zeros")
    return t, v, float(ui), pattern.astype(np.int64), float(start)


# ------------------------------------------------------------------------------
# Resampling and phase
# ------------------------------------------------------------------------------

def _resample(t, v, ui, start, count):
    # One spare UI each side lets the eye width run across the fold; points
    # outside the simulated span are NaN so they never count as open.
    index = np.arange(-POINTS_PER_UI, (count + 1) * POINTS_PER_UI)
    times = start + index * (ui / POINTS_PER_UI)
    grid = np.interp(times, t, v)
    grid[(times < t[0]) | (times > t[-1])] = np.nan
    return grid


def _blind_phase(folded):
    # Inner opening per phase: the smallest positive sample plus the smallest
    # magnitude of a negative one, with no knowledge of the bits.
    positive = np.where(folded > 0, folded, np.inf).min(axis=0)
    negative = np.where(folded <= 0, -folded, np.inf).min(axis=0)
    opening = np.where(np.isfinite(positive) & np.isfinite(negative),
                       positive + negative, -np.inf)

    # Flat tops tie over many phases, so take the centre of the longest
    # circular run within the tolerance of the best opening.
    best = opening.max()
    near = opening >= best - TIE_TOLERANCE_V
    if near.all():
        return 0
    origin = int(np.argmin(near))
    rolled = np.roll(near, -origin)
    best_start, best_length, run_start = 0, 0, None
    for position in range(rolled.size + 1):
        inside = position < rolled.size and rolled[position]
        if inside and run_start is None:
            run_start = position
        elif not inside and run_start is not None:
            if position - run_start > best_length:
                best_start, best_length = run_start, position - run_start
            run_start = None
    return (origin + best_start + (best_length - 1) // 2) % folded.shape[1]


# ------------------------------------------------------------------------------
# Alignment
# ------------------------------------------------------------------------------

def _align(decisions, pattern):
    """Cyclic correlation of the decisions against every shift of the pattern.

    Bit k is compared with pattern[(k + shift) % period]. In +-1 form the peak
    must reach half the bit count and every other shift must stay at or below
    half the peak, or no shift is accepted.
    """
    period = pattern.size
    count = decisions.size
    signed = 2.0 * decisions - 1.0
    folded = np.bincount(np.arange(count) % period, weights=signed, minlength=period)
    expected = 2.0 * pattern - 1.0
    spectrum = np.conj(np.fft.rfft(folded)) * np.fft.rfft(expected)
    correlation = np.rint(np.fft.irfft(spectrum, n=period)).astype(np.int64)

    shift = int(np.argmax(correlation))
    peak = int(correlation[shift])
    others = np.delete(correlation, shift)
    side = int(others.max()) if others.size else 0
    if peak < PEAK_MIN_RATIO * count:
        raise MeasureError(
            f"no alignment: best correlation {peak} of {count} bits is below "
            f"{PEAK_MIN_RATIO * count:g} (stuck, dead or inverted data)")
    if side > SIDE_MAX_RATIO * peak:
        raise MeasureError(
            f"no unique alignment: peak {peak} at shift {shift}, next {side}")
    return shift


# ------------------------------------------------------------------------------
# Eye width
# ------------------------------------------------------------------------------

def _edge(margins, centre, step):
    position = centre
    while True:
        following = position + step
        if following < 0 or following >= margins.size:
            return float(position)
        if not margins[following] > 0:
            fraction = margins[position] / (margins[position] - margins[following]) \
                if np.isfinite(margins[following]) else 0.0
            return position + step * fraction
        position = following


def _eye_width(grid, phase, signs, count):
    # The best phase of a lossy channel sits near the late end of its eye, so
    # the span is searched a whole UI each way rather than half a UI.
    half = POINTS_PER_UI
    offsets = np.arange(-half, half + 1)
    base = POINTS_PER_UI + np.arange(count) * POINTS_PER_UI + phase
    samples = grid[base[:, None] + offsets[None, :]] * signs[:, None]
    valid = np.isfinite(samples)
    margins = np.where(valid, samples, np.inf).min(axis=0)
    margins[~valid.any(axis=0)] = np.nan

    if not margins[half] > 0:
        return 0.0
    left = _edge(margins, half, -1)
    right = _edge(margins, half, +1)
    return min((right - left) / POINTS_PER_UI, 1.0)


# ------------------------------------------------------------------------------
# Analysis
# ------------------------------------------------------------------------------

def analyse(t, v, ui, pattern, start):
    """Judge the bits after start against a repeating pattern.

    Returns errors, bits_checked, eye_height_mv, eye_width_ui, phase_ui and
    shift, where bit k after start is compared with pattern[(k + shift) % P].
    """
    t, v, ui, pattern, start = _check_inputs(t, v, ui, pattern, start)

    count = int(np.floor((t[-1] - start) / ui * (1 + 1e-12)))
    if count < pattern.size:
        raise MeasureError(
            f"only {count} whole UIs after start, one pattern period needs {pattern.size}")

    grid = _resample(t, v, ui, start, count)
    folded = grid[POINTS_PER_UI:(count + 1) * POINTS_PER_UI].reshape(count, POINTS_PER_UI)
    swing = np.ptp(folded)
    if swing < DEAD_SWING_V:
        raise MeasureError(
            f"dead waveform: {swing * 1e3:.3f} mV peak to peak after start")

    phase = _blind_phase(folded)
    samples = folded[:, phase]
    decisions = (samples > 0).astype(np.int64)
    shift = _align(decisions, pattern)

    expected = pattern[(np.arange(count) + shift) % pattern.size]
    errors = int(np.count_nonzero(decisions != expected))
    # A lone error can leave the smallest one below the largest zero yet above
    # every other zero, so a closed eye counts only the overdrive of the wrong
    # side of 0 V and never reads positive.
    lowest_one = samples[expected == 1].min()
    highest_zero = samples[expected == 0].max()
    if lowest_one > 0 and highest_zero <= 0:
        height = (lowest_one - highest_zero) * 1e3
    else:
        height = (min(lowest_one, 0.0) - max(highest_zero, 0.0)) * 1e3
    width = _eye_width(grid, phase, 2.0 * expected - 1.0, count)

    return {
        "errors":        errors,
        "bits_checked":  count,
        "eye_height_mv": float(height),
        "eye_width_ui":  float(width),
        "phase_ui":      phase / POINTS_PER_UI,
        "shift":         shift,
    }


# ------------------------------------------------------------------------------
# Eye plot
# ------------------------------------------------------------------------------

def eye_png(t, v, ui, start, path, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib.figure import Figure

    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    count = int(np.floor((t[-1] - start) / ui)) - 1
    if count < 1:
        raise MeasureError("fewer than two UIs after start to plot")

    span = 2 * POINTS_PER_UI
    index = np.arange(count * POINTS_PER_UI + span)
    grid = np.interp(start + index * (ui / POINTS_PER_UI), t, v) * 1e3
    traces = np.lib.stride_tricks.sliding_window_view(grid, span + 1)[::POINTS_PER_UI][:count]
    phase = np.arange(span + 1) / POINTS_PER_UI

    figure = Figure(figsize=(4.0, 3.0), dpi=100)
    axes = figure.add_subplot()
    axes.plot(phase, traces.T, color="tab:blue", linewidth=0.5, alpha=0.3)
    axes.axhline(0.0, color="grey", linewidth=0.5)
    axes.set_xlim(0.0, 2.0)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("differential voltage (mV)")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aalspur.measure",
                                     description="Far-end bit errors and eye of a PRBS waveform")
    parser.add_argument("wave", help="ngspice wrdata file (time, differential voltage)")
    parser.add_argument("--ui", type=float, required=True, help="unit interval in seconds")
    parser.add_argument("--start", type=float, required=True, help="judge bits after this time")
    parser.add_argument("--prbs", type=int, choices=(7, 15), default=7)
    parser.add_argument("--seed", type=int, default=None)
    parser.add_argument("--png", default=None, help="also write a folded eye plot")
    args = parser.parse_args(argv)

    try:
        pattern = prbs.bits(args.prbs, prbs.period(args.prbs), args.seed)
        t, v = read_wave(args.wave)
        result = analyse(t, v, args.ui, pattern, args.start)
        if args.png:
            eye_png(t, v, args.ui, args.start, args.png, f"PRBS{args.prbs} {args.wave}")
    except (ValueError, OSError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1

    print(f"errors = {result['errors']}")
    print(f"bits_checked = {result['bits_checked']}")
    print(f"eye_height_mv = {result['eye_height_mv']:.3f}")
    print(f"eye_width_ui = {result['eye_width_ui']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
