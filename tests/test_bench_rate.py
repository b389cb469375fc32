# ==============================================================================
# test_bench_rate.py  Known answers of the lane deck at another rate
# ==============================================================================

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import benchlib  # noqa: E402
import lanedeck  # noqa: E402

UI_25G = 400e-12
UI_3G  = 1 / 3e9
ENV    = {"root": ROOT, "header": Path("header.sp"), "netlist": Path("cells.sp"),
          "dir": Path("."), "corner": "typical", "vdd": 1.2}


# ------------------------------------------------------------------------------
# PWL readers
# ------------------------------------------------------------------------------

def pwl_points(text, source):
    """Time and value pairs of one PWL source in a deck."""
    match = re.search(rf"^{source} \S+ 0 pwl\((.*?)\)", text, flags=re.M | re.S)
    assert match, f"{source} not found"
    body = re.sub(r"^\+", " ", match.group(1), flags=re.M)
    numbers = [float(word) for word in body.split()]
    return np.array(numbers).reshape(-1, 2)


def transitions(points):
    """Centre time and new level of every ramp of a PWL from benchlib.pwl."""
    ramps = points[1:].reshape(-1, 2, 2)
    return (ramps[:, 0, 0] + ramps[:, 1, 0]) / 2, ramps[:, 1, 1]


# ------------------------------------------------------------------------------
# Times of the run
# ------------------------------------------------------------------------------

def test_times_at_the_lane_rate_are_kept_exactly():
    for time in (lanedeck.STOP, lanedeck.JUDGE_FROM, lanedeck.FIRST_PAR_EDGE, lanedeck.AGGRESSOR_OFFSET):
        assert lanedeck.scaled(time, UI_25G) == time


def test_times_scale_with_the_unit_interval():
    assert lanedeck.scaled(lanedeck.STOP, UI_3G) == pytest.approx(75e-9, rel=1e-12)
    assert lanedeck.scaled(lanedeck.JUDGE_FROM, UI_3G) == pytest.approx(25e-9 * 5 / 6, rel=1e-12)
    assert lanedeck.scaled(lanedeck.FIRST_PAR_EDGE, UI_3G) == pytest.approx(1.4e-9 * 5 / 6, rel=1e-12)


def test_data_bits_cover_the_run_in_whole_words():
    assert benchlib.word_period(UI_3G) == pytest.approx(16 * UI_3G, rel=1e-12)
    assert len(lanedeck.data_bits(75e-9, UI_3G)) == 16 * (14 + 2)
    assert len(lanedeck.data_bits(75e-9)) == 16 * (11 + 2)


# ------------------------------------------------------------------------------
# Bench clock
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ui, label, high, period", [
    (UI_25G, "1.25 GHz", 350e-12, 800e-12),
    (UI_3G, "1.5 GHz", 283.3333e-12, 666.6667e-12),
])
def test_bench_clock_period_and_high_time(ui, label, high, period):
    text = lanedeck.bench_clock(ui)
    assert label in text
    words = re.search(r"pulse\(([^)]*)\)", text).group(1).split()
    assert float(words[5].rstrip("p")) * 1e-12 == pytest.approx(high, rel=1e-6)
    assert float(words[6].rstrip("p")) * 1e-12 == pytest.approx(period, rel=1e-6)


# ------------------------------------------------------------------------------
# Word sources and the launch check
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ui", [UI_25G, UI_3G])
def test_word_data_changes_mid_way_between_ck_par_edges(ui):
    first_edge = 1.2e-9
    words = 6
    bits = np.zeros(16 * words, dtype=int)
    bits[16::32] = 1
    text = benchlib.word_sources(bits, first_edge, 1.2, ui)
    centres, levels = transitions(pwl_points(text, "vd0"))
    period = 16 * ui
    assert centres == pytest.approx(first_edge - period / 2 + period * np.arange(1, words),
                                    abs=0.05e-12)
    assert list(levels) == [1.2, 0.0, 1.2, 0.0, 1.2]


def ck_par_file(path, first_edge, period, edges):
    """Square ck_par with 20 ps ramps, rising edges crossing half level at first_edge plus whole periods."""
    times, values = [0.0], [0.0]
    for index in range(edges):
        rise = first_edge + index * period
        times += [rise - 10e-12, rise + 10e-12, rise + period / 2 - 10e-12, rise + period / 2 + 10e-12]
        values += [0.0, 1.2, 1.2, 0.0]
    np.savetxt(path, np.column_stack([times, values]))
    return path


def test_launch_check_passes_at_its_own_unit_interval(tmp_path):
    path = ck_par_file(tmp_path / "ckpar.txt", 1.3e-9, 16 * UI_3G, 12)
    rising = benchlib.check_launch_timing(path, 1.3e-9, UI_3G)
    assert rising.size == 12
    assert rising[0] == pytest.approx(1.3e-9, abs=15e-12)


def test_launch_check_fails_at_the_other_unit_interval(tmp_path):
    path = ck_par_file(tmp_path / "ckpar.txt", 1.3e-9, 16 * UI_3G, 12)
    with pytest.raises(benchlib.BenchError, match="flip-flop data changes"):
        benchlib.check_launch_timing(path, 1.3e-9)


def test_launch_check_fails_with_data_on_the_edges(tmp_path):
    period = 16 * UI_3G
    path = ck_par_file(tmp_path / "ckpar.txt", 1.3e-9, period, 12)
    with pytest.raises(benchlib.BenchError, match="flip-flop data changes"):
        benchlib.check_launch_timing(path, 1.3e-9 + period / 2, UI_3G)


# ------------------------------------------------------------------------------
# Aggressors
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ui", [UI_25G, UI_3G])
def test_aggressor_edges_sit_on_their_own_grid(ui):
    offsets = (0.1 * ui, 0.6 * ui)
    text = benchlib.aggressor_sources(40, offsets, 1.2, ui)
    for bits, offset, (line, sign) in zip(benchlib.aggressor_bits(40), offsets, benchlib.AGGRESSOR_LINES):
        centres, levels = transitions(pwl_points(text, f"v{line}"))
        changed = np.flatnonzero(np.diff(bits)) + 1
        assert centres == pytest.approx(offset + changed * ui, abs=0.05e-12)
        assert list(levels > 0.6) == [bool(bits[k]) == (sign > 0) for k in changed]


# ------------------------------------------------------------------------------
# Lane deck
# ------------------------------------------------------------------------------

def test_lane_deck_defaults_are_the_lane_rate():
    bits = lanedeck.data_bits(lanedeck.STOP)
    plain = lanedeck.deck(ENV, Path("ch24.spice"), bits)
    explicit = lanedeck.deck(ENV, Path("ch24.spice"), bits, lanedeck.STOP, lanedeck.PRESET,
                         (lanedeck.AGGRESSOR_OFFSET, lanedeck.AGGRESSOR_OFFSET), UI_25G, {})
    assert plain == explicit
    assert "wrdata ck.txt" not in plain


def test_lane_deck_at_3g_takes_its_times_and_probes():
    stop = lanedeck.scaled(lanedeck.STOP, UI_3G)
    text = lanedeck.deck(ENV, Path("ch24.spice"), lanedeck.data_bits(stop, UI_3G), stop, lanedeck.PRESET,
                     ui=UI_3G, probes={"ck.txt": "v(xlane.ck)"})
    assert "666.6666667p" in text
    assert f"tran 25p {stop}" in text
    assert "\nwrdata ck.txt v(xlane.ck)\n.endc" in text
    assert re.search(r"^\.save .* v\(xlane\.serial\) v\(xlane\.ck\)$", text, flags=re.M)
    centres, _ = transitions(pwl_points(text, "va1n"))
    grid = (centres - 0.3 * UI_3G) / UI_3G
    assert grid == pytest.approx(np.round(grid), abs=1e-4)
