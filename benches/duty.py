# ==============================================================================
# duty.py  Duty correction from detector runs to pad widths
# ==============================================================================

import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib
import clockruns
from benchlib import UI, BenchError
from training import DUTY, offset_run, read_table_file, search

from aalspur import channel, clock, logic, widths
from aalspur.detector import VDD as MODEL_VDD

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

PS            = 1e12
PATTERNS      = (("55", 0x5555), ("aa", 0xAAAA))

# Pattern run
LANE_STOP     = 12.4e-9
WIDTH_FROM    = 4e-9
LANE_STEP     = 10e-12      # at 25 ps the lane's ck high time reads 0.69 ps short
CLOCK_PULSES  = 8
DIVIDER_STATE = (".ic v(xlane.xdiv1.slave)={vdd} v(xlane.xdiv1.slave_b)=0 "
                 "v(xlane.xdiv1.master)=0 v(xlane.xdiv1.master_b)={vdd}")

# Held tree. On a static word the stages before the last and the dividers
# after the first only hold levels, so the pattern runs put sources on s2_0
# and s2_1 in their place. Each held transistor still makes the 24 agauss
# calls of the kit's MOS subcircuit (four in each of six branches), so the
# kept transistors draw the mismatch they draw in the whole lane, which
# every run checks.
HELD          = re.compile(r"^(xdiv[234]|xm16_\d+|xm8_\d+|xm4_\d+)$")
DRAWS_PER_MOS = 24

# Operating point of the pattern runs, tried in turn as (complements held,
# options). With the tree held by .ic, gmin stepping took 120 s of CPU at the
# slow corner and source stepping 18 s, for the same point. Holding only one
# node of each latch saves a further 5 to 10 s a run, and the other node is
# checked at the start. Source stepping can fail where gmin stepping does not.
START_SETUPS  = ((False, ".options klu gminsteps=0"),
                 (True,  ".options klu gminsteps=0"),
                 (True,  ".options klu"))
OP_FAILED     = "source stepping failed"
COMPLEMENTS   = ("a_n", "b_n", "c_n")

# Corrector cells, whose draws the code table and the pattern runs must share
CORRECTOR     = ("ckin", "dcc", "ckgen")
MOS_MODELS    = ("sg13_lv_nmos", "sg13_lv_pmos")
DRAWN         = ("delvto", "factuo")


# ==============================================================================
# Mismatch draws
# ==============================================================================

def subcircuits(*texts):
    """Instances of each subcircuit as (name, cell) pairs, from netlist texts."""
    cells, cell = {}, None
    for text in texts:
        for line in text.splitlines():
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                cell = words[1].lower() if len(words) > 1 else None
                cells[cell] = []
            elif keyword == ".ends":
                cell = None
            elif cell and keyword.startswith("x"):
                names = [word for word in words[1:] if "=" not in word]
                if names:
                    cells[cell].append((keyword, names[-1].lower()))
    return cells


def transistors(cells, cell, prefix=""):
    """Paths of the kit transistors below one cell, as ngspice names them."""
    found = []
    for name, child in cells.get(cell, []):
        if child in MOS_MODELS:
            found.append(f"{prefix}{name}.n{child}")
        elif child in cells:
            found += transistors(cells, child, f"{prefix}{name}.")
    return found


def corrector_devices(netlist):
    """Paths of the corrector's transistors as ngspice names them, below the lane."""
    cells = subcircuits(Path(netlist).read_text())
    devices = []
    for cell in CORRECTOR:
        found = transistors(cells, cell, f"x{cell}.")
        if not found:
            raise BenchError(f"no transistors of {cell} in {netlist}")
        devices += found
    return devices


def lane_devices(netlist, top):
    """Paths of the transistors that the pattern runs keep, below the lane."""
    cells = subcircuits(Path(netlist).read_text(), Path(top).read_text())
    if "lane" not in cells:
        raise BenchError(f"no lane subcircuit in {top}")
    devices = [path for name, cell in cells["lane"] if not HELD.match(name)
               for path in transistors(cells, cell, f"{name}.")]
    if not devices:
        raise BenchError(f"no transistors below the lane in {top}")
    return devices


def draw_prints(devices, prefix=""):
    return "\n".join("print " + " ".join(f"@n.{prefix}{path}[{name}]" for name in DRAWN)
                     for path in devices)


def draw_keys(devices):
    return [(path, name) for path in devices for name in DRAWN]


def table_draws(env, code, devices, folder):
    """Corrector parameters as the code table deck draws them, with the CPU time.

    The code table's own deck is parsed again with its runs replaced by an
    operating point and the prints, so it draws what the table runs drew.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = clockruns.table_deck(env, DUTY, [code])
    control = f".control\nop\n{draw_prints(devices)}\n.endc"
    text, count = re.subn(r"^\.control$.*?^\.endc$", lambda _: control, text,
                          flags=re.M | re.S)
    if count != 1:
        raise BenchError(f"the code table deck holds {count} control blocks, one expected")
    deck_file = folder / "draws.sp"
    deck_file.write_text(text)
    log, cpu = benchlib.run_ngspice(deck_file, folder)
    try:
        return widths.printed_parameters(log), cpu
    except widths.WidthError as error:
        raise BenchError(f"code table draws: {error}") from error


# ==============================================================================
# Pattern run at the kept code
# ==============================================================================

TREE = ([(f"xm16_{k}", f"d{k}", f"d{k + 8}", f"s8_{k}") for k in range(8)]
        + [(f"xm8_{k}", f"s8_{k}", f"s8_{k + 4}", f"s4_{k}") for k in range(4)]
        + [(f"xm4_{k}", f"s4_{k}", f"s4_{k + 2}", f"s2_{k}") for k in range(2)])


def serial_inputs(word):
    """Levels, 0 or 1, of s2_0 and s2_1 in a tree that has been sending the same word."""
    level = {f"d{bit}": word >> bit & 1 for bit in range(benchlib.WORD_BITS)}
    for _, a, b, y in TREE:
        if level[a] != level[b]:
            raise BenchError(f"word {word:#06x} does not hold {y} static")
        level[y] = level[a]
    return level["s2_0"], level["s2_1"]


def tree_levels(word):
    """Latch levels, 0 or 1, of the last stage behind the held tree, one
    dictionary a stage, by node below the lane.

    The last stage then starts as it runs, so the pattern leaves it from the
    first clock edge instead of after the tree's latency of about 10 ns.
    """
    first, second = serial_inputs(word)
    return [{"xm2.a_hold": first, "xm2.a_n": 1 - first, "xm2.b_hold": second,
             "xm2.b_n": 1 - second, "xm2.b_late": second, "xm2.c_n": 1 - second}]


def mos_counts(cells):
    """Kit transistors below each subcircuit."""
    def count(cell):
        return sum(1 if child in MOS_MODELS else count(child) if child in cells else 0
                   for _, child in cells[cell])
    return {cell: count(cell) for cell in cells}


def held_lane(env, word):
    """The lane with the held tree, as subcircuit lane_held, and its draw sinks."""
    top = (env["root"] / "circuits" / "lane.spice").read_text()
    cells = subcircuits(Path(env["netlist"]).read_text(), top)
    counts = mos_counts(cells)
    start = re.search(r"^\.subckt\s+lane\s", top, flags=re.M | re.I)
    end = re.search(r"^\.ends\s+lane\s*$", top, flags=re.M | re.I)
    if not (start and end):
        raise BenchError("no lane subcircuit in lane.spice")

    # Wires stay on the nets that a kept instance still touches
    lines = top[start.start():end.start()].splitlines()
    kept_nets = {net.lower() for line in lines[1:] for net in line.split()[1:-1]
                 if line[:1].lower() == "x" and not HELD.match(line.split()[0].lower())}
    body, held = [], []
    for line in lines:
        words = line.split()
        name = words[0].lower() if words else ""
        if HELD.match(name):
            cell = words[-1].lower()
            if not counts.get(cell):
                raise BenchError(f"held instance {name} has no transistors to draw for")
            held.append(cell)
            body.append(f"{name}_draws draws_{cell}")
        elif not (name.startswith("c") and words[1].lower() not in kept_nets):
            body.append(line)
    if not held:
        raise BenchError("lane.spice holds none of the held instances")
    body[0] = re.sub(r"^\.subckt\s+lane\s", ".subckt lane_held ", body[0], flags=re.I)

    first, second = serial_inputs(word)
    vdd = env["vdd"]
    draw = " + ".join(["0*agauss(0, 1, 1)"] * DRAWS_PER_MOS)
    sinks = [".subckt draws_mos", f"rdraw  sink 0 r={{1 + {draw}}}", ".ends draws_mos"]
    for cell in sorted(set(held)):
        sinks.append(f".subckt draws_{cell}")
        sinks += [f"xdraw{index} draws_mos" for index in range(counts[cell])]
        sinks.append(f".ends draws_{cell}")
    return "\n".join(sinks + [""] + body + [
        "* Held tree",
        f"vheld_0   s2_0 vss {vdd * first:.4f}",
        f"vheld_1   s2_1 vss {vdd * second:.4f}",
        ".ends lane_held"])


def is_complement(node):
    return node.rsplit(".", 1)[-1] in COMPLEMENTS


def tree_state(word, vdd, complements=True):
    """The tree's levels as .ic lines, one a stage, with or without the latches'
    complement nodes."""
    lines = []
    for nodes in tree_levels(word):
        held = {node: value for node, value in nodes.items()
                if complements or not is_complement(node)}
        lines.append(".ic " + " ".join(f"v(xlane.{node})={vdd * value:.4f}"
                                       for node, value in held.items()))
    return "\n".join(lines)


def free_nodes(word):
    """Complement nodes of the latches with their levels, for the start check."""
    return {node: value for nodes in tree_levels(word) for node, value in nodes.items()
            if is_complement(node)}


LANE_PORTS = """xlane ck_in d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ ck_par ck_word dcc4 dcc3 dcc2 dcc1 dcc0 pe1 pe0 e1 e0 l1 l0 pd swap cmp_clk
+ cmp_out txp txn vdd 0"""


def lane_draws(env, devices, folder):
    """Parameters of the kept transistors as the whole lane draws them, with the CPU time.

    The deck holds nothing but the lane and ends before any analysis.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_file = folder / "lane_draws.sp"
    deck_file.write_text(f"""{benchlib.deck_head(env, 'lane draws')}

{LANE_PORTS} lane

.control
{draw_prints(devices, "xlane.")}
quit
.endc
.end
""")
    log, cpu = benchlib.run_ngspice(deck_file, folder)
    try:
        return widths.printed_parameters(log, "xlane."), cpu
    except widths.WidthError as error:
        raise BenchError(f"lane draws: {error}") from error


def lane_deck(env, channel_file, code, preset, word, devices, setup=START_SETUPS[0]):
    vdd = env["vdd"]
    complements, options = setup
    free = " ".join(f"v(xlane.{node})" for node in free_nodes(word))
    data = "\n".join(f"vd{bit:<2} d{bit:<2} 0 {vdd if word >> bit & 1 else 0.0:.4f}"
                      for bit in range(benchlib.WORD_BITS))
    return f"""{benchlib.deck_head(env, 'duty pattern')}

* Bench clock, {DUTY * 100:.0f} % duty behind 50 ohm
{clockruns.clock_source(DUTY)}
rck       ck_src ck_in 50

* Static word {word:#06x} on both halves
{data}

* Static control levels at the kept code
{benchlib.control_levels(dict(preset, dcc=code))}

* Lane with the tree held at the word
{held_lane(env, word)}

{LANE_PORTS} lane_held

* Pads, channel and receiver, aggressors quiet
{benchlib.channel_block(channel_file)}
{benchlib.quiet_aggressors(vdd)}

* First divider starts with q low, the last stage holds the word, filters balanced
{DIVIDER_STATE}
{tree_state(word, vdd, complements)}
{benchlib.FILTER_STATE}
{options}
.save v(txp) v(txn) v(xlane.ck) v(xlane.ckb) {free}
.control
set wr_singlescale
{draw_prints(devices, "xlane.")}
tran {LANE_STEP:.1e} {LANE_STOP:.4e}
wrdata pads.txt v(txp)-v(txn) v(xlane.ck) v(xlane.ckb)
wrdata start.txt {free}
.endc
.end
"""


def start_errors(folder, word, vdd):
    """Complement nodes of the latches that start more than a quarter of the
    supply away from their level."""
    levels = free_nodes(word)
    values = read_table_file(Path(folder) / "start.txt", len(levels) + 1)[1:, 0]
    return [f"{node} at {value:.3f} V" for (node, level), value in zip(levels.items(), values)
            if abs(value - vdd * level) > vdd / 4]


def pattern_run(env, folder, channel_file, code, preset, word, devices):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_file = folder / "pattern.sp"
    cpu, retries = 0.0, []
    for setup in START_SETUPS:
        for name in ("pads.txt", "start.txt"):
            if (folder / name).exists():
                (folder / name).unlink()
        deck_file.write_text(lane_deck(env, channel_file, code, preset, word, devices, setup))
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            log, _ = benchlib.run_ngspice(deck_file, folder)
        except BenchError:
            if (OP_FAILED not in (folder / "pattern.log").read_text(errors="replace").lower()
                    or setup == START_SETUPS[-1]):
                raise
            retries.append(OP_FAILED)
            continue
        finally:
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            cpu += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        wrong = start_errors(folder, word, env["vdd"])
        if not wrong:
            break
        if setup == START_SETUPS[-1]:
            raise BenchError(f"word {word:#06x} starts with " + ", ".join(wrong[:4]))
        retries.append(", ".join(wrong[:4]))

    try:
        draws = widths.printed_parameters(log, "xlane.")
    except widths.WidthError as error:
        raise BenchError(f"word {word:#06x} draws: {error}") from error

    t, pads, ck, ckb = read_table_file(folder / "pads.txt", 4)
    level = env["vdd"] / 2
    try:
        found = widths.alternate_widths(t, pads, UI, WIDTH_FROM)
    except widths.WidthError as error:
        raise BenchError(f"word {word:#06x}: {error}") from error
    try:
        ck_error = clock.high_time_error(t, ck, level, clockruns.PERIOD, CLOCK_PULSES)
        ck_sum = clock.sum_error(t, ck, ckb, level, clockruns.PERIOD, CLOCK_PULSES)
    except clock.ClockError as error:
        raise BenchError(f"word {word:#06x}, lane clock: {error}") from error
    return dict(found, ck_error=ck_error, sum_error=ck_sum, cpu=cpu, draws=draws,
                retries=retries)


# ==============================================================================
# Bench
# ==============================================================================

def main():
    env = benchlib.environment()
    folder = env["dir"]
    vdd = env["vdd"]

    # Comparator offset and filter tau at this corner and sample
    comparator = offset_run(env, folder / "comparator")
    offset_model_mv = comparator["offset_mv"] * MODEL_VDD / vdd

    # The logic's search on the measured model
    result, measured, table_cpu = search(env, folder, offset_model_mv, comparator["common_mv"],
                                         comparator["tau_ns"])
    code = result["code"]
    residual, total = measured[code]
    print(f"kept_code = {code}")
    print(f"straight_flip = {result['straight']}")
    print(f"swapped_flip = {result['swapped']}")
    print(f"timeout = {result['timeout']}")
    print(f"offset_mv = {comparator['offset_mv']:.3f}")
    print(f"swap_common_mv = {comparator['common_mv']:.3f}")
    print(f"filter_tau_ns = {comparator['tau_ns']:.1f}")
    print(f"residual_ps = {residual * PS:.3f}")
    print(f"ckgen_sum_ps = {total * PS:.3f}")
    print(f"codes_measured = {len(measured)}")
    if result["timeout"] or not (result["straight_found"] and result["swapped_found"]):
        raise BenchError(f"the duty search failed: time-out {result['timeout']}, flips found "
                         f"{result['straight_found']} and {result['swapped_found']}")

    # Corrector draws of the code table, and the kept transistors' draws in the whole lane
    devices = corrector_devices(env["netlist"])
    table, draws_cpu = table_draws(env, code, devices, folder / "draws")
    kept = lane_devices(env["netlist"], env["root"] / "circuits" / "lane.spice")
    whole, whole_cpu = lane_draws(env, kept, folder / "draws")
    draws_cpu += whole_cpu

    # Both words at the kept code
    channel_file = folder / "ch24.spice"
    channel.write_netlist(24, channel_file)
    presets = logic.presets()
    preset = {"pe_cur": presets["PE_CUR_24"], "early": presets["EARLY_24"],
              "late": presets["LATE_24"]}
    runs = {}
    for name, word in PATTERNS:
        runs[name] = pattern_run(env, folder / f"word_{name}", channel_file, code, preset, word,
                                 kept)
        found = runs[name]
        try:
            compared = widths.same_draws(table, found["draws"], draw_keys(devices))
        except widths.WidthError as error:
            raise BenchError(f"word {word:#06x} against the code table: {error}") from error
        try:
            lane_compared = widths.same_draws(whole, found["draws"], draw_keys(kept))
        except widths.WidthError as error:
            raise BenchError(f"word {word:#06x} against the whole lane: {error}") from error
        print(f"width_diff_{name}_ps = {found['difference'] * PS:.3f}")
        print(f"bits_{name} = {found['bits']}")

    differences = [runs[name]["difference"] for name, _ in PATTERNS]
    worst = widths.worst_difference(differences)
    clock_part, shape_part = widths.split_difference(*differences)
    lane_clock = runs[PATTERNS[0][0]]
    print(f"width_clock_part_ps = {clock_part * PS:.3f}")
    print(f"width_edge_part_ps = {shape_part * PS:.3f}")
    print(f"lane_ck_error_ps = {lane_clock['ck_error'] * PS:.3f}")
    print(f"lane_ckgen_sum_ps = {lane_clock['sum_error'] * PS:.3f}")
    lane_cpu = sum(run["cpu"] for run in runs.values())
    print(f"corrector_draws_compared = {compared}")
    print(f"lane_draws_compared = {lane_compared}")
    retries = [text for run in runs.values() for text in run["retries"]]
    for text in retries:
        print(f"pattern run started again after: {text}", file=sys.stderr)
    print(f"start_retries = {len(retries)}")
    print(f"bits_simulated = {len(PATTERNS) * int(LANE_STOP / UI)}")
    print(f"comparator_cpu_s = {comparator['cpu']:.1f}")
    print(f"code_table_cpu_s = {table_cpu:.1f}")
    print(f"draw_check_cpu_s = {draws_cpu:.1f}")
    print(f"pattern_cpu_s = {lane_cpu:.1f}")
    print(f"width_diff_ps = {abs(worst) * PS:.3f}")


if __name__ == "__main__":
    benchlib.guard(main)
