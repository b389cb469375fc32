# ==============================================================================
# test_loopgain.py  Loop gain, margin and settling on known loops
# ==============================================================================

import numpy as np
import pytest

from aalspur import loopgain
from aalspur.loopgain import LoopGainError

FREQUENCY = np.logspace(2, 10, 1601)


# ------------------------------------------------------------------------------
# Known loops
# ------------------------------------------------------------------------------

def poles(frequency, gain, *corners):
    s = 1j * np.asarray(frequency)
    response = np.full(s.shape, gain, dtype=complex)
    for corner in corners:
        response = response / (1 + s / corner)
    return response


def two_pole_answer(gain, first, second):
    """Unity frequency and phase margin of gain / ((1 + s/first)(1 + s/second))."""
    low, high = first, 1e12
    for _ in range(200):
        middle = np.sqrt(low * high)
        size = gain / np.sqrt((1 + (middle / first) ** 2) * (1 + (middle / second) ** 2))
        low, high = (middle, high) if size > 1 else (low, middle)
    unity = np.sqrt(low * high)
    margin = 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second))
    return unity, margin


def injections(transconductance, driver_impedance, load_impedance):
    """What the two runs of a double injection read on a Norton amplifier loop.

    The amplifier drives -g x v(load) into its own output impedance, and the
    load impedance closes the loop, so the true loop gain is g x Zo || Zi.
    """
    g, zo, zi = transconductance, driver_impedance, load_impedance
    k = zo * (g + 1 / zi)
    v_load = 1 / (1 + k)
    v_driver = -k / (1 + k)
    v_joined = 1 / (1 / zi + g + 1 / zo)
    i_driver = -(g + 1 / zo) * v_joined
    return v_driver, v_load, i_driver, np.ones_like(v_joined)


# ------------------------------------------------------------------------------
# Double injection
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("driver_ohm, load_ohm", [(1e3, 1e3), (1e5, 1e2), (1e1, 1e6)])
def test_loop_gain_matches_the_true_loop(driver_ohm, load_ohm):
    s = 2j * np.pi * FREQUENCY
    zo = driver_ohm / (1 + s * driver_ohm * 1e-12)
    zi = load_ohm / (1 + s * load_ohm * 3e-12)
    g = 0.05 / (1 + s / 2e8)
    expected = g * zo * zi / (zo + zi)
    measured = loopgain.loop_gain(*injections(g, zo, zi))
    assert np.allclose(measured, expected, rtol=1e-9)


def test_loop_gain_catches_swapped_sides():
    s = 2j * np.pi * FREQUENCY
    zo, zi, g = 1e4 / (1 + s * 1e-8), 1e3 + 0 * s, 0.01 + 0 * s
    v_driver, v_load, i_driver, i_injected = injections(g, zo, zi)
    expected = g * zo * zi / (zo + zi)
    swapped = loopgain.loop_gain(v_load, v_driver, i_driver, i_injected)
    assert not np.allclose(swapped, expected, rtol=0.1)
    halved = loopgain.loop_gain(v_driver, v_load, i_driver, 2 * i_injected)
    assert not np.allclose(halved, expected, rtol=0.1)


@pytest.mark.parametrize("bad", [
    dict(v_driver=[1.0]),
    dict(v_load=[1.0, 2.0, 3.0]),
    dict(i_driver=[np.nan, 1.0]),
    dict(v_load=[0.0, 1.0]),
    dict(i_injected=["a", "b"]),
])
def test_loop_gain_rejects_bad_input(bad):
    arguments = dict(v_driver=[1.0, 1.0], v_load=[1.0, 1.0], i_driver=[1.0, 1.0],
                     i_injected=[1.0, 1.0])
    arguments.update(bad)
    with pytest.raises(LoopGainError):
        loopgain.loop_gain(**arguments)


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gain, first, second", [(1000, 1e3, 1e6), (300, 3e5, 2e6), (20, 1e6, 1e6)])
def test_two_pole_margin(gain, first, second):
    unity, margin = two_pole_answer(gain, first, second)
    figures = loopgain.margins(FREQUENCY, poles(FREQUENCY, gain, first, second))
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.05)
    assert figures["unity_hz"] == pytest.approx(unity, rel=2e-3)
    assert figures["dc_gain_db"] == pytest.approx(20 * np.log10(gain), abs=0.05)
    assert len(figures["crossings"]) == 1


def test_negative_margin_is_not_wrapped_positive():
    # Three poles at 1 MHz and a gain of 100 cross at x = 4.532 with -232.7 degrees
    figures = loopgain.margins(FREQUENCY, poles(FREQUENCY, 100, 1e6, 1e6, 1e6))
    x = np.sqrt(100 ** (2 / 3) - 1)
    assert figures["phase_margin_deg"] == pytest.approx(180 - 3 * np.degrees(np.arctan(x)), abs=0.1)
    assert figures["phase_margin_deg"] < 0


def resonant_loop(first_margin, late_margin):
    """Integrator-like loop that comes back above unity near 10 MHz.

    Magnitude and phase are laid out piecewise in log frequency, so the two
    crossings' margins are known: the first at 1 MHz, the later pair around
    the peak at 10 MHz, both with late_margin.
    """
    decades = np.log10(FREQUENCY)
    points = [2, 6, 6.9, 7, 7.1, 10]
    level_db = np.interp(decades, points, [80, 0, -10, 10, -10, -60])
    phase = np.interp(decades, [2, 3, 5.5, 6, 6.5, 6.9, 7.1, 7.5, 10],
                      [0, -90, -180 + first_margin, -180 + first_margin, -150,
                       -180 + late_margin, -180 + late_margin, -200, -270])
    return 10 ** (level_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first_margin, late_margin", [(60, 20), (25, 70)])
def test_worst_crossing_in_either_order(first_margin, late_margin):
    figures = loopgain.margins(FREQUENCY, resonant_loop(first_margin, late_margin))
    assert len(figures["crossings"]) == 3
    assert figures["phase_margin_deg"] == pytest.approx(min(first_margin, late_margin), abs=0.5)
    assert figures["unity_hz"] == pytest.approx(1e6, rel=0.01)
    worst_at = 1e6 if first_margin < late_margin else 1e7
    assert figures["worst_unity_hz"] == pytest.approx(worst_at, rel=0.2)


@pytest.mark.parametrize("case", ["positive_feedback", "below_unity", "never_unity",
                                  "falling_frequency", "short", "nan"])
def test_margins_reject_bad_loops(case):
    frequency = FREQUENCY.copy()
    gain = poles(frequency, 100, 1e5, 1e8)
    if case == "positive_feedback":
        gain = -gain
    elif case == "below_unity":
        gain = gain / 1000
    elif case == "never_unity":
        gain = poles(frequency, 1e12, 1.0)
    elif case == "falling_frequency":
        frequency = frequency[::-1]
    elif case == "short":
        frequency, gain = frequency[:1], gain[:1]
    elif case == "nan":
        gain[5] = np.nan
    with pytest.raises(LoopGainError):
        loopgain.margins(frequency, gain)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def damped_step(ratio, period=25e-9, start=20e-9, stop=3e-6, final=0.6):
    """Step whose half-cycles shrink by ratio each, from 0 V to final."""
    t = np.arange(0, stop, 0.1e-9)
    decay = -2 * np.log(ratio) / period
    local = np.clip(t - start, 0, None)
    v = final * (1 - np.exp(-decay * local) * np.cos(2 * np.pi * local / period))
    return t, np.where(t < start, 0.0, v), start


@pytest.mark.parametrize("ratio", [0.5, 0.2])
def test_settling_ringing_and_time(ratio):
    t, v, start = damped_step(ratio)
    figures = loopgain.settling(t, v, start, 1e-3)
    assert figures["final"] == pytest.approx(0.6, abs=1e-6)

    # The step itself is the first excursion, so the first ratio is the overshoot
    decay = -2 * np.log(ratio) / 25e-9
    omega = 2 * np.pi / 25e-9
    first_peak = (np.pi - np.arctan(decay / omega)) / omega
    overshoot = np.exp(-decay * first_peak) * np.cos(np.arctan(decay / omega))
    assert figures["ringing"] == pytest.approx(max(ratio, overshoot), rel=0.01)
    bound = np.log(0.6 / 1e-3) / decay
    assert bound - 12.5e-9 <= figures["settle"] <= bound + 1e-9


def test_settling_without_ringing():
    t = np.arange(0, 2e-6, 1e-9)
    v = np.where(t < 20e-9, 0.0, 0.6 * (1 - np.exp(-(t - 20e-9) / 100e-9)))
    figures = loopgain.settling(t, v, 20e-9, 1e-3)
    assert figures["ringing"] == 0.0
    assert figures["settle"] == pytest.approx(100e-9 * np.log(600), rel=0.01)


@pytest.mark.parametrize("case", ["unsettled", "no_step", "backwards", "short", "nan", "band"])
def test_settling_rejects_bad_input(case):
    t, v, start = damped_step(0.5)
    band = 1e-3
    if case == "unsettled":
        v = v + 0.01 * (t > t[-1] - 1e-9)
    elif case == "no_step":
        start = t[-1] + 1e-9
    elif case == "backwards":
        t = t[::-1]
    elif case == "short":
        t, v = t[:5], v[:5]
    elif case == "nan":
        v = v.copy()
        v[100] = np.nan
    elif case == "band":
        band = 0
    with pytest.raises(LoopGainError):
        loopgain.settling(t, v, start, band)


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------

def test_read_table(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("1e3 0.5 1e3 -0.25\n2e3 0.4 2e3 -0.3\n")
    scale, (first, second) = loopgain.read_table(path, 2)
    assert list(scale) == [1e3, 2e3]
    assert list(first) == [0.5, 0.4]
    assert list(second) == [-0.25, -0.3]


@pytest.mark.parametrize("text", ["", "1 2 3\n", "1e3 0.5 1e3 x\n", "1e3 0.5 2e3 0.1\n",
                                  "1e3 nan 1e3 0.1\n"])
def test_read_table_rejects_bad_files(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(LoopGainError):
        loopgain.read_table(path, 2)


def test_read_table_missing_file(tmp_path):
    with pytest.raises(LoopGainError):
        loopgain.read_table(tmp_path / "absent.txt", 2)
