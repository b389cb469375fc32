# ==============================================================================
# model.py  Peak-distortion link model and preset choice
# ==============================================================================

import argparse
import math
import sys
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from aalspur import measure


# ==============================================================================
# Link budget assumptions
# ==============================================================================

NOISE_RMS_V      = 0.5e-3
JITTER_RMS_S     = 1.5e-12
Q_1E12           = 7.03
SENSITIVITY_V    = 10e-3
APERTURE_UI      = 0.15
MARGIN_MV_LIMIT  = 5.0           # mV, scale of margin_mv in the preset choice
MARGIN_UI_LIMIT  = 0.1           # UI, scale of margin_ui in the preset choice
PHASE_STEPS      = 256           # sampling phases per UI
SETTLE_UI        = 8
SETTLE_FRACTION  = 0.01
TIE_TOLERANCE_V  = 1e-9
SHORTEST_UI      = 16
PE_CODES         = (1, 2, 3)
CODES            = (0, 1, 2, 3)
FORMAT_VERSION   = 3
TIMING_SHAPE     = (2, 2, 2)


class ModelError(ValueError):
    pass


# ==============================================================================
# Block responses
# ==============================================================================

@dataclass
class Responses:
    """Far-end block responses of one channel at one corner, differential volts.

    Every array starts at its own t = 0 and holds the same number of samples,
    long enough to settle (less than 1 % of the main step's final value over
    its last 8 UI). Beyond its end each array is taken as settled.
    """
    dt: float                      # sample step of every array, s
    ui: float                      # unit interval, s (400 ps)
    main_step: np.ndarray          # response to one rising serial-data edge at t = 0 (mid-crossing at the
                                   # transmitter input), settled low level removed, pe_cur 0: the main current
                                   # going from -I to +I, so it settles at the full settled swing (about +0.3 V)
    emphasis_step: dict            # pe_cur (1, 2, 3) -> array E: far-end response to the window current going
                                   # from zero (tails in the dummies) to +aI, referred to its gate edge at t = 0,
                                   # extracted from runs with the main bridge switching (R10); E(inf) is
                                   # a / 2 of M(inf)
    early_delay: list              # 4 floats, s: serial input crossing to the window-opening gate edge, per early code
    late_delay: list               # 4 floats, s: serial input crossing to the window-closing gate edge, per late code
    duty_distortion: float         # s: high-time error e of the serialiser clock; even UIs last T + e, odd UIs
                                   # T - e, so alternate bit widths differ by 2e
    aggressor_step: list           # 2 arrays: far-end differential response at the victim receiver to one rising edge
                                   # of each aggressor's bench driver at t = 0 (300 mVppd into its line)
    corner: str = ""
    channel: int = 24
    edge_terms: dict = None        # (pe_cur, early, late) -> {"fall": D, "one": C1, "zero": C0}, each from the
                                   # bit's leading edge at t = 0 and settling to zero: D is the falling edge's
                                   # response less the rising one's (both taken positive-going), C1 and C0 the
                                   # response of a lone one or zero less its two edges as given by S and D
    edge_timing: np.ndarray = None # s, [parity, bit k-2, bit k]: start of an edge bit k against its slot kT on
                                   # the serialiser's grid, bit k-1 being the complement of bit k; without it
                                   # odd bits start e late and even bits on time


EDGE_TERMS = ("fall", "one", "zero")


def _array(value, name):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a numeric array") from None
    if array.ndim != 1:
        raise ModelError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds non-finite values")
    return array


def _scalar(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} is not finite")
    return number


def validate(responses):
    """Checks every field and returns a copy with float arrays, or raises ModelError."""
    if not isinstance(responses, Responses):
        raise ModelError(f"expected Responses, not {type(responses).__name__}")
    dt = _scalar(responses.dt, "dt")
    ui = _scalar(responses.ui, "ui")
    if dt <= 0 or ui <= 0:
        raise ModelError("dt and ui must be positive")
    if dt > ui / 8:
        raise ModelError(f"dt {dt:g} s is coarser than ui / 8")

    main = _array(responses.main_step, "main_step")
    length = main.size
    if length * dt < SHORTEST_UI * ui:
        raise ModelError(f"main_step spans {length * dt / ui:.1f} UI, at least {SHORTEST_UI} needed")
    final = main[-1]
    if not final > 0:
        raise ModelError(f"main_step settles at {final:g} V, a rising edge must settle above zero")

    if not isinstance(responses.emphasis_step, dict):
        raise ModelError("emphasis_step must be a dict of pe_cur to array")
    keys = set(responses.emphasis_step)
    if not keys or not keys <= set(PE_CODES):
        raise ModelError(f"emphasis_step keys are {sorted(keys, key=str)}, expected some of pe_cur 1, 2 and 3")
    emphasis = {code: _array(responses.emphasis_step[code], f"emphasis_step[{code}]") for code in sorted(keys)}

    delays = {}
    for name in ("early_delay", "late_delay"):
        values = getattr(responses, name)
        if values is None or len(values) != len(CODES):
            raise ModelError(f"{name} must hold {len(CODES)} values, one a code")
        delays[name] = [_scalar(value, f"{name}[{code}]") for code, value in enumerate(values)]
        if min(delays[name]) < 0:
            raise ModelError(f"{name} holds a negative delay")

    duty = _scalar(responses.duty_distortion, "duty_distortion")
    if abs(duty) >= ui / 2:
        raise ModelError(f"duty_distortion {duty:g} s is half a UI or more")

    if responses.aggressor_step is None or len(responses.aggressor_step) != 2:
        raise ModelError("aggressor_step must hold 2 arrays")
    aggressors = [_array(step, f"aggressor_step[{index}]")
                  for index, step in enumerate(responses.aggressor_step)]

    timing = None
    if responses.edge_timing is not None:
        try:
            timing = np.asarray(responses.edge_timing, dtype=float)
        except (TypeError, ValueError):
            raise ModelError("edge_timing is not a numeric array") from None
        if timing.shape != TIMING_SHAPE or not np.all(np.isfinite(timing)):
            raise ModelError(f"edge_timing must be a finite array of shape {TIMING_SHAPE}")
        if np.abs(timing).max() >= ui / 4:
            raise ModelError(f"edge_timing moves an edge by {np.abs(timing).max() * 1e12:.1f} ps, "
                             "a quarter UI or more")

    terms = {}
    if not isinstance(responses.edge_terms, (dict, type(None))):
        raise ModelError("edge_terms must be a dict of preset tuples")
    for key, entry in (responses.edge_terms or {}).items():
        if not (isinstance(key, tuple) and len(key) == 3 and isinstance(entry, dict)
                and set(entry) == set(EDGE_TERMS)):
            raise ModelError(f"edge_terms[{key!r}] must map a preset tuple to fall, one and zero")
        preset = check_preset(dict(zip(("pe_cur", "early", "late"), key)))
        terms[tuple(preset.values())] = {name: _array(entry[name], f"edge_terms[{key}][{name}]")
                                         for name in EDGE_TERMS}

    arrays = [("main_step", main)] + [(f"emphasis_step[{code}]", emphasis[code]) for code in emphasis]
    arrays += [(f"aggressor_step[{index}]", step) for index, step in enumerate(aggressors)]
    arrays += [(f"edge_terms[{key}][{name}]", entry[name]) for key, entry in terms.items() for name in EDGE_TERMS]
    tail = int(round(SETTLE_UI * ui / dt))
    for name, array in arrays:
        if array.size != length:
            raise ModelError(f"{name} has {array.size} samples, main_step has {length}")
        change = np.ptp(array[-tail:])
        if change > SETTLE_FRACTION * final:
            raise ModelError(f"{name} is not settled: it moves {change * 1e3:.2f} mV over its last "
                             f"{SETTLE_UI} UI, more than {SETTLE_FRACTION:.0%} of the main step")
    # A term left at a level would add it once an edge, without bound.
    for key, entry in terms.items():
        for name in EDGE_TERMS:
            if abs(entry[name][-1]) > SETTLE_FRACTION * final:
                raise ModelError(f"edge_terms[{key}][{name}] settles at {entry[name][-1] * 1e3:.2f} mV, "
                                 "not at zero")

    return Responses(dt=dt, ui=ui, main_step=main, emphasis_step=emphasis,
                     early_delay=delays["early_delay"], late_delay=delays["late_delay"],
                     duty_distortion=duty, aggressor_step=aggressors,
                     corner=str(responses.corner), channel=int(responses.channel), edge_terms=terms,
                     edge_timing=timing)


def check_preset(preset):
    try:
        values = {key: preset[key] for key in ("pe_cur", "early", "late")}
    except (KeyError, TypeError):
        raise ModelError(f"preset {preset!r} needs pe_cur, early and late") from None
    for key, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value not in CODES:
            raise ModelError(f"preset {key} must be a code 0 to 3, not {value!r}")
    return {key: int(value) for key, value in values.items()}


# ==============================================================================
# Step and pulse responses
# ==============================================================================

def _sampled(array, dt, x):
    # Holds the first value before t = 0 and the settled value after the end.
    grid = np.arange(array.size) * dt
    return np.interp(x, grid, array, left=array[0], right=array[-1])


def step_at(responses, preset, x):
    """Far-end step S(x) of one rising data edge at x = 0 under a preset.

    With symbols s_k in {-1, +1} the main bridge's current follows s(t). The
    emphasis bridge conducts only inside the window between the early and
    late copies of the data, d_e and d_l after it, with the early copy's
    polarity, and is steered into its dummies outside. Its current is
    therefore exactly a * (s_e - s_l) / 2, which is 0 outside the window and
    +-a inside. Both currents change by (s_k - s_k-1) / 2 units at each
    transition, so a rising edge gives

        S(x) = M(x) + E(x - d_e) - E(x - d_l)

    where M is the main step and E the response to the window current
    stepping from 0 to +a at its gate edge. A window longer than a UI or
    shorter than zero stays exact, because s_e and s_l are still delayed
    copies of the data.
    """
    x = np.asarray(x, dtype=float)
    step = _sampled(responses.main_step, responses.dt, x)
    if preset["pe_cur"]:
        if preset["pe_cur"] not in responses.emphasis_step:
            raise ModelError(f"no emphasis step was measured at pe_cur {preset['pe_cur']}")
        emphasis = responses.emphasis_step[preset["pe_cur"]]
        d_e = responses.early_delay[preset["early"]]
        d_l = responses.late_delay[preset["late"]]
        step = step + _sampled(emphasis, responses.dt, x - d_e) - _sampled(emphasis, responses.dt, x - d_l)
    return step


def pulse_at(responses, preset, x, width=None):
    """Pulse of one symbol: (S(x) - S(x - width)) / 2, a UI wide by default.

    A bit k from t_k to t_k+1 adds s_k * (S(t - t_k) - S(t - t_k+1)) / 2, so
    a waveform of equal bits is sum_k s_k h(t - kT) about the mid level
    S(inf) / 2, and an aggressor's step A gives g = (A(t) - A(t - T)) / 2.
    """
    width = responses.ui if width is None else width
    return 0.5 * (step_at(responses, preset, x) - step_at(responses, preset, np.asarray(x) - width))


def span(responses, preset):
    """Time after which every shifted step has settled."""
    shift = 0.0
    if preset["pe_cur"]:
        shift = max(responses.early_delay[preset["early"]], responses.late_delay[preset["late"]])
    return responses.main_step.size * responses.dt + shift + 2 * responses.ui


def pulse_response(responses, preset):
    """Victim pulse response h(t) on the Responses' time step, as (t, h)."""
    responses = validate(responses)
    preset = check_preset(preset)
    t = np.arange(int(math.ceil(span(responses, preset) / responses.dt)) + 1) * responses.dt
    return t, pulse_at(responses, preset, t)


def window(responses, early, late):
    """Emphasis window d_l - d_e of a code pair, in UI."""
    for name, code in (("early", early), ("late", late)):
        if code not in CODES:
            raise ModelError(f"{name} code must be 0 to 3, not {code!r}")
    return (float(responses.late_delay[late]) - float(responses.early_delay[early])) / float(responses.ui)


def edge_terms_at(responses, preset, x):
    """Edge terms D(x), C1(x) and C0(x) of a preset, zero where none were measured.

    The bridges do not switch alike on both edges, and an emphasis window
    that opens while the gates of the one before still conduct is cut
    short, so S alone misses two things. A falling edge gives -(S(x) + D(x)), and a bit that differs from
    both neighbours adds C1 (a one) or C0 (a zero) from its leading edge.
    """
    x = np.asarray(x, dtype=float)
    entry = (responses.edge_terms or {}).get((preset["pe_cur"], preset["early"], preset["late"]))
    if entry is None:
        return {name: np.zeros(x.shape) for name in EDGE_TERMS}
    return {name: _sampled(entry[name], responses.dt, x) for name in EDGE_TERMS}


def has_edge_terms(responses, preset):
    return (preset["pe_cur"], preset["early"], preset["late"]) in (responses.edge_terms or {})


# ------------------------------------------------------------------------------
# Serial edge timing
# ------------------------------------------------------------------------------

def edge_offsets(responses):
    """Start of an edge bit against its slot, s, as [parity, bit k-2, bit k]."""
    if responses.edge_timing is not None:
        return np.asarray(responses.edge_timing, dtype=float)
    table = np.zeros(TIMING_SHAPE)
    table[1] = responses.duty_distortion
    return table


def bit_starts(responses, bits, start=0.0, parity=0):
    """Start time of each bit, bit k in the slot from start + kT, of parity k + parity.

    Bits before the sequence hold its first bit. Only the starts of edge
    bits change a waveform, the others are given for completeness.
    """
    bits = np.asarray(bits).astype(int)
    index = np.arange(bits.size)
    earlier = np.concatenate([np.full(2, bits[0]), bits[:-2]])[:bits.size]
    offsets = edge_offsets(responses)[(index + parity) % 2, earlier, bits]
    return start + index * responses.ui + offsets


# ==============================================================================
# Peak distortion
# ==============================================================================

def _cursors(responses, preset, taus, parity):
    """Cursor matrix [tau, m]: the bit m places before the sampled one, at tau.

    A high-time error e of the serialiser clock makes even bits last T + e
    and odd bits T - e, so bit k starts at kT + e * (k mod 2) and its pulse
    is as wide as the bit. The receiver samples on a uniform grid, so even
    and odd sampled bits (parity 0 and 1) see different cursors.
    """
    ui, duty = responses.ui, responses.duty_distortion
    first = -int(math.ceil(taus.max() / ui)) - 1
    last = int(math.ceil((span(responses, preset) - taus.min()) / ui)) + 1
    offsets = np.arange(first, last + 1)

    # Bit n - m of an even n is odd when m is odd, and of an odd n when m is even.
    odd = (offsets % 2 == 1) if parity == 0 else (offsets % 2 == 0)
    starts = np.where(odd, duty, 0.0)
    widths = np.where(odd, ui - duty, ui + duty)
    x = taus[:, None] + offsets[None, :] * ui - starts[None, :]
    return offsets, pulse_at(responses, preset, x, widths[None, :])


def half_eye(responses, preset, taus, parity=0):
    """Inner half-eye b(tau) = h(tau) - sum over k != 0 of |h(tau + kT)|, and h(tau).

    The worst pattern puts every other bit against the sampled one, so b is
    the lowest sample of a one and, mirrored, the highest of a zero. With
    edge terms the bits no longer add independently, and b is half the gap
    between the chain's lowest one and highest zero.
    """
    offsets, cursors = _cursors(responses, preset, taus, parity)
    main = cursors[:, offsets == 0][:, 0]
    if has_edge_terms(responses, preset) or responses.edge_timing is not None:
        lowest, highest = chain_extremes(responses, preset, taus, parity)
        return 0.5 * (lowest - highest), main
    others = np.abs(cursors[:, offsets != 0]).sum(axis=1)
    return main - others, main


def chain_extremes(responses, preset, taus, parity=0):
    """Lowest sample of a one and highest of a zero over every bit pattern, at each tau.

    Bit j starts at t_j and its edge terms reach back to its neighbours, so
    the sample of bit n at nT + tau is

        v = (b_first-1 - 1/2) S(inf) + sum over j of g_j(b_j-2, b_j-1, b_j, b_j+1)

        g_j = (b_j - b_j-1) S(x_j) - [b_j-1 > b_j] D(x_j)
              + [b_j-1 != b_j != b_j+1] (b_j C1(x_j) + (1 - b_j) C0(x_j))

    with x_j = nT + tau - t_j, and t_j = jT plus the edge offset of the
    parity of j + parity, b_j-2 and b_j. Each term depends on four
    neighbouring bits only, so a pass over j that keeps the best sum for
    each state (b_j-1, b_j, b_j+1) finds the exact extreme. Without edge
    terms and edge timing this is the peak distortion of half_eye.
    """
    ui = responses.ui
    taus = np.asarray(taus, dtype=float)
    first = -int(math.ceil((span(responses, preset) - taus.min()) / ui)) - 1
    last = int(math.ceil(taus.max() / ui)) + 1
    bits = np.arange(first, last + 1)
    table = edge_offsets(responses)
    settled = responses.main_step[-1]
    states = [(a, b, c) for a in (0, 1) for b in (0, 1) for c in (0, 1)]

    # Step and terms of every column at each start that its bits can give
    shapes = {}
    for earlier in (0, 1):
        for bit in (0, 1):
            starts = bits * ui + table[(bits + parity) % 2, earlier, bit]
            x = taus[:, None] - starts[None, :]
            shapes[(earlier, bit)] = (step_at(responses, preset, x), edge_terms_at(responses, preset, x))

    def term(column, earlier, before, bit, after):
        if before == bit:
            return 0.0
        step, terms = shapes[(earlier, bit)]
        value = (bit - before) * step[:, column]
        if before > bit:
            value = value - terms["fall"][:, column]
        if bit != after:
            value = value + terms["one" if bit else "zero"][:, column]
        return value

    def extreme(target, sign):
        # best[(a, b, c)] holds the smallest sign * v over the bits up to c = b_j, with a, b = b_j-2, b_j-1
        best = {(a, b, c): np.full(taus.size, sign * (b - 0.5) * settled) for a, b, c in states}
        for column, bit_index in enumerate(bits):
            following = {}
            for before, bit, after in states:
                options = [best[(earlier, before, bit)] + sign * term(column, earlier, before, bit, after)
                           for earlier in (0, 1)]
                following[(before, bit, after)] = np.minimum(*options)
            if bit_index == 0:
                for state in following:
                    if state[1] != target:
                        following[state] = np.full(taus.size, np.inf)
            best = following
        return sign * np.minimum.reduce(list(best.values()))

    return extreme(1, 1.0), extreme(0, -1.0)


def aggressor_sweep(responses, index, phases):
    """Worst crosstalk sum over k of |g(u + kT)| at each offset u, in V.

    An aggressor whose bits start phi after the victim's adds at most that
    sum at u = tau - phi to a sample taken tau after a victim bit's start.
    """
    ui, step = responses.ui, responses.aggressor_step[index]
    length = step.size * responses.dt
    offsets = np.arange(-int(math.ceil(phases.max() / ui)) - 1, int(math.ceil(length / ui)) + 3)
    x = phases[:, None] + offsets[None, :] * ui
    pulse = 0.5 * (_sampled(step, responses.dt, x) - _sampled(step, responses.dt, x - ui))
    return np.abs(pulse).sum(axis=1)


def aggressor_worst(responses, index, steps=PHASE_STEPS):
    """Offset u in [0, T) that maximises an aggressor's crosstalk, and that crosstalk."""
    phases = np.arange(steps) * responses.ui / steps
    total = aggressor_sweep(responses, index, phases)
    best = int(np.argmax(total))
    return phases[best], float(total[best])


@dataclass
class Eye:
    """Peak-distortion eye of one preset at one corner, volts and seconds."""
    preset: dict
    corner: str
    channel: int
    ui: float
    taus: np.ndarray                 # sampling delay after the victim bit's slot start, s
    eye: np.ndarray                  # worst-case eye height, no noise or jitter
    contour: np.ndarray              # eye height at 1e-12
    best: int                        # index of the best phase in taus
    margin_mv: float
    margin_ui: float
    width_ui: float
    eye_mv: float                    # contour height at the best phase
    main_cursor_mv: float            # h at the best phase, equal bit widths
    aggressor_mv: list               # worst eye height taken by each aggressor, 2 * X
    aggressor_offsets: list          # u of each aggressor's worst, s
    window_ui: float
    noise_rms: float = NOISE_RMS_V
    jitter_rms: float = JITTER_RMS_S

    @property
    def best_phase(self):
        return float(self.taus[self.best])

    @property
    def best_phase_ui(self):
        return (self.best_phase / self.ui) % 1.0

    @property
    def aggressor_phases_ui(self):
        """Worst phase of each aggressor in UI, 0 to 1.

        The phase is the time from a victim bit's crossing at the serial
        input to the next crossing of an aggressor bit at its bench driver,
        the references of main_step and aggressor_step.
        """
        return [((self.best_phase - offset) / self.ui) % 1.0 for offset in self.aggressor_offsets]


def _phase_grid(responses, preset, steps):
    # Two UIs centred on the peak hold every phase at which the eye can open.
    ui = responses.ui
    coarse = np.arange(int(math.ceil(span(responses, preset) / (ui / 16)))) * ui / 16
    peak = coarse[int(np.argmax(pulse_at(responses, preset, coarse)))]
    start = max(peak - ui, 0.0)
    return start + np.arange(2 * steps + 1) * ui / steps


def _aperture_minimum(contour, half):
    padded = np.concatenate([np.full(half, -np.inf), contour, np.full(half, -np.inf)])
    return np.lib.stride_tricks.sliding_window_view(padded, 2 * half + 1).min(axis=1)


def _best_centre(floor):
    # Flat tops tie over many phases, so take the middle of the longest run
    # within TIE_TOLERANCE_V of the best, the first such run on a tie.
    near = floor >= floor.max() - TIE_TOLERANCE_V
    best_start, best_length, start = 0, 0, None
    for position in range(near.size + 1):
        inside = position < near.size and near[position]
        if inside and start is None:
            start = position
        elif not inside and start is not None:
            if position - start > best_length:
                best_start, best_length = start, position - start
            start = None
    return best_start + (best_length - 1) // 2


def _open_width(contour, best, taus, level):
    if not contour[best] >= level:
        return 0.0

    def edge(direction):
        position = best
        while 0 <= position + direction < contour.size and contour[position + direction] >= level:
            position += direction
        following = position + direction
        if not 0 <= following < contour.size:
            return taus[position]
        fraction = (contour[position] - level) / (contour[position] - contour[following])
        return taus[position] + direction * fraction * (taus[1] - taus[0])

    return edge(+1) - edge(-1)


def analyse(responses, preset, noise_rms=NOISE_RMS_V, jitter_rms=JITTER_RMS_S, steps=PHASE_STEPS):
    """Peak-distortion eye, contour at 1e-12 and both margins of one preset.

    Each aggressor's phase is swept over one UI on its own at every sampling
    delay, so each costs its worst sum X whatever the delay, and the eye
    height is 2 * (b - X1 - X2), the worse of the even and odd bits' eyes.

    The 1e-12 contour is an estimate. Each rail moves by Gaussian noise of
    noise_rms and by random jitter of jitter_rms, which the sampling instant
    turns into voltage through the local slope b' of the half-eye itself,
    the slope of the worst-case trace. Taken as independent they give
    sigma = sqrt(noise_rms^2 + (jitter_rms * b')^2), and each rail gives up
    Q * sigma, Q = 7.03 for a one-sided Gaussian tail of 1e-12, so the
    contour is 2 * (b - X1 - X2 - Q * sigma). No other noise or jitter and
    no tail beyond the Gaussian is counted.

    margin_mv is the smallest contour height inside a 0.15 UI aperture
    centred on the best phase, less the 10 mV sensitivity. The best phase is
    the aperture centre that makes that smallest height largest. margin_ui is
    the width of the phase range around the best phase over which the
    contour stays at or above 10 mV, less the aperture.
    """
    responses = validate(responses)
    preset = check_preset(preset)
    if not (noise_rms >= 0 and jitter_rms >= 0):
        raise ModelError("noise and jitter must not be negative")
    ui = responses.ui

    taus = _phase_grid(responses, preset, steps)
    worst = [aggressor_worst(responses, index, steps) for index in (0, 1)]
    crosstalk = sum(total for _, total in worst)

    eyes, contours = [], []
    for parity in (0, 1):
        boundary, _ = half_eye(responses, preset, taus, parity)
        slope = np.gradient(boundary, taus)
        sigma = np.sqrt(noise_rms ** 2 + (jitter_rms * slope) ** 2)
        eyes.append(2 * (boundary - crosstalk))
        contours.append(2 * (boundary - crosstalk - Q_1E12 * sigma))
    eye = np.minimum(*eyes)
    contour = np.minimum(*contours)

    half = int(round(APERTURE_UI / 2 * steps))
    floor = _aperture_minimum(contour, half)
    best = _best_centre(floor)
    width = _open_width(contour, best, taus, SENSITIVITY_V) / ui
    main = pulse_at(responses, preset, taus[best])

    return Eye(preset=preset, corner=responses.corner, channel=responses.channel, ui=ui,
               taus=taus, eye=eye, contour=contour, best=best,
               margin_mv=float((floor[best] - SENSITIVITY_V) * 1e3),
               margin_ui=float(width - APERTURE_UI), width_ui=float(width),
               eye_mv=float(contour[best] * 1e3), main_cursor_mv=float(main * 1e3),
               aggressor_mv=[2 * total * 1e3 for _, total in worst],
               aggressor_offsets=[float(offset) for offset, _ in worst],
               window_ui=window(responses, preset["early"], preset["late"]),
               noise_rms=noise_rms, jitter_rms=jitter_rms)


# ==============================================================================
# Ideal-driver bound
# ==============================================================================

IDEAL_PRESET = {"pe_cur": 3, "early": 0, "late": 0}


def emphasis_ratio(main_step, emphasis_step):
    """Emphasis-to-main current ratio a = 2 E(inf) / M(inf).

    M steps the main current from -I to +I and E the window current from 0
    to +aI, so M(inf) carries two units and E(inf) carries a.
    """
    main = _array(main_step, "main step")
    emphasis = _array(emphasis_step, "emphasis step")
    if main.size < 2 or main.size != emphasis.size:
        raise ModelError(f"main and emphasis steps hold {main.size} and {emphasis.size} samples, "
                         "equal and at least 2 needed")
    if not main[-1] > 0:
        raise ModelError(f"main step settles at {main[-1]:g} V, a rising edge must settle above zero")
    if emphasis[-1] < 0:
        raise ModelError(f"emphasis step settles at {emphasis[-1]:g} V, against the main step")
    return float(2 * emphasis[-1] / main[-1])


def ideal_responses(shape, level, ratio, aggressor_step, dt, ui, corner="", channel=24):
    """Responses of an ideal current-mode driver whose window is exactly one UI.

    shape is the far-end step of an ideal current ramp, scaled here to
    settle at level, so M = level * U with U(inf) = 1 and E = ratio / 2 * M.
    The window opens at the main edge and closes one UI later, so the
    driver's current is the two-tap FIR of levels (1 + a) and 1. Use it
    with IDEAL_PRESET.
    """
    shape = _array(shape, "ideal shape")
    level = _scalar(level, "main level")
    ratio = _scalar(ratio, "emphasis ratio")
    if shape.size < 2 or not shape[-1] > 0:
        raise ModelError("ideal shape must settle above zero")
    if not level > 0:
        raise ModelError(f"main level is {level:g} V, it must be above zero")
    if ratio < 0:
        raise ModelError(f"emphasis ratio {ratio:g} is negative")
    main = level * shape / shape[-1]
    emphasis = {IDEAL_PRESET["pe_cur"]: ratio / 2 * main}
    return validate(Responses(dt=dt, ui=ui, main_step=main, emphasis_step=emphasis,
                              early_delay=[0.0] * len(CODES), late_delay=[ui] * len(CODES),
                              duty_distortion=0.0, aggressor_step=list(aggressor_step),
                              corner=corner, channel=channel))


def ideal_eye(shape, level, ratio, aggressor_step, dt, ui, noise_rms=NOISE_RMS_V, jitter_rms=JITTER_RMS_S):
    """Eye and margins of the ideal driver at a main level and ratio."""
    responses = ideal_responses(shape, level, ratio, aggressor_step, dt, ui)
    return analyse(responses, IDEAL_PRESET, noise_rms, jitter_rms)


# ==============================================================================
# Code steps of a delay line
# ==============================================================================

def code_steps(delays):
    """Largest and smallest step between neighbouring codes, s.

    Steps are taken in code order, delay[k + 1] - delay[k], because each
    code is meant to delay more than the one before. A code that delays
    less reads a negative step.
    """
    values = _array(delays, "code delays")
    if values.size != len(CODES):
        raise ModelError(f"code delays hold {values.size} values, one for each of {len(CODES)} codes")
    steps = np.diff(values)
    return float(steps.max()), float(steps.min())


# ==============================================================================
# Waveform of given bit sequences
# ==============================================================================

def _symbols(bits, name):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 2:
        raise ModelError(f"{name} must be a 1-D bit sequence of at least 2 bits")
    if np.any((bits != 0) & (bits != 1)):
        raise ModelError(f"{name} holds values other than 0 and 1")
    return 2.0 * bits.astype(float) - 1.0


def waveform(responses, preset, bits, t, start=0.0, aggressors=(), parity=0, starts=None):
    """Far-end differential waveform of a victim bit sequence and aggressor sequences.

    Victim bit k starts as bit_starts places it, or at starts[k] when the
    start times are given. Each aggressor is (bits,
    offset) with its bit k starting at offset + kT. Every sequence holds its
    first bit before it starts and its last bit after it ends, so the
    waveform begins settled.
    """
    responses = validate(responses)
    preset = check_preset(preset)
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2 or not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise ModelError("time must be a 1-D increasing array of finite values")
    ui = responses.ui

    symbols = _symbols(bits, "victim bits")
    if starts is None:
        starts = bit_starts(responses, symbols > 0, start, parity)
    else:
        starts = _array(starts, "bit starts")
        if starts.size != symbols.size or np.any(np.diff(starts) <= 0):
            raise ModelError("bit starts must increase, one a bit")
    settled = responses.main_step[-1]
    v = np.full(t.size, symbols[0] * settled / 2)
    edges = np.flatnonzero(np.diff(symbols)) + 1
    for k in edges:
        x = t - starts[k]
        v += (symbols[k] - symbols[k - 1]) / 2 * step_at(responses, preset, x)
        if has_edge_terms(responses, preset):
            terms = edge_terms_at(responses, preset, x)
            if symbols[k] < 0:
                v -= terms["fall"]
            if k + 1 < symbols.size and symbols[k + 1] != symbols[k]:
                v += terms["one" if symbols[k] > 0 else "zero"]

    if len(aggressors) > 2:
        raise ModelError("at most two aggressors")
    for number, entry in enumerate(aggressors):
        try:
            aggressor_bits, offset = entry
        except (TypeError, ValueError):
            raise ModelError(f"aggressor {number + 1} must be a (bits, offset) pair") from None
        step = responses.aggressor_step[number]
        levels = _symbols(aggressor_bits, f"aggressor {number + 1} bits")
        offset = _scalar(offset, f"aggressor {number + 1} offset")
        v += levels[0] * step[-1] / 2
        for k in np.flatnonzero(np.diff(levels)) + 1:
            v += (levels[k] - levels[k - 1]) / 2 * _sampled(step, responses.dt, t - offset - k * ui)
    return v


def sequence_eye(responses, preset, bits, pattern, t, judge_from, start=0.0, aggressors=(), parity=0,
                 starts=None):
    """Model eye of a given sequence, judged as the transistor waveform is judged."""
    v = waveform(responses, preset, bits, t, start, aggressors, parity, starts)
    try:
        result = measure.analyse(t, v, responses.ui, pattern, judge_from)
    except measure.MeasureError as error:
        raise ModelError(f"model waveform: {error}") from error
    return result, v


# ==============================================================================
# Preset choice
# ==============================================================================

def score(eyes):
    """Smallest normalised margin over corners, each margin over its limit."""
    return min(min(eye.margin_mv / MARGIN_MV_LIMIT, eye.margin_ui / MARGIN_UI_LIMIT) for eye in eyes)


def all_presets():
    return [{"pe_cur": p, "early": e, "late": l} for p in CODES for e in CODES for l in CODES]


def choose_presets(corners, candidates=None):
    """Preset of one channel that maximises the smallest margin over the corners.

    margin_mv is scaled by 5 mV and margin_ui by 0.1 UI, the limits that the
    margins are held to, so a score of 1 meets both at the worst corner. Ties
    go to the larger sum of scaled margins over all corners, then to the
    smallest pe_cur, early and late codes in that order. Returns the preset
    and its Eye at each corner.
    """
    corners = [validate(responses) for responses in corners]
    if not corners:
        raise ModelError("no corner responses given")
    channels = {responses.channel for responses in corners}
    if len(channels) != 1:
        raise ModelError(f"responses of more than one channel: {sorted(channels)}")
    candidates = all_presets() if candidates is None else [check_preset(p) for p in candidates]
    if not candidates:
        raise ModelError("no candidate presets")

    ranked = []
    for preset in candidates:
        eyes = [analyse(responses, preset) for responses in corners]
        total = sum(eye.margin_mv / MARGIN_MV_LIMIT + eye.margin_ui / MARGIN_UI_LIMIT for eye in eyes)
        key = (-score(eyes), -total, preset["pe_cur"], preset["early"], preset["late"])
        ranked.append((key, preset, eyes))
    ranked.sort(key=lambda entry: entry[0])
    _, preset, eyes = ranked[0]
    return preset, eyes


# ==============================================================================
# Responses files
# ==============================================================================

def save_responses(responses, path):
    """Writes a checked Responses as a numpy .npz file."""
    responses = validate(responses)
    path = Path(path)
    if path.suffix != ".npz":
        raise ModelError(f"{path} must end in .npz")
    arrays = {
        "format_version": np.array(FORMAT_VERSION),
        "dt": np.array(responses.dt),
        "ui": np.array(responses.ui),
        "duty_distortion": np.array(responses.duty_distortion),
        "corner": np.array(responses.corner),
        "channel": np.array(responses.channel),
        "main_step": responses.main_step,
        "early_delay": np.array(responses.early_delay),
        "late_delay": np.array(responses.late_delay),
        "emphasis_codes": np.array(sorted(responses.emphasis_step)),
        "edge_presets": np.array(sorted(responses.edge_terms), dtype=int).reshape(-1, 3),
        "edge_timing": np.zeros(0) if responses.edge_timing is None else responses.edge_timing,
    }
    for code, step in responses.emphasis_step.items():
        arrays[f"emphasis_step_{code}"] = step
    for index, step in enumerate(responses.aggressor_step, start=1):
        arrays[f"aggressor_step_{index}"] = step
    for key, entry in responses.edge_terms.items():
        for name in EDGE_TERMS:
            arrays[_term_name(key, name)] = entry[name]
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        np.savez(path, **arrays)
    except OSError as error:
        raise ModelError(f"cannot write {path}: {error.strerror or error}") from error
    return path


def _term_name(key, name):
    return "edge_" + "_".join(str(int(code)) for code in key) + "_" + name


def load_responses(path):
    """Reads and checks a Responses written by save_responses.

    Files of format 1 hold every emphasis code and no edge terms, and files
    of format 1 and 2 no edge timing.
    """
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such responses file")
    try:
        with np.load(path, allow_pickle=False) as data:
            stored = {key: data[key] for key in data.files}
    except (OSError, ValueError, zipfile.BadZipFile, EOFError) as error:
        raise ModelError(f"{path}: not a responses file ({error})") from None

    if "format_version" not in stored:
        raise ModelError(f"{path}: missing format_version")
    version = int(stored["format_version"])
    if version not in (1, 2, FORMAT_VERSION):
        raise ModelError(f"{path}: format version {version} is not 1 to {FORMAT_VERSION}")
    names = ["dt", "ui", "duty_distortion", "corner", "channel", "main_step", "early_delay", "late_delay",
             "aggressor_step_1", "aggressor_step_2"]
    if version > 1:
        names += ["emphasis_codes", "edge_presets"]
    if version > 2:
        names += ["edge_timing"]
    missing = [name for name in names if name not in stored]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    try:
        codes = [int(code) for code in stored["emphasis_codes"]] if version > 1 else list(PE_CODES)
        presets = [tuple(int(code) for code in row) for row in stored["edge_presets"]] if version > 1 else []
        timing = stored["edge_timing"] if version > 2 else np.zeros(0)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{path}: garbled field ({error})") from None
    names = [f"emphasis_step_{code}" for code in codes]
    names += [_term_name(key, name) for key in presets for name in EDGE_TERMS]
    missing = [name for name in names if name not in stored]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    try:
        responses = Responses(
            dt=float(stored["dt"]), ui=float(stored["ui"]),
            main_step=stored["main_step"],
            emphasis_step={code: stored[f"emphasis_step_{code}"] for code in codes},
            early_delay=list(stored["early_delay"]), late_delay=list(stored["late_delay"]),
            duty_distortion=float(stored["duty_distortion"]),
            aggressor_step=[stored["aggressor_step_1"], stored["aggressor_step_2"]],
            corner=str(stored["corner"]), channel=int(stored["channel"]),
            edge_terms={key: {name: stored[_term_name(key, name)] for name in EDGE_TERMS} for key in presets},
            edge_timing=timing if timing.size else None)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{path}: garbled field ({error})") from None
    try:
        return validate(responses)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None


# ==============================================================================
# Margin plot
# ==============================================================================

def plot_margins(eye, responses, path, title=None):
    """Eye height at 1e-12 against sampling phase and against each aggressor's phase."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib.figure import Figure

    responses = validate(responses)
    ui = eye.ui
    phase = eye.taus / ui
    steps = PHASE_STEPS
    offsets = np.arange(steps) * ui / steps

    figure = Figure(figsize=(7.2, 3.0), dpi=100)
    left, right = figure.subplots(1, 2)
    left.plot(phase, eye.contour * 1e3, color="tab:blue", label="1e-12 contour")
    left.plot(phase, eye.eye * 1e3, color="tab:gray", linewidth=0.8, label="no noise or jitter")
    left.axhline(SENSITIVITY_V * 1e3, color="tab:red", linewidth=0.8, label="10 mV")
    centre = phase[eye.best]
    left.axvspan(centre - APERTURE_UI / 2, centre + APERTURE_UI / 2, color="tab:orange", alpha=0.2,
                 label="0.15 UI aperture")
    # A closed eye keeps its best phase in view
    top = max(float(eye.eye.max()) * 1e3, SENSITIVITY_V * 1e3) * 1.2
    bottom = min(-0.5 * top, 2.0 * float(eye.contour[eye.best]) * 1e3 - 5.0)
    left.set_ylim(bottom, top)
    left.set_xlabel("sampling delay after the serial input edge (UI)")
    left.set_ylabel("eye height (mV)")
    left.legend(fontsize=6, loc="best")

    # Eye at the best phase with one aggressor swept and the other at its worst
    for index, colour, style in ((0, "tab:green", "-"), (1, "tab:purple", "--")):
        sweep = aggressor_sweep(responses, index, offsets)
        heights = eye.contour[eye.best] - 2 * (sweep - sweep.max())
        phases = ((eye.best_phase - offsets) / ui) % 1.0
        order = np.argsort(phases)
        right.plot(phases[order], heights[order] * 1e3, color=colour, linestyle=style,
                   label=f"aggressor {index + 1}")
    right.axhline(SENSITIVITY_V * 1e3, color="tab:red", linewidth=0.8)
    right.set_xlabel("aggressor phase (UI)")
    right.set_ylabel("eye height at best phase (mV)")
    right.legend(fontsize=6, loc="best")

    preset = eye.preset
    figure.suptitle(title or (f"Model, {eye.channel}-inch, {eye.corner or 'corner unnamed'}, pe_cur "
                              f"{preset['pe_cur']} early {preset['early']} late {preset['late']}"),
                    fontsize=9)
    figure.tight_layout()
    path = Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(path)
    except OSError as error:
        raise ModelError(f"cannot write {path}: {error.strerror or error}") from error
    return path


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aalspur.model",
                                     description="Margins of one preset from a Responses file")
    parser.add_argument("responses", help="Responses file written by save_responses (.npz)")
    parser.add_argument("--preset", nargs=3, type=int, required=True, metavar=("PE_CUR", "EARLY", "LATE"))
    parser.add_argument("--png", default=None, help="also write the margin plot")
    args = parser.parse_args(argv)

    try:
        responses = load_responses(args.responses)
        preset = dict(zip(("pe_cur", "early", "late"), args.preset))
        eye = analyse(responses, preset)
        if args.png:
            plot_margins(eye, responses, args.png)
    except ModelError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 2

    print(f"margin_mv = {eye.margin_mv:.2f}")
    print(f"margin_ui = {eye.margin_ui:.4f}")
    print(f"eye_mv = {eye.eye_mv:.2f}")
    print(f"main_cursor_mv = {eye.main_cursor_mv:.2f}")
    print(f"window_ui = {eye.window_ui:.4f}")
    print(f"phase_ui = {eye.best_phase_ui:.4f}")
    for index, (phase, height) in enumerate(zip(eye.aggressor_phases_ui, eye.aggressor_mv), start=1):
        print(f"aggressor{index}_phase_ui = {phase:.4f}")
        print(f"aggressor{index}_mv = {height:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
