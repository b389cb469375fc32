# ==============================================================================
# linkruns.py  Transistor block runs that feed the link model
# ==============================================================================

import sys
from functools import partial
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib
import lanedeck
import training
from benchlib import UI, WORD_BITS, BenchError

from aalspur import channel, jobs, model, prbs, response
from aalspur.detector import VDD as MODEL_VDD

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

DT                = 2e-12
RESPONSE_UI       = 96
LEAD_UI           = 2
SPARE_UI          = 3
STEP              = "25p"
EXTRACTION        = {"early": 1, "late": 2}
CALIBRATION_LATE  = 0
SMOOTH_AFTER_UI   = 4
SMOOTH_BLEND_UI   = 2
AGGRESSOR_UI      = 96     # the victim's common-mode loop leaves a tail past 48 UI
AGGRESSOR_SWING   = 0.3
AGGRESSOR_EDGE    = 60e-12
DELAY_RUN         = 4
DELAY_PE_CUR      = 3      # window gates are held closed at pe_cur 0
DELAY_EDGES       = 2
CHANNELS          = (24, 8)
IDEAL_CURRENT     = 3e-3
IDEAL_RAMP        = 85e-12 # 0 to 100 %
IDEAL_STEP        = "2p"   # 25p puts the far-end step 4 mV off and the bound 2 mV high

# The lane's words give every entry of the serial timing table two edges
# between SERIAL_FROM and SERIAL_STOP.
SERIAL_STOP       = 44e-9
SERIAL_FROM       = 11e-9


def count(span_ui):
    return int(round(span_ui * UI / DT))


def code_levels(early, late, pe_cur, suffix=""):
    pairs = [("e1", early >> 1), ("e0", early & 1), ("l1", late >> 1), ("l0", late & 1),
             ("pe1", pe_cur >> 1), ("pe0", pe_cur & 1), ("pd", 0)]
    return benchlib.static_levels((name + suffix, value) for name, value in pairs)


def serial_source(env, bits, suffix=""):
    """Serial data behind a kit buffer, as from the last serialiser stage."""
    data = benchlib.pwl(bits, UI, 0.0, 0.0, env["vdd"], 40e-12)
    return "\n".join([
        f"vser{suffix}      sersrc{suffix} 0 {benchlib.pwl_text(data)}",
        f"rser{suffix}      sersrc{suffix} serin{suffix} 50",
        f"xbuf{suffix}      serial{suffix} serin{suffix} vdd 0 sg13g2_buf_4",
        f"cw_serial{suffix} serial{suffix} 0 30f",
    ])


def transmitter(suffix=""):
    s = suffix
    return f"xtx{s} serial{s} e1{s} e0{s} l1{s} l0{s} pe1{s} pe0{s} pd{s} txp{s} txn{s} vdd 0 tx"


def run(env, folder, name, text, vectors):
    folder.mkdir(parents=True, exist_ok=True)
    deck_file = folder / f"{name}.sp"
    deck_file.write_text(text)
    _, cpu = benchlib.run_ngspice(deck_file, folder)
    t, columns = response.read_wrdata(folder / f"{name}.txt", vectors)
    return t, columns, cpu


def analysis(name, saves, stop, step=STEP):
    """Transient and wrdata of the probes, saving only the vectors that they use."""
    probes = " ".join(saves)
    vectors = sorted({vector for probe in saves for vector in probe.replace("-", " ").split()})
    return f""".options klu
.save {' '.join(vectors)}
.control
tran {step} {stop}
wrdata {name}.txt {probes}
.endc
.end
"""


# ------------------------------------------------------------------------------
# Far-end steps of the main and emphasis bridges
# ------------------------------------------------------------------------------

def step_deck(env, channel_file, subckt, pe_cur, late):
    bits = [0] * LEAD_UI + [1] * (RESPONSE_UI + SPARE_UI)
    saves = ["v(rxp)-v(rxn)", "v(serial)", "v(xtx.g_pp)", "v(xtx.g_nn)"]
    return f"""{benchlib.deck_head(env, f'step pe_cur {pe_cur}')}

{serial_source(env, bits)}
{code_levels(EXTRACTION['early'], late, pe_cur)}
{transmitter()}

* Pads, channel and receiver, aggressors quiet
{benchlib.channel_block(channel_file, subckt)}
{benchlib.quiet_aggressors(env['vdd'])}

{analysis('step', saves, len(bits) * UI)}"""


def step_run(env, folder, channel_file, subckt, pe_cur, late):
    """Far-end step from the serial crossing, and the run's gate window."""
    level = env["vdd"] / 2
    t, (far, serial, g_pp, g_nn), cpu = run(
        env, folder, "step", step_deck(env, channel_file, subckt, pe_cur, late), 4)
    edge = response.first_crossing(t, serial, level, rising=True, after=0.0)
    values = response.step(t, far, edge, DT, count(RESPONSE_UI + SPARE_UI - 1), quiet=(0.0, edge))

    # pe_gates holds the window closed at pe_cur 0, so that run has no window
    if pe_cur == 0:
        if np.min(g_pp) < level or np.max(g_nn) > level:
            raise BenchError("window gates moved at pe_cur 0")
        return values, None, cpu
    opening = response.gate_edge(t, g_pp, g_nn, level, edge, opening=True) - edge
    closing = response.gate_edge(t, g_pp, g_nn, level, edge, opening=False) - edge
    return values, (opening, closing), cpu


def step_codes(pe_codes):
    """Emphasis and late codes of the step runs, pe_cur 0 first and the calibration run last."""
    measured = sorted(set(pe_codes) | {3})
    return [(pe_cur, EXTRACTION["late"]) for pe_cur in [0] + measured] + [(3, CALIBRATION_LATE)]


def transmitter_steps(runs, pe_codes):
    """Main step at pe_cur 0, the emphasis step of each setting asked for and the window offset.

    runs holds each step run of step_codes under its (pe_cur, late) key. The
    emphasis current does not switch at the gate crossings, because the
    steering pair takes the tails over ahead of the window gates. A second
    pe_cur 3 run with a shorter late code sizes that offset, which is added to
    every late delay, and each E is telescoped over the effective window.
    """
    steps = {key: values for key, (values, _, _) in runs.items()}
    windows = {key: window for key, (_, window, _) in runs.items()}

    base = steps[(0, EXTRACTION["late"])]
    main = base[:count(RESPONSE_UI)]
    response.check_settled(main, DT, UI, "main step")

    long, short = (3, EXTRACTION["late"]), (3, CALIBRATION_LATE)
    areas = [response.pulse_area(steps[key] - base, DT, UI) for key in (long, short)]
    gate_windows = [windows[key][1] - windows[key][0] for key in (long, short)]
    offset, _ = response.window_offset(areas, gate_windows)

    emphasis = {}
    for pe_cur in sorted(set(pe_codes)):
        opening, closing = windows[(pe_cur, EXTRACTION["late"])]
        pulse = response.without_settled_level(steps[(pe_cur, EXTRACTION["late"])] - base, DT, UI)
        values = response.emphasis_step(pulse, DT, opening, closing + offset, count(RESPONSE_UI))
        arrival = response.first_crossing(DT * np.arange(values.size), values,
                                          0.5 * values[-1], rising=True, after=0.0)
        values = response.smooth_tail(values, DT, closing + offset - opening,
                                      arrival + SMOOTH_AFTER_UI * UI, SMOOTH_BLEND_UI * UI)
        response.check_settled(values, DT, UI, f"emphasis step at pe_cur {pe_cur}")
        emphasis[pe_cur] = values
    return main, emphasis, offset


# ------------------------------------------------------------------------------
# Edge terms of one preset
# ------------------------------------------------------------------------------

def edge_deck(env, channel_file, subckt, preset, name, bits):
    saves = ["v(rxp)-v(rxn)", "v(serial)"]
    return f"""{benchlib.deck_head(env, f'{name} run, pe_cur {preset["pe_cur"]}')}

{serial_source(env, bits)}
{code_levels(preset['early'], preset['late'], preset['pe_cur'])}
{transmitter()}

* Pads, channel and receiver, aggressors quiet
{benchlib.channel_block(channel_file, subckt)}
{benchlib.quiet_aggressors(env['vdd'])}

{analysis(name, saves, len(bits) * UI)}"""


def edge_patterns():
    """Bits of the falling step, the lone one among zeros and the lone zero among ones."""
    hold = RESPONSE_UI + SPARE_UI
    return {"fall": [1] * LEAD_UI + [0] * hold,
            "one": [0] * LEAD_UI + [1] + [0] * hold,
            "zero": [1] * LEAD_UI + [0] + [1] * hold}


def edge_run(env, folder, channel_file, subckt, preset, name):
    """Far end of one edge-term run from its leading serial crossing, the lone bit's width and the CPU time."""
    bits = edge_patterns()[name]
    level = env["vdd"] / 2
    text = edge_deck(env, channel_file, subckt, preset, name, bits)
    t, (far, serial), cpu = run(env, folder, name, text, 2)
    rising = bits[LEAD_UI] == 1
    lead = response.first_crossing(t, serial, level, rising=rising, after=0.0)
    width = None
    if name != "fall":
        width = response.first_crossing(t, serial, level, rising=not rising, after=lead) - lead
    return response.step(t, far, lead, DT, count(RESPONSE_UI), quiet=(0.0, lead)), width, cpu


def edge_terms(responses, preset, runs):
    """Falling-edge and lone-bit terms of a preset, against the model's own S.

    runs holds the three edge runs of edge_patterns by name, each started
    settled. Each term is what the run shows beyond S and the terms before
    it, so the model reproduces the three runs. The small level that a term
    keeps at its end is removed from its half-peak point on, because a level
    would add up once an edge.
    """
    x = DT * np.arange(count(RESPONSE_UI))
    waves = {name: wave for name, (wave, _, _) in runs.items()}
    widths = {name: width for name, (_, width, _) in runs.items()}

    def step(y):
        return model.step_at(responses, preset, y)

    def fall(y):
        return np.interp(y, x, terms["fall"], left=0.0, right=terms["fall"][-1])

    def settled(name, values):
        values = response.without_settled_level(values, DT, UI)
        response.check_settled(values, DT, UI, f"{name} term", scale=np.abs(values).max())
        return values

    # A falling edge gives -(S + D), so each run less its edges leaves its term.
    terms = {"fall": settled("fall", -waves["fall"] - step(x))}
    width = widths["one"]
    terms["one"] = settled("one", waves["one"] - (step(x) - step(x - width) - fall(x - width)))
    width = widths["zero"]
    terms["zero"] = settled("zero", waves["zero"] - (-step(x) - fall(x) + step(x - width)))
    return terms


# ------------------------------------------------------------------------------
# Aggressor steps at the victim receiver
# ------------------------------------------------------------------------------

def aggressor_step_sources(edges, vdd):
    """Bench drivers of both aggressors, one rising edge each, 60 ps behind 50 ohm,
    on the pair's coupled line (benchlib.AGGRESSOR_LINES)."""
    common = vdd / 2
    total = max(edges) + 2 * AGGRESSOR_UI
    lines = [f"vacm acm 0 {common:.4f}"]
    for edge, (line, sign) in zip(edges, benchlib.AGGRESSOR_LINES, strict=True):
        bits = [0] * edge + [1] * (total - edge)
        high = common + sign * AGGRESSOR_SWING / 2
        low = common - sign * AGGRESSOR_SWING / 2
        lines += benchlib.aggressor_driver(line, benchlib.pwl(bits, UI, 0.0, low, high, AGGRESSOR_EDGE))
    return "\n".join(lines)


def aggressor_steps(env, folder, channel_file, subckt):
    """Far-end response of each aggressor's rising edge, victim biased and idle.

    The two edges are AGGRESSOR_UI apart in one run, so the first response
    must have settled before the second edge.
    """
    edges = [LEAD_UI, LEAD_UI + AGGRESSOR_UI]
    stop = (edges[-1] + AGGRESSOR_UI + 1) * UI
    bits = [0] * int(stop / UI + 1)
    text = f"""{benchlib.deck_head(env, 'aggressor steps')}

{serial_source(env, bits)}
{code_levels(EXTRACTION['early'], EXTRACTION['late'], 0)}
{transmitter()}

* Pads, channel and receiver, aggressors stepping
{benchlib.channel_block(channel_file, subckt)}
{aggressor_step_sources(edges, env['vdd'])}

{analysis('aggressor', ['v(rxp)-v(rxn)'], stop)}"""
    t, (far,), cpu = run(env, folder / "aggressor", "aggressor", text, 1)
    steps = []
    for index, edge in enumerate(edges, start=1):
        origin = edge * UI
        values = response.step(t, far, origin, DT, count(AGGRESSOR_UI),
                               quiet=(origin - 1.5 * UI, origin))
        response.check_settled(values, DT, UI, f"aggressor {index} step",
                               scale=np.abs(values).max())
        # The crosstalk has settled, so the step is held at its last value to the main length.
        steps.append(np.concatenate([values, np.full(count(RESPONSE_UI - AGGRESSOR_UI), values[-1])]))
    return steps, cpu


# ------------------------------------------------------------------------------
# Ideal current-mode driver
# ------------------------------------------------------------------------------

def ideal_deck(channel_file, subckt, vdd, aggressor_ui=0, step=IDEAL_STEP):
    """Ideal current ramp of IDEAL_CURRENT into the back-termination, pads and channel.

    With aggressor_ui each aggressor's bench driver then rises once, the
    first after the victim's response and the second aggressor_ui later.
    """
    victim_ui = LEAD_UI + RESPONSE_UI + SPARE_UI
    bits = [0] * LEAD_UI + [1] * (RESPONSE_UI + SPARE_UI)
    current = benchlib.pwl(bits, UI, 0.0, -IDEAL_CURRENT, IDEAL_CURRENT, IDEAL_RAMP)
    aggressors = benchlib.quiet_aggressors(vdd)
    stop = victim_ui * UI
    if aggressor_ui:
        aggressors = aggressor_step_sources(ideal_aggressor_edges(aggressor_ui), vdd)
        stop = (victim_ui + 2 * aggressor_ui + 1) * UI
    return f"""* ideal current-mode driver through the {subckt} channel

* Differential current into the back-termination
iout      txn  txp  {benchlib.pwl_text(current)}
rbt_p     txp  vmid 50
rbt_n     txn  vmid 50
vmid      vmid 0 {vdd / 2:.4f}

* Pads, channel and receiver
{benchlib.channel_block(channel_file, subckt)}
{aggressors}

{analysis('ideal', ['v(rxp)-v(rxn)'], stop, step)}"""


def ideal_aggressor_edges(aggressor_ui):
    first = LEAD_UI + RESPONSE_UI + SPARE_UI
    return [first, first + aggressor_ui]


def ideal_run(folder, channel_file, subckt, vdd, aggressor_ui=0, step=IDEAL_STEP):
    """Far-end step of the ideal driver from its ramp's centre, the aggressor steps and the CPU time.

    Each aggressor's step is read over aggressor_ui and then held at its
    last value to the main step's length, as in aggressor_steps.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_file = folder / "ideal.sp"
    deck_file.write_text(ideal_deck(channel_file, subckt, vdd, aggressor_ui, step))
    _, cpu = benchlib.run_ngspice(deck_file, folder)
    t, (far,) = response.read_wrdata(folder / "ideal.txt", 1)

    origin = LEAD_UI * UI
    victim = response.step(t, far, origin, DT, count(RESPONSE_UI), quiet=(0.0, origin - IDEAL_RAMP))
    response.check_settled(victim, DT, UI, "ideal driver step")

    aggressors = []
    edges = ideal_aggressor_edges(aggressor_ui) if aggressor_ui else []
    for index, edge in enumerate(edges, start=1):
        origin = edge * UI
        values = response.step(t, far, origin, DT, count(aggressor_ui), quiet=(origin - 1.5 * UI, origin))
        response.check_settled(values, DT, UI, f"aggressor {index} step", scale=np.abs(values).max())
        aggressors.append(np.concatenate([values, np.full(count(RESPONSE_UI - aggressor_ui), values[-1])]))
    return victim, aggressors, cpu


# ------------------------------------------------------------------------------
# Window gate delays per code
# ------------------------------------------------------------------------------

def delay_deck(env):
    bits = [0] * LEAD_UI
    for _ in range(DELAY_EDGES // 2):
        bits += [1] * DELAY_RUN + [0] * DELAY_RUN
    lines, saves = [], []
    for code in range(4):
        s = f"_{code}"
        lines += [f"* Early and late code {code}", serial_source(env, bits, s),
                  code_levels(code, code, DELAY_PE_CUR, s), transmitter(s),
                  f"cpad_txp{s} txp{s} 0 {benchlib.PAD_CAP}",
                  f"cpad_txn{s} txn{s} 0 {benchlib.PAD_CAP}",
                  f"rload_p{s} txp{s} vterm 50",
                  f"rload_n{s} txn{s} vterm 50", ""]
        saves += [f"v(serial{s})"] + [f"v(xtx{s}.{gate})" for gate in ("g_pp", "g_pn", "g_np", "g_nn")]
    return f"""{benchlib.deck_head(env, 'window gate delays')}

* Pads held at half the supply, each through 50 ohm
vterm vterm 0 {env['vdd'] / 2:.4f}

{chr(10).join(lines)}
{analysis('delays', saves, len(bits) * UI, '10p')}""", bits


def window_delays(env, folder):
    """Serial crossing to the window-opening and -closing gate edges, per code.

    Each code's delay is the mean over rising and falling data edges. A rising
    edge opens the g_pp and g_nn pair, a falling edge the g_pn and g_np pair.
    """
    text, bits = delay_deck(env)
    t, columns, cpu = run(env, folder / "delays", "delays", text, 20)
    level = env["vdd"] / 2
    early, late = [], []
    for code in range(4):
        serial, g_pp, g_pn, g_np, g_nn = columns[5 * code:5 * code + 5]
        openings, closings = [], []
        for rising in (True, False):
            pair = (g_pp, g_nn) if rising else (g_pn, g_np)
            edges = response.crossings(t, serial, level, rising)
            if edges.size != DELAY_EDGES // 2:
                raise BenchError(f"code {code}: {edges.size} serial edges, {DELAY_EDGES // 2} expected")
            for edge in edges:
                openings.append(response.gate_edge(t, *pair, level, edge, opening=True) - edge)
                closings.append(response.gate_edge(t, *pair, level, edge, opening=False) - edge)
        if max(closings) > DELAY_RUN * UI:
            raise BenchError(f"code {code}: window closes {max(closings) * 1e12:.0f} ps after its edge")
        early.append(float(np.mean(openings)))
        late.append(float(np.mean(closings)))
    return early, late, cpu


# ------------------------------------------------------------------------------
# Serial edge timing of the serialiser
# ------------------------------------------------------------------------------

def serialiser_deck(env, bits, dcc, stop):
    """Clock path, dividers, tree and detector of the lane with their wire loads, sending the lane's words.

    The transmitter is left out. The input stages of its three delay cells
    load the serial net, as in the tree bench.
    """
    ports = " ".join(f"d{index}" for index in range(WORD_BITS))
    levels = benchlib.static_levels([(f"dcc{bit}", dcc >> bit & 1) for bit in range(4, -1, -1)]
                                    + [("swap", 0), ("cmp_clk", 0)])
    return f"""{benchlib.deck_head(env, 'serialiser timing')}

.subckt tree_lane ck_in {ports} ck_par ck_word dcc4 dcc3 dcc2 dcc1 dcc0 swap cmp_clk cmp_out serial vdd vss
{lanedeck.lane_body(env['root'])}
.ends tree_lane

* Bench clock, 1.25 GHz behind 50 ohm
vck       ck_src 0 pulse(0 {{vdd}} {lanedeck.CLOCK_DELAY} 50p 50p 350p 800p)
rck       ck_src ck_in 50

* Parallel data from kit flip-flops on ck_par
{benchlib.word_sources(bits, lanedeck.FIRST_PAR_EDGE, env['vdd'])}

* Static control levels
{levels}

xt ck_in {ports} ck_par ck_word dcc4 dcc3 dcc2 dcc1 dcc0 swap cmp_clk cmp_out serial vdd 0 tree_lane

* Transmitter input load
{lanedeck.serial_loads()}

* Dividers start with q low, as in the lane
{lanedeck.divider_state(0)}

{analysis('serialiser', ['v(serial)', 'v(ck_par)'], stop)}"""


def serialiser_timing(env, folder, dcc, stop=SERIAL_STOP):
    """Edge timing table of the serial net on the lane's own words, and the CPU time.

    The slot grid is the mean of the crossings after SERIAL_FROM. Every edge
    bit there is placed on the grid by its parity, the bit two before and
    its own value, the history on which the last stage's timing depends.
    """
    folder = Path(folder) / "serialiser"
    bits = lanedeck.data_bits(stop)
    t, (serial, ck_par), cpu = run(env, folder, "serialiser", serialiser_deck(env, bits, dcc, stop), 2)
    np.savetxt(folder / "ckpar.txt", np.column_stack([t, ck_par]))
    benchlib.check_launch_timing(folder / "ckpar.txt", lanedeck.FIRST_PAR_EDGE)

    level = env["vdd"] / 2
    first = response.slot_origin(t, serial, level, SERIAL_FROM, UI)
    read, starts = response.slot_edges(t, serial, level, first, UI, 0.0)
    after = int(np.ceil((SERIAL_FROM - first) / UI))
    sent = read[after:]
    pattern = prbs.bits(7, prbs.period(7))
    circle = np.concatenate([pattern, pattern[:sent.size]])
    if sent.size < 2 * 7 or not any(np.array_equal(circle[shift:shift + sent.size], sent)
                                    for shift in range(pattern.size)):
        raise BenchError(f"serialiser run: the {sent.size} bits after {SERIAL_FROM * 1e9:.0f} ns "
                         "are not a run of PRBS7")
    table, counts, residuals = response.edge_timing(read, starts, first, UI, after)
    return {"phase": first, "edge_timing": table, "edge_counts": counts,
            "edge_rms": float(np.sqrt(np.mean(residuals ** 2))), "edges": int(residuals.size),
            "duty": float(table[1].mean() - table[0].mean())}, cpu


def trained_code(env, folder):
    """DCC code that the logic keeps on the detector model, bench clock at 50 %."""
    comparator = training.offset_run(env, Path(folder) / "comparator")
    offset_model_mv = comparator["offset_mv"] * MODEL_VDD / env["vdd"]
    result, _, cpu = training.search(env, Path(folder) / "search", offset_model_mv,
                                     comparator["common_mv"], comparator["tau_ns"], duty=0.5)
    if result["timeout"] or not (result["straight_found"] and result["swapped_found"]):
        raise BenchError(f"the duty search at 50 % failed: time-out {result['timeout']}")
    return result["code"], cpu + comparator["cpu"]


# ------------------------------------------------------------------------------
# Block runs of one corner
# ------------------------------------------------------------------------------

def trained_timing(env, training, folder):
    """Trained DCC code, then the serial edge timing at that code, with the CPU time of each."""
    code, training_cpu = trained_code(env, training)
    serial, cpu = serialiser_timing(env, folder, code)
    return code, training_cpu, serial, cpu


def emphasis_codes(preset=None):
    """Every emphasis setting, or a preset's own with pe_cur 3, which the window calibration needs."""
    if preset is None:
        return model.PE_CODES
    return sorted({model.check_preset(preset)["pe_cur"], 3} - {0})


def channel_jobs(env, folder, length, preset=None):
    """Step, aggressor and edge-term runs of one channel length, each a job under its own key."""
    folder = Path(folder) / f"ch{length}"
    channel_file = channel.write_netlist(length, folder.parent / f"ch{length}.spice")
    subckt = channel.subcircuit_name(length)
    work = {}
    for pe_cur, late in step_codes(emphasis_codes(preset)):
        work[("step", length, pe_cur, late)] = partial(
            step_run, env, folder / f"step{pe_cur}_late{late}", channel_file, subckt, pe_cur, late)
    work[("aggressor", length)] = partial(aggressor_steps, env, folder, channel_file, subckt)
    if preset is not None:
        checked = model.check_preset(preset)
        for name in edge_patterns():
            work[("edge", length, name)] = partial(
                edge_run, env, folder / f"edge_{name}", channel_file, subckt, checked, name)
    return work


def channel_responses(env, length, timing, done, preset=None):
    """Responses of one channel length from its finished jobs, the window offset and the CPU time."""
    codes = emphasis_codes(preset)
    steps = {(pe_cur, late): done[("step", length, pe_cur, late)] for pe_cur, late in step_codes(codes)}
    cpu = sum(seconds for _, _, seconds in steps.values())
    main, emphasis, offset = transmitter_steps(steps, codes)
    aggressors, seconds = done[("aggressor", length)]
    cpu += seconds
    responses = model.validate(model.Responses(
        dt=DT, ui=UI, main_step=main, emphasis_step=emphasis,
        early_delay=timing["early"], late_delay=[delay + offset for delay in timing["late"]],
        duty_distortion=timing["duty"], aggressor_step=aggressors, corner=env["corner"], channel=length,
        edge_timing=timing["edge_timing"]))
    if preset is not None:
        preset = model.check_preset(preset)
        runs = {name: done[("edge", length, name)] for name in edge_patterns()}
        cpu += sum(seconds for _, _, seconds in runs.values())
        responses.edge_terms = {tuple(preset.values()): edge_terms(responses, preset, runs)}
        responses = model.validate(responses)
    return responses, offset, cpu


def corner_runs(env, folder, lengths, training, preset=None, extra=None):
    """Trained DCC code, timing and each channel length's responses at the bench's corner.

    Every deck is a job of its own, and jobs.bench_workers() of them run at a
    time, each on a core of the shared pool where there is one. The serialiser
    run needs the trained code, so it follows the training in one job, which
    goes first because that chain is the longest. With a preset,
    only its emphasis code is measured (with pe_cur 3) and the preset's edge
    terms are added. Each length gives its responses, window offset and CPU
    time. Jobs of the bench's own in extra run last, and their results come
    back under "extra" by key.
    """
    folder = Path(folder)
    work = {"serialiser": partial(trained_timing, env, training, folder),
            "delays": partial(window_delays, env, folder)}
    for length in lengths:
        work.update(channel_jobs(env, folder, length, preset))
    extra = dict(extra or {})
    work.update({("extra", key): job for key, job in extra.items()})
    done = jobs.run(work, jobs.bench_workers(), jobs.core_pool())

    code, training_cpu, serial, serial_cpu = done["serialiser"]
    early, late, delay_cpu = done["delays"]
    timing = {"early": early, "late": late, **serial, "serialiser_cpu": serial_cpu}
    channels = {length: channel_responses(env, length, timing, done, preset) for length in lengths}
    return {"dcc": code, "timing": timing, "channels": channels,
            "training_cpu": training_cpu, "timing_cpu": delay_cpu + serial_cpu,
            "extra": {key: done[("extra", key)] for key in extra}}


def report_timing(table):
    """Serial edge timing table, entries named by parity and bits k-2, k-1 and k."""
    table = np.asarray(table)
    print(f"serial_parity_ps = {1e12 * (table[1].mean() - table[0].mean()):.3f}")
    for parity in (0, 1):
        for earlier in (0, 1):
            for bit in (0, 1):
                print(f"serial_edge_p{parity}_{earlier}{1 - bit}{bit}_ps = {1e12 * table[parity, earlier, bit]:.2f}")


def report(responses):
    length = responses.channel
    print(f"main_step_mv_{length} = {1e3 * responses.main_step[-1]:.2f}")
    for pe_cur, values in sorted(responses.emphasis_step.items()):
        print(f"emphasis_step_mv_{length}_pe{pe_cur} = {1e3 * values[-1]:.2f}")
    for index, values in enumerate(responses.aggressor_step, start=1):
        print(f"aggressor{index}_peak_mv_{length} = {1e3 * values[np.argmax(np.abs(values))]:.2f}")
