# ==============================================================================
# test_measure.py  Far-end measurement tests on known waveforms
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from aalspur import measure, prbs

CASES = Path(__file__).parent / "cases"
ROOT  = Path(__file__).parent.parent

UI    = 400e-12
LEVEL = 0.1
PRBS7 = prbs.bits(7, 127)


# ------------------------------------------------------------------------------
# Waveform builders
# ------------------------------------------------------------------------------

def trapezoid(levels, ui=UI, edge=40e-12, offsets=None):
    """Piecewise-linear NRZ with a ramp of width edge centred on each boundary.

    The zero crossing of every transition sits exactly on its boundary plus
    its offset, so the eye width at 0 V is known exactly.
    """
    levels = np.asarray(levels, dtype=float)
    count = levels.size
    if offsets is None:
        offsets = np.zeros(count)
    times = [0.0]
    values = [levels[0]]
    for k in range(1, count):
        centre = k * ui + offsets[k]
        times += [centre - edge / 2, centre + edge / 2]
        values += [levels[k - 1], levels[k]]
    times.append(count * ui)
    values.append(levels[-1])
    return np.array(times), np.array(values)


def first_order(bits, ui=UI, tau=200e-12, level=LEVEL, points=80):
    """Exact response of a first-order low-pass to NRZ with ideal edges."""
    signs = 2.0 * np.asarray(bits, dtype=float) - 1.0
    count = signs.size
    step = np.arange(points) * ui / points
    t = np.arange(count * points + 1) * ui / points
    v = np.empty_like(t)
    state = level * signs[-1]
    for k in range(count):
        target = level * signs[k]
        v[k * points:(k + 1) * points] = target + (state - target) * np.exp(-step / tau)
        state = target + (state - target) * np.exp(-ui / tau)
    v[-1] = state
    return t, v


def nrz_levels(bits, level=LEVEL):
    return level * (2.0 * np.asarray(bits, dtype=float) - 1.0)


# ------------------------------------------------------------------------------
# Eye height
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("start_offset, phase", [(0.0, 0.0), (0.25, 0.75)])
def test_first_order_eye_height_and_width(start_offset, phase):
    tau = 200e-12
    t, v = first_order(np.tile(PRBS7, 4), tau=tau)
    result = measure.analyse(t, v, UI, PRBS7, (127 + start_offset) * UI)

    # Worst one is a lone 1 after a run of zeros, sampled at its end, and the
    # zeros mirror it. The eye opens tau ln 2 after the lone 1 starts and
    # closes tau ln(2 (1 - exp(-ui / tau))) after it ends.
    decay = np.exp(-UI / tau)
    height = 2 * LEVEL * (1 - 2 * decay) * 1e3
    width = (UI - tau * np.log(2) + tau * np.log(2 * (1 - decay))) / UI

    assert result["errors"] == 0
    assert result["bits_checked"] == 381 - (1 if start_offset else 0)
    assert result["eye_height_mv"] == pytest.approx(height, abs=0.5)
    assert result["eye_width_ui"] == pytest.approx(width, abs=0.01)
    assert result["phase_ui"] == pytest.approx(phase, abs=1 / 64)


@pytest.mark.parametrize("weak_one, weak_zero", [(0.06, -0.09), (0.09, -0.06),
                                                 (0.05, -0.08), (0.08, -0.05)])
@pytest.mark.parametrize("reverse", [False, True])
def test_eye_height_takes_smallest_one_and_largest_zero(weak_one, weak_zero, reverse):
    bits = np.tile(PRBS7, 3)
    generator = np.random.default_rng(7)
    levels = np.where(bits == 1, generator.uniform(0.10, 0.14, bits.size),
                      -generator.uniform(0.10, 0.14, bits.size))
    ones = np.flatnonzero(bits[140:300] == 1) + 140
    zeros = np.flatnonzero(bits[140:300] == 0) + 140
    if reverse:
        levels[ones[-3]] = weak_one
        levels[zeros[2]] = weak_zero
    else:
        levels[ones[2]] = weak_one
        levels[zeros[-3]] = weak_zero

    # Short edges keep the weak bits flat over every phase the eye may pick
    t, v = trapezoid(levels, edge=4e-12)
    result = measure.analyse(t, v, UI, PRBS7, 127 * UI)

    assert result["errors"] == 0
    assert result["eye_height_mv"] == pytest.approx((weak_one - weak_zero) * 1e3, abs=1e-6)


# ------------------------------------------------------------------------------
# Eye width
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("jitter, seed", [(30e-12, 1), (30e-12, 2), (60e-12, 3)])
def test_eye_width_with_edge_jitter(jitter, seed):
    bits = np.tile(PRBS7, 3)
    generator = np.random.default_rng(seed)
    offsets = generator.choice([-jitter, 0.0, jitter], bits.size)
    t, v = trapezoid(nrz_levels(bits), offsets=offsets)
    result = measure.analyse(t, v, UI, PRBS7, 127 * UI)

    assert result["errors"] == 0
    assert result["eye_height_mv"] == pytest.approx(200.0, abs=1e-6)
    assert result["eye_width_ui"] == pytest.approx(1 - 2 * jitter / UI, abs=0.005)
    assert result["phase_ui"] == pytest.approx(0.5, abs=1 / 64)


@pytest.mark.parametrize("late_edge", ["rise", "fall"])
def test_eye_width_with_one_late_edge(late_edge):
    bits = np.tile(PRBS7, 3)
    rising = np.r_[False, (bits[1:] == 1) & (bits[:-1] == 0)]
    falling = np.r_[False, (bits[1:] == 0) & (bits[:-1] == 1)]
    late = rising if late_edge == "rise" else falling
    offsets = np.where(late, 80e-12, 0.0)
    t, v = trapezoid(nrz_levels(bits), offsets=offsets)
    result = measure.analyse(t, v, UI, PRBS7, 127 * UI)

    assert result["errors"] == 0
    assert result["eye_width_ui"] == pytest.approx(0.8, abs=0.005)
    assert result["phase_ui"] == pytest.approx(0.6, abs=1 / 64)


@pytest.mark.parametrize("flips, height", [([200], -100.0), ([200, 201], -200.0)])
def test_closed_eye_has_zero_width(flips, height):
    bits = np.tile(PRBS7, 3)
    assert bits[200] != bits[201]
    bits[flips] = 1 - bits[flips]
    t, v = trapezoid(nrz_levels(bits))
    result = measure.analyse(t, v, UI, PRBS7, 127 * UI)

    assert result["errors"] == len(flips)
    assert result["eye_width_ui"] == 0.0
    assert result["eye_height_mv"] == pytest.approx(height, abs=1e-6)


@pytest.mark.parametrize("sent", [1, 0])
def test_lone_error_never_reads_open(sent):
    # The wrong bit sits nearer 0 V than every correct bit on its side
    bits = np.tile(PRBS7, 3)
    index = 140 + int(np.flatnonzero(bits[140:] == sent)[0])
    levels = nrz_levels(bits)
    levels[index] = -0.05 if sent == 1 else 0.05
    t, v = trapezoid(levels, edge=4e-12)
    result = measure.analyse(t, v, UI, PRBS7, 127 * UI)

    assert result["errors"] == 1
    assert result["eye_height_mv"] == pytest.approx(-50.0, abs=1e-6)


# ------------------------------------------------------------------------------
# Errors and alignment
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("flips", [[150], [130, 131, 300], [129, 170, 211, 252, 293, 334, 375]])
def test_planted_errors_counted_exactly(flips):
    bits = np.tile(PRBS7, 4)
    bits[flips] ^= 1
    t, v = trapezoid(nrz_levels(bits), edge=60e-12)
    result = measure.analyse(t, v, UI, PRBS7, 127 * UI)

    assert result["errors"] == len(flips)
    assert result["bits_checked"] == 381
    assert result["shift"] == 0
    assert result["eye_height_mv"] < 0


@pytest.mark.parametrize("rotation", [1, 37, 126])
def test_shift_found_at_right_lag(rotation):
    bits = np.roll(np.tile(PRBS7, 3), -rotation)
    t, v = trapezoid(nrz_levels(bits))
    result = measure.analyse(t, v, UI, PRBS7, 127 * UI)

    assert result["shift"] == rotation
    assert result["errors"] == 0


def test_first_order_shift_at_boundary_phase():
    # Sampling at the end of each bit judges the bit before the fold,
    # so the lag moves back by one.
    t, v = first_order(np.roll(np.tile(PRBS7, 3), -40))
    result = measure.analyse(t, v, UI, PRBS7, 127 * UI)

    assert result["phase_ui"] == pytest.approx(0.0)
    assert result["shift"] == 39


def test_prbs15_alignment():
    pattern = prbs.bits(15, prbs.period(15))
    bits = np.tile(np.roll(pattern, -12345), 2)[:40000]
    bits[[33000, 34000]] ^= 1
    t, v = trapezoid(nrz_levels(bits))
    result = measure.analyse(t, v, UI, pattern, 10 * UI)

    assert result["shift"] == (12345 + 10) % pattern.size
    assert result["errors"] == 2
    assert result["bits_checked"] == 39990


# ------------------------------------------------------------------------------
# Waveforms that must fail
# ------------------------------------------------------------------------------

def test_inverted_waveform_fails():
    t, v = trapezoid(nrz_levels(np.tile(PRBS7, 3)))
    with pytest.raises(measure.MeasureError, match="no alignment"):
        measure.analyse(t, -v, UI, PRBS7, 127 * UI)


@pytest.mark.parametrize("amplitude", [0.0, 0.5e-3, 0.9e-3])
def test_dead_waveform_fails(amplitude):
    t, v = trapezoid(amplitude * (2.0 * np.tile(PRBS7, 3) - 1.0))
    with pytest.raises(measure.MeasureError, match="dead"):
        measure.analyse(t, v, UI, PRBS7, 127 * UI)


@pytest.mark.parametrize("level", [0.1, -0.1])
def test_stuck_waveform_fails(level):
    generator = np.random.default_rng(11)
    t = np.arange(0, 381 * UI, UI / 8)
    v = level + generator.normal(0.0, 5e-3, t.size)
    with pytest.raises(measure.MeasureError, match="no alignment"):
        measure.analyse(t, v, UI, PRBS7, 127 * UI)


def test_random_data_fails():
    generator = np.random.default_rng(5)
    t, v = trapezoid(nrz_levels(generator.integers(0, 2, 400)))
    with pytest.raises(measure.MeasureError, match="alignment"):
        measure.analyse(t, v, UI, PRBS7, 127 * UI)


def test_pattern_of_two_periods_fails():
    t, v = trapezoid(nrz_levels(np.tile(PRBS7, 4)))
    with pytest.raises(measure.MeasureError, match="no unique alignment"):
        measure.analyse(t, v, UI, np.tile(PRBS7, 2), 10 * UI)


def test_shorter_than_one_period_fails():
    t, v = trapezoid(nrz_levels(np.tile(PRBS7, 2)[:253]))
    assert measure.analyse(t, v, UI, PRBS7, 126 * UI)["bits_checked"] == 127
    with pytest.raises(measure.MeasureError, match="one pattern period"):
        measure.analyse(t, v, UI, PRBS7, 127 * UI)


@pytest.mark.parametrize("arguments", [
    dict(ui=0.0),
    dict(ui=-UI),
    dict(start=-1e-9),
    dict(start=1e-6),
    dict(pattern=np.zeros(127, dtype=np.uint8)),
    dict(pattern=np.full(127, 2)),
])
def test_bad_arguments_fail(arguments):
    t, v = trapezoid(nrz_levels(np.tile(PRBS7, 3)))
    call = dict(t=t, v=v, ui=UI, pattern=PRBS7, start=127 * UI)
    call.update(arguments)
    with pytest.raises(measure.MeasureError):
        measure.analyse(**call)


def test_non_increasing_time_fails():
    t, v = trapezoid(nrz_levels(np.tile(PRBS7, 3)))
    t[50] = t[49]
    with pytest.raises(measure.MeasureError, match="increase"):
        measure.analyse(t, v, UI, PRBS7, 127 * UI)


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def test_read_wave_good_file():
    t, v = measure.read_wave(CASES / "prbs7_rise_late.txt")
    assert t.size == v.size > 300
    assert t[0] == 0.0
    assert np.max(np.abs(v)) == pytest.approx(0.15)


@pytest.mark.parametrize("name, message", [
    ("missing.txt",         "no such"),
    ("empty.txt",           "fewer than two"),
    ("one_column.txt",      "expected 2 columns"),
    ("three_columns.txt",   "expected 2 columns"),
    ("garbled_line.txt",    "not a number"),
    ("time_backwards.txt",  "does not increase"),
    ("time_repeated.txt",   "does not increase"),
    ("not_a_number.txt",    "non-finite"),
])
def test_read_wave_bad_file_fails(name, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_wave(CASES / name)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _cli(*arguments):
    return subprocess.run([sys.executable, "-m", "aalspur.measure", *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


def test_cli_good_waveform():
    run = _cli(CASES / "prbs7_rise_late.txt", "--ui", "400e-12", "--start", "40e-9",
               "--prbs", "7", "--seed", "127")
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == \
        ["errors", "bits_checked", "eye_height_mv", "eye_width_ui"]
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    assert figures["errors"] == 0
    assert figures["bits_checked"] == 200
    assert figures["eye_height_mv"] == pytest.approx(300.0, abs=0.01)
    assert figures["eye_width_ui"] == pytest.approx(0.95, abs=0.005)


@pytest.mark.parametrize("arguments", [
    [CASES / "missing.txt", "--ui", "400e-12", "--start", "40e-9"],
    [CASES / "garbled_line.txt", "--ui", "400e-12", "--start", "0"],
    [CASES / "prbs7_inverted.txt", "--ui", "400e-12", "--start", "40e-9"],
    [CASES / "prbs7_rise_late.txt", "--ui", "400e-12", "--start", "80e-9"],
    [CASES / "prbs7_rise_late.txt", "--ui", "400e-12", "--start", "40e-9", "--seed", "0"],
    [CASES / "prbs7_rise_late.txt", "--ui", "400e-12", "--start", "40e-9", "--prbs", "15"],
])
def test_cli_bad_input_prints_no_figures(arguments):
    run = _cli(*arguments)
    assert run.returncode != 0
    assert " = " not in run.stdout
    assert run.stderr.strip()


# ------------------------------------------------------------------------------
# Eye plot
# ------------------------------------------------------------------------------

def test_eye_png_written(tmp_path):
    t, v = first_order(np.tile(PRBS7, 2))
    path = tmp_path / "eye.png"
    measure.eye_png(t, v, UI, 127 * UI, path, "first order")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# Echoed deck figures
def test_echoed_figures_in_the_order_asked():
    from aalspur.measure import echoed_figures
    log = "Note: a line\npredrv_low_max_v = 0.118\ndelay_ps = 93.8026\nsupply = 1.2\n"
    assert list(echoed_figures(log, ["delay_ps", "predrv_low_max_v"]).items()) == [
        ("delay_ps", 93.8026), ("predrv_low_max_v", 0.118)]


@pytest.mark.parametrize("log, message", [
    ("delay_ps = 93.8\n", "predrv_low_max_v"),
    ("delay_ps = 93.8\npredrv_low_max_v = 0.1\ndelay_ps = 94\n", "twice"),
    ("delay_ps = fast\npredrv_low_max_v = 0.1\n", "not a number"),
    ("delay_ps = nan\npredrv_low_max_v = 0.1\n", "nan"),
    ("predrv bench: 3 measures failed, no figures printed\n", "echoed no"),
])
def test_echoed_figures_refuse_a_missing_repeated_or_garbled_figure(log, message):
    from aalspur.measure import MeasureError, echoed_figures
    with pytest.raises(MeasureError, match=message):
        echoed_figures(log, ["delay_ps", "predrv_low_max_v"])
