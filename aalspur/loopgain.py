# ==============================================================================
# loopgain.py  Loop gain from a double injection, phase margin
# ==============================================================================

from pathlib import Path

import numpy as np

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

DC_PHASE_LIMIT_DEG = 10.0


class LoopGainError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------

def read_table(path, count):
    """Scale and count vectors of an ngspice wrdata file.

    wrdata writes a scale column before every vector, so a file of count
    vectors has 2 x count columns, and every scale column must agree.
    """
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise LoopGainError(f"{path} is missing or empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise LoopGainError(f"{path} is garbled: {error}") from None
    if data.shape[1] != 2 * count:
        raise LoopGainError(f"{path} has {data.shape[1]} columns, {2 * count} expected")
    if not np.all(np.isfinite(data)):
        raise LoopGainError(f"{path} holds non-finite values")
    scale = data[:, 0]
    if any(not np.array_equal(scale, data[:, 2 * index]) for index in range(count)):
        raise LoopGainError(f"{path} has scale columns that differ")
    return scale, [data[:, 2 * index + 1] for index in range(count)]


# ------------------------------------------------------------------------------
# Double injection
# ------------------------------------------------------------------------------

def _complex_array(name, values, size=None):
    try:
        array = np.asarray(values, dtype=complex)
    except (TypeError, ValueError):
        raise LoopGainError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size < 2:
        raise LoopGainError(f"{name} must be a 1-D array of at least 2 points")
    if size is not None and array.size != size:
        raise LoopGainError(f"{name} has {array.size} points, {size} expected")
    if not np.all(np.isfinite(array)):
        raise LoopGainError(f"{name} holds non-finite values")
    return array


def loop_gain(v_driver, v_load, i_driver, i_injected):
    """Loop gain T from Middlebrook's voltage and current injections.

    The voltage run drives a series source at the break and returns the
    driver-side and load-side node voltages. The current run shorts that
    source, injects i_injected into the load side, and returns the current
    that the driver side sends through the break towards the load. T is
    positive for negative feedback.
    """
    v_driver = _complex_array("v_driver", v_driver)
    size = v_driver.size
    v_load = _complex_array("v_load", v_load, size)
    i_driver = _complex_array("i_driver", i_driver, size)
    i_injected = _complex_array("i_injected", i_injected, size)
    i_load = i_driver + i_injected
    if np.any(v_load == 0) or np.any(i_load == 0):
        raise LoopGainError("a load-side voltage or current is zero")
    voltage_ratio = -v_driver / v_load
    current_ratio = -i_driver / i_load
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise LoopGainError("the two injections give no loop gain")
    return (voltage_ratio * current_ratio - 1) / denominator


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

def margins(frequency, gain):
    """DC gain, every unity-gain crossing and the smallest phase margin.

    The phase is unwrapped from the lowest frequency, where it must lie within
    DC_PHASE_LIMIT_DEG of 0 (negative feedback, below the first pole), so the
    gain there stands for the DC gain to within 0.2 dB. Every crossing of unity magnitude counts,
    so a loop that comes back above unity near a line resonance is judged at
    its worst crossing. Returns a dictionary.
    """
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or not np.all(np.isfinite(frequency)):
        raise LoopGainError("frequency must be a finite 1-D array of at least 2 points")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise LoopGainError("frequency must be positive and rising")
    gain = _complex_array("gain", gain, frequency.size)

    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise LoopGainError("the loop gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > DC_PHASE_LIMIT_DEG:
        raise LoopGainError(f"phase at {frequency[0]:.3g} Hz is {phase[0]:.1f} degrees, "
                            "so the loop is not negative feedback there")
    if magnitude[0] <= 1:
        raise LoopGainError("the loop gain is below unity at the lowest frequency")

    level = np.log(magnitude)
    logf = np.log(frequency)
    above = level > 0
    crossings = []
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        share = level[index] / (level[index] - level[index + 1])
        f_cross = float(np.exp(logf[index] + share * (logf[index + 1] - logf[index])))
        p_cross = float(phase[index] + share * (phase[index + 1] - phase[index]))
        margin = (180.0 + p_cross) % 360.0
        crossings.append((f_cross, margin - 360.0 if margin > 180.0 else margin))
    if not crossings:
        raise LoopGainError("the loop gain never falls to unity in the sweep")

    worst = min(crossings, key=lambda crossing: crossing[1])
    return {
        "dc_gain_db": float(20 * np.log10(magnitude[0])),
        "unity_hz": crossings[0][0],
        "phase_margin_deg": worst[1],
        "worst_unity_hz": worst[0],
        "crossings": crossings,
    }


# ------------------------------------------------------------------------------
# Settling after a step
# ------------------------------------------------------------------------------

def settling(t, v, start, band):
    """Final level, settling time and ringing of a step response.

    The final level is the mean over the last tenth of the record. The
    settling time is the last moment, after start, that v lies outside
    final +- band. Ringing is the size of each excursion about the final
    level, between its crossings, over the size of the one before it, and
    the largest such ratio is returned (0 for a response without a second
    excursion).
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size or t.size < 10:
        raise LoopGainError("time and value must be 1-D arrays of equal length, at least 10")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise LoopGainError("the step response holds non-finite values")
    if np.any(np.diff(t) <= 0):
        raise LoopGainError("time does not increase")
    if band <= 0:
        raise LoopGainError("the settling band must be positive")
    after = t >= start
    if after.sum() < 10 or not start > t[0]:
        raise LoopGainError("the record does not cover the step")
    t, v = t[after], v[after]

    tail = t >= t[-1] - 0.1 * (t[-1] - t[0])
    final = float(v[tail].mean())
    error = v - final
    outside = np.nonzero(np.abs(error) > band)[0]
    if outside.size and outside[-1] == t.size - 1:
        raise LoopGainError("the response has not settled by the end of the record")
    settle = float(t[outside[-1] + 1] - start) if outside.size else 0.0

    # Excursions between crossings of the final level, counted once outside the band
    sign = np.sign(error)
    edges = np.nonzero(sign[:-1] * sign[1:] < 0)[0] + 1
    peaks = [float(np.abs(piece).max()) for piece in np.split(error, edges) if piece.size]
    peaks = [peak for peak in peaks if peak > band]
    ratio = max((later / earlier for earlier, later in zip(peaks, peaks[1:])), default=0.0)
    return {"final": final, "settle": settle, "ringing": ratio,
            "peak": float(np.abs(error).max()), "excursions": len(peaks)}
