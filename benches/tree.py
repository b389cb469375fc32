# ==============================================================================
# tree.py  Serialiser tree from the bench clock, slack and start states
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib
import lanedeck
from benchlib import UI, WORD_BITS, WORD_PERIOD, BenchError

from aalspur import prbs, tree

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

CLOCK_PERIOD   = 2 * UI
CLOCK_EDGE     = lanedeck.CLOCK_DELAY + 25e-12
FIRST_PAR_EDGE = lanedeck.FIRST_PAR_EDGE
JUDGE_AFTER    = 9.6e-9
FRAMES         = 4
SWEEP_FRAMES   = 3
STATE_FRAMES   = 2
WORDS          = 16

# PRBS15 from the all-ones state starts with long runs, so the words start
# from a state that gives at least 16 edges in every 32 bits.
WORD_SEED      = 0x4D21
PREDICT_LIMIT  = 1e-9
RESOLUTION_PS  = 10.0
STEP_PS        = 30.0
SWEEP_RUNS     = 5

# Starting line of the delay cells' added delay against their load, corrected
# from the first run of each sweep
DELAY_BASE_PS         = 40.0
DELAY_SLOPE_PS_PER_FF = 4.0

# Stage of the tree, its clock pin nets (true, complement), its input nets and
# the instances that take them. A stage closes on the rising edge of its pin ck.
STAGES = {
    "16_8": {"clock": ("ck_parb", "ck_par"), "inputs": [f"d{i}" for i in range(16)], "cells": "xm16_"},
    "8_4":  {"clock": ("ck4", "ck4b"),       "inputs": [f"s8_{i}" for i in range(8)], "cells": "xm8_"},
    "4_2":  {"clock": ("ck2", "ck2b"),       "inputs": [f"s4_{i}" for i in range(4)], "cells": "xm4_"},
    "2_1":  {"clock": ("ck", "ckb"),         "inputs": ["s2_0", "s2_1"],              "cells": "xm2"},
}
ORDER = ["16_8", "8_4", "4_2", "2_1"]

# Only the closes with under 500 ps of data to close or close to data at the
# typical corner are swept, because each step is a whole run.
SWEEPS = [("setup", "2_1"), ("hold", "2_1"), ("hold", "4_2")]


# ------------------------------------------------------------------------------
# Launched words
# ------------------------------------------------------------------------------

def launched_words():
    """PRBS15 words, checked to give one alignment when sent straight."""
    words = prbs.bits(15, WORDS * WORD_BITS, seed=WORD_SEED).reshape(WORDS, WORD_BITS).astype(int)
    for frames in (FRAMES, SWEEP_FRAMES, STATE_FRAMES):
        for first in range(WORDS - frames + 1):
            result = tree.order(words[first:first + frames].reshape(-1), words, frames)
            if not tree.straight(result) or result["first_word"] != first:
                raise BenchError("launched words do not decode to their own order")
    return words


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def retimed(body, kind, stage, load_ff):
    """Delay cells into one stage boundary: its data for setup, its and later clocks for hold."""
    added = []
    if kind == "setup":
        renames = [(STAGES[stage]["cells"], net) for net in STAGES[stage]["inputs"]]
        size = "data"
    else:
        later = ORDER[ORDER.index(stage):]
        renames = [(STAGES[name]["cells"], net) for name in later for net in STAGES[name]["clock"]]
        size = "clock"
    lines = body.splitlines()
    for cells, net in renames:
        for index, line in enumerate(lines):
            fields = line.split()
            if fields and fields[0].startswith(cells) and net in fields[1:]:
                lines[index] = " ".join(f"{net}_late" if field == net else field for field in fields)
        added.append(f"xdl_{net} {net} {net}_late vdd vss bench_delay_{size} cload={load_ff}f")
    return "\n".join(lines + ["", "* Bench delay cells"] + added)


def delay_cells():
    # The clock cell splits its load over two stages so that a delay near half
    # a ck period still leaves full-swing clock edges.
    return """
.subckt bench_delay_data in out vdd vss cload=0
xa_n mid in  vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xa_p mid in  vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
cmid mid vss {cload}
xb_n out mid vss vss sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb_p out mid vdd vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends bench_delay_data

.subckt bench_delay_clock in out vdd vss cload=0
xa_n m1  in vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa_p m1  in vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cm1  m1  vss {cload}
xb_n m2  m1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb_p m2  m1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc_n m3  m2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc_p m3  m2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cm3  m3  vss {cload}
xd_n out m3 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd_p out m3 vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
.ends bench_delay_clock
"""


def first_par_edge(state):
    """Expected first rising edge of ck_par: each divider that starts high waits one input period."""
    return FIRST_PAR_EDGE + sum((state >> index & 1) * CLOCK_PERIOD * 2 ** index for index in range(3))


def deck(env, words, state, stop, body, probes):
    vdd = env["vdd"]
    first_edge = first_par_edge(state)
    bits = words.reshape(-1)
    ports = " ".join(f"d{i}" for i in range(WORD_BITS))
    dcc = lanedeck.PRESET["dcc"]
    levels = benchlib.static_levels([(f"dcc{bit}", dcc >> bit & 1) for bit in range(4, -1, -1)]
                                    + [("swap", 0), ("cmp_clk", 0)])
    saves = " ".join(f"v({net})" for net in probes)
    return f"""{benchlib.deck_head(env, 'tree')}
{delay_cells()}
.subckt tree_lane ck_in {ports} ck_par ck_word dcc4 dcc3 dcc2 dcc1 dcc0 swap cmp_clk cmp_out serial vdd vss
{body}
.ends tree_lane

* Bench clock, 1.25 GHz behind 50 ohm
vck       ck_src 0 pulse(0 {{vdd}} {lanedeck.CLOCK_DELAY} 50p 50p 350p 800p)
rck       ck_src ck_in 50

* Parallel data from kit flip-flops on ck_par
{benchlib.word_sources(bits, first_edge, vdd)}

* Static control levels
{levels}

xt ck_in {ports} ck_par ck_word dcc4 dcc3 dcc2 dcc1 dcc0 swap cmp_clk cmp_out serial vdd 0 tree_lane

* Serial data into the input inverters of the three delay cells, each loaded
* by the switch pair that it drives in its cell
{lanedeck.serial_loads()}

* Logic clock load
xlogic    logic_ck ck_word vddl 0 sg13g2_buf_1

{lanedeck.divider_state(state)}
.options klu
.save {saves}
.control
tran 1p {stop} 0 25p
wrdata wave.txt {saves}
.endc
.end
"""


# ------------------------------------------------------------------------------
# Run and measurement
# ------------------------------------------------------------------------------

def run(env, words, state, stop, name, kind=None, stage=None, load_ff=0):
    folder = env["dir"]
    body = lanedeck.lane_body(env["root"])
    ports = {"ck_par"} | {f"d{i}" for i in range(WORD_BITS)}
    probes = ["ck_in", "serial"]
    for key in ORDER:
        for net in STAGES[key]["clock"] + tuple(STAGES[key]["inputs"]):
            probes.append(net if net in ports else f"xt.{net}")
    if kind is not None:
        body = retimed(body, kind, stage, load_ff)
        nets = STAGES[stage]["inputs"] if kind == "setup" else STAGES[stage]["clock"]
        probes += [f"xt.{net}_late" for net in nets]
    deck_file = folder / f"{name}.sp"
    deck_file.write_text(deck(env, words, state, stop, body, probes))
    work = folder / name
    work.mkdir(exist_ok=True)
    deck_file.rename(work / deck_file.name)
    _, cpu = benchlib.run_ngspice(work / deck_file.name, work)
    data = np.loadtxt(work / "wave.txt", ndmin=2)
    if data.shape[1] != 2 * len(probes):
        raise BenchError(f"{name}: {data.shape[1]} columns, {2 * len(probes)} expected")
    waves = {net.replace("xt.", ""): data[:, 2 * index + 1] for index, net in enumerate(probes)}
    return data[:, 0], waves, cpu


def measure(env, words, state, t, waves, frames):
    half = env["vdd"] / 2
    first_edge = first_par_edge(state)
    launches, _ = tree.crossings(t, waves["ck_par"], half)
    if launches.size < 3 or abs(launches[0] - first_edge) > PREDICT_LIMIT:
        raise BenchError(f"first ck_par edge at {launches[0] * 1e9 if launches.size else float('nan'):.3f} ns, "
                         f"{first_edge * 1e9:.3f} ns expected")
    changes = first_edge - WORD_PERIOD / 2 + WORD_PERIOD * np.arange(WORDS + 1)
    if np.min(np.abs(launches[:, None] - changes[None, :])) < PREDICT_LIMIT:
        raise BenchError("flip-flop data changes within 1 ns of a ck_par edge")

    start = first_edge + JUDGE_AFTER
    stop = start + WORD_PERIOD * (frames + 1)
    bit_start, decisions = tree.decide(t, waves["serial"], UI, half, start, stop)
    result = tree.order(decisions, words, frames)
    word0 = bit_start[0] + UI * result["offset"]
    result["latency_ps"] = (word0 - launches[0]) * 1e12
    result["ck_in_latency_ps"] = (word0 - CLOCK_EDGE) * 1e12
    result["first_par_ns"] = launches[0] * 1e9
    result["bits"] = int(decisions.size)
    return result


def closing_margins(env, t, waves):
    """Data to close and close to data at every stage, as timed, not as slack."""
    half = env["vdd"] / 2
    result = {}
    for key in ORDER:
        closes, _ = tree.crossings(t, waves[STAGES[key]["clock"][0]], half, 15e-9)
        data = np.concatenate([np.concatenate(tree.crossings(t, waves[net], half, 15e-9))
                               for net in STAGES[key]["inputs"]])
        period = WORD_PERIOD / 2 ** ORDER.index(key)
        setup, hold = tree.margins(closes, data, period)
        result[key] = (setup * 1e12, hold * 1e12)
    return result


def added_delay(env, kind, stage, t, waves, t_ref, waves_ref):
    """Smallest and largest delay added at a stage boundary against the nominal run, in ps.

    The delay cells' own delay in this run, plus the drift of their input nets
    against the nominal run, less the drift of the other side.
    """
    half = env["vdd"] / 2
    period = WORD_PERIOD / 2 ** ORDER.index(stage)
    if kind == "setup":
        moved, fixed = STAGES[stage]["inputs"], [STAGES[stage]["clock"][0]]
    else:
        moved, fixed = [STAGES[stage]["clock"][0]], STAGES[stage]["inputs"]

    def edges(times, wave, direction, start=15e-9):
        return tree.crossings(times, wave, half, start)[direction]

    cell, moved_drift, fixed_drift = [], [], []
    for net in moved:
        for direction in (0, 1):
            late = edges(t, waves[f"{net}_late"], direction, 20e-9)
            if late.size:
                cell += tree.shift(edges(t, waves[net], direction), late, period)
                moved_drift += tree.drift(edges(t_ref, waves_ref[net], direction, 10e-9),
                                          edges(t, waves[net], direction, 20e-9), period / 2)
    for net in fixed:
        for direction in (0, 1):
            now = edges(t, waves[net], direction, 20e-9)
            if now.size:
                fixed_drift += tree.drift(edges(t_ref, waves_ref[net], direction, 10e-9),
                                          now, period / 2)
    if not cell or not fixed_drift:
        raise BenchError(f"no crossings to compare at {stage}")
    low = min(cell) + min(moved_drift) - max(fixed_drift)
    high = max(cell) + max(moved_drift) - min(fixed_drift)
    return low * 1e12, high * 1e12


def passes(result, nominal, moved_ps):
    """Right bits, with the word leaving when the nominal run's word does, or moved_ps later."""
    late = result["latency_ps"] - nominal["latency_ps"] - moved_ps
    return tree.straight(result) and abs(late) < UI * 1e12 / 2


# ------------------------------------------------------------------------------
# Modes
# ------------------------------------------------------------------------------

def stop_time(state, frames):
    return first_par_edge(state) + JUDGE_AFTER + WORD_PERIOD * (frames + 1.5)


def nominal(env, words):
    stop = stop_time(0, FRAMES)
    t, waves, cpu = run(env, words, 0, stop, "nominal")
    result = measure(env, words, 0, t, waves, FRAMES)
    return result, t, waves, cpu


def report_order(prefix, result):
    print(f"{prefix}errors = {result['errors']}")
    print(f"{prefix}bits_checked = {result['frames'] * WORD_BITS}")
    print(f"{prefix}order_straight = {int(tree.straight(result))}")
    print(f"{prefix}first_bit = {result['slots'][0]}")
    print(f"{prefix}latency_ps = {result['latency_ps']:.1f}")
    print(f"{prefix}ck_in_latency_ps = {result['ck_in_latency_ps']:.1f}")


def mode_nominal(env, words):
    result, t, waves, cpu = nominal(env, words)
    report_order("", result)
    for key, (setup, hold) in closing_margins(env, t, waves).items():
        print(f"data_to_close_{key}_ps = {setup:.1f}")
        print(f"close_to_data_{key}_ps = {hold:.1f}")
    print(f"cpu_s = {cpu:.1f}")


def mode_states(env, words):
    changed = 0
    latencies = []
    failed = []
    for state in range(16):
        t, waves, _ = run(env, words, state, stop_time(state, STATE_FRAMES), f"state{state:02d}")
        try:
            result = measure(env, words, state, t, waves, STATE_FRAMES)
        except (tree.TreeError, BenchError) as error:
            print(f"# state {state:04b}: not measured ({error})", flush=True)
            failed.append(state)
            continue
        slots = " ".join(str(slot) for slot in result["slots"])
        print(f"# state {state:04b}: first ck_par {result['first_par_ns']:.3f} ns, order {slots}, "
              f"errors {result['errors']} of {result['frames'] * WORD_BITS}, latency "
              f"{result['latency_ps']:.1f} ps, from ck_in {result['ck_in_latency_ps']:.1f} ps", flush=True)
        print(f"state{state:02d}_straight = {int(tree.straight(result))}")
        print(f"state{state:02d}_ck_in_latency_ps = {result['ck_in_latency_ps']:.1f}")
        changed = max(changed, 0 if tree.straight(result) else 1)
        latencies.append(result["latency_ps"])
    if failed:
        raise BenchError(f"states {', '.join(f'{state:04b}' for state in failed)} not measured")
    print(f"states_order_changed = {changed}")
    print(f"states_latency_spread_ps = {max(latencies) - min(latencies):.1f}")


def load_for(target_ps, tried):
    """Delay cell load for a target added delay, from a line through the runs so far."""
    points = sorted((load, delay[0]) for load, (delay, _) in tried.items())
    if len(points) < 2:
        base_load, base_delay = points[0] if points else (0.0, DELAY_BASE_PS)
        slope = DELAY_SLOPE_PS_PER_FF
    else:
        nearest = sorted(points, key=lambda point: abs(point[1] - target_ps))[:2]
        (load_a, delay_a), (load_b, delay_b) = sorted(nearest)
        slope = (delay_b - delay_a) / (load_b - load_a) if load_b != load_a else DELAY_SLOPE_PS_PER_FF
        slope = slope if slope > 0 else DELAY_SLOPE_PS_PER_FF
        base_load, base_delay = load_a, delay_a
    return max(0.0, round(base_load + (target_ps - base_delay) / slope, 1))


def sweep(env, words, kind, stage, reference, guess_ps):
    """Largest added delay with right bits and smallest with wrong bits, in ps.

    A run with right bits counts at the smallest delay that any edge was given,
    a run with wrong bits at the largest, so the slack lies between the two.
    """
    nominal_result, t_ref, waves_ref = reference
    stop = stop_time(0, SWEEP_FRAMES)
    tried = {}

    def attempt(load_ff):
        name = f"{kind}_{stage}_{load_ff:g}ff"
        t, waves, _ = run(env, words, 0, stop, name, kind, stage, load_ff)
        delay = added_delay(env, kind, stage, t, waves, t_ref, waves_ref)

        # A hold run delays the last stage's clock too, so its word leaves that much later.
        moved = sum(delay) / 2 if kind == "hold" else 0.0
        try:
            good = passes(measure(env, words, 0, t, waves, SWEEP_FRAMES), nominal_result, moved)
        except tree.TreeError:
            good = False
        tried[load_ff] = (delay, good)
        print(f"# {kind} {stage}: {load_ff:g} fF, added {delay[0]:.1f} to {delay[1]:.1f} ps, "
              f"{'right' if good else 'wrong'} bits", flush=True)

    def bounds():
        right = [delay[0] for delay, good in tried.values() if good]
        wrong = [delay[1] for delay, good in tried.values() if not good]
        return right, wrong

    attempt(0.0 if guess_ps is None else load_for(guess_ps, tried))
    for _ in range(SWEEP_RUNS - 1):
        right, wrong = bounds()
        if right and wrong and min(wrong) - max(right) <= RESOLUTION_PS:
            break

        # Until both sides are seen the step doubles with each run
        step = STEP_PS * 2 ** (len(tried) - 1)
        if right and wrong:
            target = (max(right) + min(wrong)) / 2
        elif right:
            target = max(right) + step
        else:
            target = min(wrong) - step
        load = load_for(target, tried)
        if load in tried:
            if load == 0 and not right:
                break
            load = round(load + (0.5 if right and not wrong else -0.5), 1)
        attempt(load)

    right, wrong = bounds()
    if right and wrong and max(right) > min(wrong):
        raise BenchError(f"{kind} at {stage}: right bits at {max(right):.1f} ps "
                         f"but wrong at {min(wrong):.1f} ps")
    return (max(right) if right else None), (min(wrong) if wrong else None)


def mode_sweep(env, words, names):
    chosen = [tuple(name.split(":")) for name in names] or SWEEPS
    for kind, stage in chosen:
        if kind not in ("setup", "hold") or stage not in STAGES:
            raise BenchError(f"no sweep {kind}:{stage}, use setup:STAGE or hold:STAGE")
    result, t_ref, waves_ref, _ = nominal(env, words)
    if not tree.straight(result):
        raise BenchError("the nominal run does not send its bits in order")
    timing = closing_margins(env, t_ref, waves_ref)
    worst_setup = None
    for kind, stage in chosen:
        # Setup starts from the delay cells' own delay, because the latches need an
        # unknown part of the timed margin, and hold from the timed close to data.
        guess = None if kind == "setup" else timing[stage][1]
        passed, failed = sweep(env, words, kind, stage, (result, t_ref, waves_ref), guess)
        if passed is None:
            raise BenchError(f"{kind} at {stage} gives wrong bits with the smallest added delay "
                             f"({failed:.1f} ps)")
        if failed is None:
            raise BenchError(f"{kind} at {stage} gives the right bits up to {passed:.1f} ps, "
                             f"and no failing delay was reached")
        print(f"{kind}_slack_{stage}_ps = {passed:.1f}")
        print(f"{kind}_fail_{stage}_ps = {failed:.1f}")
        if kind == "setup":
            worst_setup = passed if worst_setup is None else min(worst_setup, passed)
    if worst_setup is not None:
        print(f"tree_slack_ps = {worst_setup:.1f}")


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else "nominal"
    env = benchlib.environment()
    if mode == "nominal":
        mode_nominal(env, launched_words())
    elif mode == "states":
        mode_states(env, launched_words())
    elif mode == "sweep":
        mode_sweep(env, launched_words(), sys.argv[2:])
    else:
        raise BenchError(f"mode must be nominal, states or sweep, not {mode!r}")


if __name__ == "__main__":
    benchlib.guard(main)
