# ==============================================================================
# clock.py  High-time, code-table and detector ripple measurements
# ==============================================================================

import numpy as np

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

PERIOD_TOLERANCE = 0.01
CODES            = 32


class ClockError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size or t.size < 2:
        raise ClockError("time and voltage must be 1-D arrays of equal length, at least 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ClockError("waveform holds non-finite values")
    if np.any(np.diff(t) <= 0):
        raise ClockError("time does not increase monotonically")
    return t, v


def _positive(name, value):
    if not (np.isfinite(value) and value > 0):
        raise ClockError(f"{name} must be positive, not {value!r}")
    return float(value)


def read_clocks(path, count):
    """Time and count waveforms of an ngspice wrdata file with one time column."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.readlines()
    except FileNotFoundError:
        raise ClockError(f"{path}: no such waveform file") from None
    except UnicodeDecodeError:
        raise ClockError(f"{path}: not a text waveform file") from None
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != count + 1:
            raise ClockError(f"{path}:{number}: expected {count + 1} columns, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ClockError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    if len(rows) < 2:
        raise ClockError(f"{path}: fewer than two samples")
    data = np.array(rows)
    t = data[:, 0]
    waves = [_waveform(t, data[:, index])[1] for index in range(1, count + 1)]
    return (t, *waves)


# ------------------------------------------------------------------------------
# Edges and high times
# ------------------------------------------------------------------------------

def crossings(t, v, level, rising):
    """Times at which v crosses level in one direction, linearly interpolated."""
    t, v = _waveform(t, v)
    above = v >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def high_times(t, v, level, period, count):
    """The last count complete high pulses of a clock, with their period checked."""
    period = _positive("period", period)
    if int(count) != count or count < 1:
        raise ClockError(f"count must be a positive whole number, not {count!r}")
    rises = crossings(t, v, level, rising=True)
    falls = crossings(t, v, level, rising=False)
    pulses = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            pulses.append((rise, later[0]))
    if len(pulses) < count + 1:
        raise ClockError(f"{len(pulses)} complete high pulses, {count + 1} needed")
    pulses = np.array(pulses[-count - 1:])
    spacing = np.diff(pulses[:, 0])
    if np.any(np.abs(spacing - period) > PERIOD_TOLERANCE * period):
        raise ClockError(f"rising edges {spacing.min():.4g} to {spacing.max():.4g} s apart, "
                         f"period {period:.4g} s expected")
    widths = pulses[1:, 1] - pulses[1:, 0]
    if np.any(widths >= period):
        raise ClockError("a high pulse lasts a whole period or more")
    return widths


def high_time_error(t, v, level, period, count):
    """Mean high time of the last count pulses less half the period, s."""
    return float(np.mean(high_times(t, v, level, period, count)) - period / 2)


def sum_error(t, true, complement, level, period, count):
    """High times of a true and a complement clock added, less the period, s."""
    return (high_time_error(t, true, level, period, count)
            + high_time_error(t, complement, level, period, count))


# ------------------------------------------------------------------------------
# Code tables
# ------------------------------------------------------------------------------

def _table(errors):
    errors = np.asarray(errors, dtype=float)
    if errors.shape != (CODES,):
        raise ClockError(f"a code table holds {CODES} errors, not shape {errors.shape}")
    if not np.all(np.isfinite(errors)):
        raise ClockError("code table holds non-finite values")
    return errors


def steps(errors):
    """Steps between neighbouring codes, checked to rise with the code."""
    errors = _table(errors)
    difference = np.diff(errors)
    if np.any(difference <= 0):
        code = int(np.argmax(difference <= 0))
        raise ClockError(f"code table does not rise from code {code} to {code + 1}")
    return difference


def best_code(errors):
    """Code of the smallest error magnitude and that error."""
    errors = _table(errors)
    code = int(np.argmin(np.abs(errors)))
    return code, float(errors[code])


def balance(errors):
    """Last code below zero error and the step to the next, or None off the ends."""
    errors = _table(errors)
    difference = steps(errors)
    below = np.flatnonzero(errors < 0)
    if below.size == 0 or below[-1] == CODES - 1:
        return None
    code = int(below[-1])
    return code, float(difference[code])


def window_balance(errors):
    """Balance in a window of measured codes, given as a code-to-error mapping.

    Returns the last code below zero and the step to the next code, which
    must itself be measured. A window that falls with the code, or holds no
    change of sign between neighbouring codes, fails.
    """
    codes = sorted(errors)
    if len(codes) < 2 or any(code not in range(CODES) for code in codes):
        raise ClockError(f"window {codes!r} is not two or more codes within 0 to {CODES - 1}")
    values = np.array([errors[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ClockError("window holds non-finite values")
    if np.any(np.diff(values) <= 0):
        raise ClockError(f"codes {codes[0]} to {codes[-1]} do not rise with the code")
    for code in codes:
        if errors[code] < 0 and code + 1 in errors and errors[code + 1] >= 0:
            return code, float(errors[code + 1] - errors[code])
    raise ClockError(f"no balance between neighbouring codes of {codes[0]} to {codes[-1]}")


# ------------------------------------------------------------------------------
# Search for the smallest error
# ------------------------------------------------------------------------------

def first_window(predicted):
    """The two neighbouring codes around the zero of a predicted table.

    Takes the last code predicted below zero and the next one, or the end
    pair when the prediction does not change sign.
    """
    predicted = _table(predicted)
    below = np.flatnonzero(predicted < 0)
    low = min(int(below[-1]), CODES - 2) if below.size else 0
    return low, low + 1


def wider_window(errors, low, high):
    """The next window of a search for the smallest error, or None when done.

    errors maps measured codes to errors and holds every code from low to
    high. The window grows by one code towards the zero while its lower end
    reads above zero or its upper end below, and stops at the ends of the
    code range. In a table that rises with the code the smallest error then
    lies inside the window.
    """
    if not (0 <= low < high < CODES):
        raise ClockError(f"window {low!r} to {high!r} does not lie within 0 to {CODES - 1}")
    missing = [code for code in range(low, high + 1) if code not in errors]
    if missing:
        raise ClockError(f"codes {missing} of the window are not measured")
    values = np.array([errors[code] for code in range(low, high + 1)], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ClockError("window holds non-finite values")
    if values[0] > 0 and low > 0:
        return low - 1, high
    if values[-1] < 0 and high < CODES - 1:
        return low, high + 1
    return None


# ------------------------------------------------------------------------------
# Detector ripple
# ------------------------------------------------------------------------------

def sampled_ripple(t, difference, samples, period, vdd):
    """Filter difference at each sample less its one-period mean, as high time, s.

    A high-time error e gives a mean difference of 2 e vdd / period, so the
    same scale turns the ripple at the sampling instant into high time.
    """
    t, difference = _waveform(t, difference)
    period = _positive("period", period)
    vdd = _positive("vdd", vdd)
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size == 0:
        raise ClockError("no sampling instants")
    if samples.min() - period / 2 < t[0] or samples.max() + period / 2 > t[-1]:
        raise ClockError("a sampling instant lies within half a period of the waveform's ends")

    fine = np.linspace(-period / 2, period / 2, 401)
    ripple = []
    for sample in samples:
        window = np.interp(sample + fine, t, difference)
        mean = np.trapezoid(window, fine) / period
        ripple.append(np.interp(sample, t, difference) - mean)
    return np.array(ripple) * period / (2 * vdd)
