# ==============================================================================
# clockruns.py  Clock path runs over the duty corrector's codes
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib
from benchlib import BenchError

from aalspur import clock

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

PERIOD      = 800e-12
CLOCK_EDGE  = 50e-12
CLOCK_DELAY = 100e-12
PERIODS     = 5
PULSES      = 2

# A 10 ps print step lets ngspice choose its own steps on the edges, and gave
# high times within 0.05 ps of a 1 ps run in about a fifth of the time.
STEP        = 10e-12

# The ripple run's own ceiling. Against 10 ps, a 12.5 ps ceiling moved the
# ripple by 0.45 % and its spread by 0.0001 ps at typical and 125 C, for a
# sixth fewer time points, and a 20 ps ceiling moved the ripple by 2.3 %.
RIPPLE_STEP = 12.5e-12
DECISIONS   = 10
WORD_CLOCK  = 16 * PERIOD
CODE_BITS   = ("dcc4", "dcc3", "dcc2", "dcc1", "dcc0")

DIVIDER_STATE = "\n".join(
    f".ic v(xdiv{index}.slave)={{vdd}} v(xdiv{index}.slave_b)=0 "
    f"v(xdiv{index}.master)=0 v(xdiv{index}.master_b)={{vdd}}"
    for index in range(1, 5))


def clock_pulse(duty):
    """Bench clock timing as the pulse source's values after the high level."""
    if not 0.3 <= duty <= 0.7:
        raise BenchError(f"bench clock duty {duty!r} is not a fraction from 0.3 to 0.7")
    width = duty * PERIOD - CLOCK_EDGE
    return f"{CLOCK_DELAY:.4e} {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} {width:.6e} {PERIOD:.4e}"


def clock_source(duty):
    """Bench clock of the given duty, 50 ps edges, high time taken at half level."""
    return f"vck  ck_src 0 pulse(0 {{vdd}} {clock_pulse(duty)})"


# ------------------------------------------------------------------------------
# Clock path with the lane's loads
# ------------------------------------------------------------------------------

def clock_path():
    """ckin, dcc and ckgen loaded by the last stage, the first divider and the filters."""
    return """rck       ck_src  ck_in   50
xckin     ck_in   ck_buf  vdd 0                                   ckin
xdcc      ck_buf  dcc4 dcc3 dcc2 dcc1 dcc0 ck_dc vdd 0            dcc
xckgen    ck_dc   ck ckb  vdd 0                                   ckgen

* Loads of ck and ckb
xm2       vdd 0 ck ckb serial vdd 0                               latch_mux
xdiv1     ck ck2 ck2b vdd 0                                       div2
xfilt     ck ckb vf_p vf_n vdd 0                                  duty_filt

* Wire loads as in the top level
cw_ck       ck       0  20f
cw_ckb      ckb      0  20f
cw_ckbuf    ck_buf   0  10f
cw_ckdc     ck_dc    0  10f
cw_ck2      ck2      0  15f
cw_ck2b     ck2b     0  15f
cw_serial   serial   0  30f
"""


def code_levels(code, vdd):
    return {bit: vdd if code >> (4 - index) & 1 else 0.0 for index, bit in enumerate(CODE_BITS)}


# ------------------------------------------------------------------------------
# Code table
# ------------------------------------------------------------------------------

def runs_deck(env, runs, periods=PERIODS):
    """One clock path run at each (duty, code, file) of runs, in turn.

    The bench clock is altered only where the duty changes, so a list at one
    duty gives the deck that the code table has always used.
    """
    if periods < PULSES + 2:
        raise BenchError(f"{periods} periods a code leave the first pulse in the count")
    vdd = env["vdd"]
    stop = CLOCK_DELAY + (periods + 1) * PERIOD
    sources = "\n".join(f"vc_{bit:<5} {bit:<5} 0 0" for bit in CODE_BITS)
    first = runs[0][0]
    current = first
    lines = []
    for duty, code, name in runs:
        if duty != current:
            lines.append(f"alter @vck[pulse] = [ 0 {vdd:.4f} {clock_pulse(duty)} ]")
            current = duty
        levels = code_levels(code, vdd)
        lines += [f"alter vc_{bit} dc = {levels[bit]:.4f}" for bit in CODE_BITS]
        lines += [f"tran {STEP:.1e} {stop:.4e}",
                  f"wrdata {name} v(ck) v(ckb)",
                  "destroy all"]
    return f"""{benchlib.deck_head(env, 'code table')}

* Bench clock, {first * 100:.1f} % duty behind 50 ohm
{clock_source(first)}

{clock_path()}
* Code levels, set for each run below
{sources}

* Divider off its metastable point, filters near their mean
{DIVIDER_STATE.splitlines()[0]}
.ic v(vf_p)={vdd / 2:.4f} v(vf_n)={vdd / 2:.4f}
.save v(ck) v(ckb)
.control
set wr_singlescale
{chr(10).join(lines)}
.endc
.end
"""


def table_deck(env, duty, codes, periods=PERIODS):
    return runs_deck(env, [(duty, code, f"code_{code:02d}.txt") for code in codes], periods)


def code_table(env, duty, folder, periods=PERIODS):
    """High-time error of ck and of the ck plus ckb sum at each code, s.

    One clock path runs every code in turn, so a mismatch sample stays the
    same chip over the whole table.
    """
    return code_errors(env, duty, folder, range(clock.CODES), periods)


def check_codes(codes):
    codes = list(codes)
    if not codes or any(code not in range(clock.CODES) for code in codes):
        raise BenchError(f"codes {codes!r} are not a list within 0 to {clock.CODES - 1}")
    return codes


def run_deck(env, folder, text):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("code_*.txt"):
        old.unlink()
    deck_file = folder / "code_table.sp"
    deck_file.write_text(text)
    _, cpu = benchlib.run_ngspice(deck_file, folder)
    return cpu


def read_errors(env, path, label):
    level = env["vdd"] / 2
    try:
        t, ck, ckb = clock.read_clocks(path, 2)
        return (clock.high_time_error(t, ck, level, PERIOD, PULSES),
                clock.sum_error(t, ck, ckb, level, PERIOD, PULSES))
    except clock.ClockError as error:
        raise BenchError(f"{label}: {error}") from error


def code_errors(env, duty, folder, codes, periods=PERIODS):
    """High-time errors as in code_table, at the listed codes only."""
    codes = check_codes(codes)
    cpu = run_deck(env, folder, table_deck(env, duty, codes, periods))
    found = [read_errors(env, Path(folder) / f"code_{code:02d}.txt", f"code {code}")
             for code in codes]
    return {"duty": duty, "corner": env["corner"], "cpu": cpu, "codes": codes,
            "ck_error": np.array([ck for ck, _ in found]),
            "sum_error": np.array([total for _, total in found])}


def duty_code_errors(env, folder, runs, periods=PERIODS):
    """High-time errors as in code_table at each (duty, code) of runs, in one deck.

    Returns a mapping from (duty, code) to the ck error and the sum error,
    and the CPU time.
    """
    runs = list(runs)
    check_codes([code for _, code in runs])
    if len(set(runs)) != len(runs):
        raise BenchError("a duty and code pair is listed twice")
    named = [(duty, code, f"code_{round(duty * 1000):03d}_{code:02d}.txt") for duty, code in runs]
    cpu = run_deck(env, folder, runs_deck(env, named, periods))
    found = {(duty, code): read_errors(env, Path(folder) / name,
                                       f"{duty * 100:.1f} % clock, code {code}")
             for duty, code, name in named}
    return found, cpu


# ------------------------------------------------------------------------------
# Detector ripple at the comparator's sampling instants
# ------------------------------------------------------------------------------

def ripple_deck(env, code):
    vdd = env["vdd"]

    # The first cmp_clk edge comes about 1 ns after the start, so the run ends
    # half a word clock after the last decision it needs.
    stop = CLOCK_DELAY + (DECISIONS - 0.5) * WORD_CLOCK
    levels = code_levels(code, vdd)
    sources = "\n".join(f"vc_{bit:<5} {bit:<5} 0 {levels[bit]:.4f}" for bit in CODE_BITS)
    return f"""{benchlib.deck_head(env, 'detector ripple')}

* Bench clock, 50 % duty behind 50 ohm
{clock_source(0.5)}

{clock_path()}
* Rest of the divider chain with its wire loads
xdiv2     ck2    ck4    ck4b    vdd 0                             div2
xdiv3     ck4    ck_par ck_parb vdd 0                             div2
xdiv4     ck_par ck_word ck_wordb vdd 0                           div2
cw_ck4      ck4      0  20f
cw_ck4b     ck4b     0  20f
cw_ckpar    ck_par   0  40f
cw_ckparb   ck_parb  0  30f
cw_ckword   ck_word  0  20f

* Comparator clocked from ck_word through a kit buffer, as the logic drives it
xbuf      cmp_clk ck_word vdd 0                                   sg13g2_buf_1
xsa       vf_p vf_n 0 cmp_clk cmp_out vdd 0                       strongarm

* Code {code}
{sources}

{DIVIDER_STATE}
.ic v(vf_p)={vdd / 2:.4f} v(vf_n)={vdd / 2:.4f}
.save v(vf_p) v(vf_n) v(cmp_clk)
.control
set wr_singlescale
tran {STEP:.1e} {stop:.4e} 0 {RIPPLE_STEP:.3e}
wrdata ripple.txt v(vf_p)-v(vf_n) v(cmp_clk)
.endc
.end
"""


def detector_ripple(env, code, folder):
    """Filter difference less its one-period mean at each rising cmp_clk edge, as high time, s."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    wave = folder / "ripple.txt"
    if wave.exists():
        wave.unlink()
    deck_file = folder / "ripple.sp"
    deck_file.write_text(ripple_deck(env, code))
    _, cpu = benchlib.run_ngspice(deck_file, folder)
    try:
        t, difference, strobe = clock.read_clocks(wave, 2)
        edges = clock.crossings(t, strobe, env["vdd"] / 2, rising=True)
        edges = edges[edges < t[-1] - PERIOD]
        if edges.size < DECISIONS:
            raise clock.ClockError(f"{edges.size} cmp_clk edges, {DECISIONS} expected")
        edges = edges[:DECISIONS]
        ripple = clock.sampled_ripple(t, difference, edges, PERIOD, env["vdd"])
    except clock.ClockError as error:
        raise BenchError(f"detector ripple: {error}") from error
    return {"code": code, "cpu": cpu, "edges": edges, "ripple": ripple}
