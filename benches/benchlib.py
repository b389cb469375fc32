# ==============================================================================
# benchlib.py  Shared pieces of the command benches
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

from aalspur import channel, jobs
from aalspur.pad import read_columns

UI = 400e-12
WORD_BITS = 16
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
STDCELLS = f"{PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi"


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

def environment():
    """Paths and corner that signoff hands to a command bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    env = {
        "root": Path.cwd(),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
    }
    for key in ("header", "netlist"):
        if not env[key].is_file():
            raise BenchError(f"{key} file {env[key]} is missing")
    env["dir"].mkdir(parents=True, exist_ok=True)
    return env


def write_spiceinit(folder):
    lines = ["set num_threads=1"]
    for model in ("psp103.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        path = Path(OSDI) / model
        if not path.is_file():
            raise BenchError(f"kit model {path} is missing")
        lines.append(f"osdi '{path}'")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def deck_head(env, name):
    """Title, models, cells, top level, kit standard cells and the supply."""
    return "\n".join([
        f"* {name} run, corner {env['corner']}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {env['root'] / 'circuits' / 'lane.spice'}",
        f".include {STDCELLS}",
        "",
        "vdd       vdd    0 {vdd}",
    ])


def static_levels(pairs):
    """Ideal static control levels, as register outputs hold them."""
    return "\n".join(f"vc_{name:<8} {name:<8} 0 {'{vdd}' if value else '0'}" for name, value in pairs)


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def pwl(bits, ui, start, low, high, edge):
    """PWL points of an NRZ bit stream, one point pair a transition."""
    points = [(0.0, high if bits[0] else low)]
    level = bits[0]
    for index, bit in enumerate(bits[1:], start=1):
        if bit != level:
            edge_start = start + index * ui - edge / 2
            points.append((edge_start, high if level else low))
            points.append((edge_start + edge, high if bit else low))
            level = bit
    return points


def pwl_text(points, per_line=4):
    chunks = [f"{time:.6e} {value:.6g}" for time, value in points]
    lines = []
    for index in range(0, len(chunks), per_line):
        lines.append("+ " + " ".join(chunks[index:index + per_line]))
    return "pwl(\n" + "\n".join(lines) + " )"


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def run_ngspice(deck, folder):
    """Runs one batch deck, fails on a non-zero exit or an error line."""
    folder = Path(folder)
    write_spiceinit(folder)
    log_path = folder / (Path(deck).stem + ".log")

    # The CPU time is read from this child alone, because decks can run side by
    # side and the children's total would take in the others as they end.
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)

    text = log_path.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()
           or "timestep too small" in line.lower()]
    if process.returncode != 0 or bad:
        tail = "\n".join(bad[:5] or text.splitlines()[-10:])
        raise BenchError(f"ngspice failed on {deck} (exit {process.returncode}):\n{tail}")
    return text, usage.ru_utime + usage.ru_stime


def guard(main):
    """Runs a bench on a core of its own, turning any failure into a message and a non-zero exit.

    The bench's CPU time, its own and its simulators', is printed last.
    """
    try:
        jobs.hold_own_core()
        main()
        print(f"bench_cpu_s = {jobs.process_cpu():.1f}")
    except Exception as error:
        print(f"bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)


# ------------------------------------------------------------------------------
# Lane deck
# ------------------------------------------------------------------------------

WORD_PERIOD = WORD_BITS * UI
PAD_CAP = "200f"

# The duty filters start where the search leaves them. From a rail they draw up
# to 15 uA through their resistors for a whole run and cut the ck high time by
# 0.42 ps at typical.
FILTER_STATE = ".ic v(xlane.vf_p)={vdd/2} v(xlane.vf_n)={vdd/2}"
RX_CAP = "300f"
AGGRESSOR_SEEDS = (0x1D2B, 0x5A3C)

# Each aggressor pair couples to the victim through one line only, and the
# channel ladder holds just that line. Its bench driver keeps the line's own
# half of the pair's differential swing.
AGGRESSOR_LINES = tuple((line, 1 if line.endswith("p") else -1)
                        for line in channel.LADDER_LINES if line.startswith("a"))
VICTIM_NODES = {"vip": "txp", "vin": "txn", "vop": "rxp", "von": "rxn"}


def transmitter_controls(preset):
    """Control bits of the transmitter (tx in lane.spice) from a preset
    dictionary: pe_cur, early and late codes, two bits each."""
    return {
        "pe1": preset["pe_cur"] >> 1 & 1, "pe0": preset["pe_cur"] & 1,
        "e1": preset["early"] >> 1 & 1, "e0": preset["early"] & 1,
        "l1": preset["late"] >> 1 & 1, "l0": preset["late"] & 1,
    }


def control_levels(preset):
    """Static control levels of the lane from a preset dictionary."""
    bits = {
        "dcc4": preset["dcc"] >> 4 & 1, "dcc3": preset["dcc"] >> 3 & 1,
        "dcc2": preset["dcc"] >> 2 & 1, "dcc1": preset["dcc"] >> 1 & 1,
        "dcc0": preset["dcc"] & 1,
        **transmitter_controls(preset),
        "pd": 0, "swap": 0, "cmp_clk": 0,
    }
    return static_levels(bits.items())


def aggressor_bits(bit_count):
    """PRBS15 bits of both aggressors, each from its own seed."""
    from aalspur import prbs
    return [prbs.bits(15, bit_count, seed=seed) for seed in AGGRESSOR_SEEDS]


def aggressor_sources(bit_count, offset, vdd, ui=UI):
    """Bench drivers of both aggressors, each its own PRBS15 at unit interval ui,
    60 ps edges behind 50 ohm on the pair's coupled line (AGGRESSOR_LINES).

    offset is one time for both aggressors or a pair, one each.
    """
    offsets = tuple(offset) if isinstance(offset, (tuple, list)) else (offset, offset)
    if len(offsets) != len(AGGRESSOR_SEEDS):
        raise BenchError(f"{len(offsets)} aggressor offsets given, {len(AGGRESSOR_SEEDS)} expected")
    common = vdd / 2
    lines = []
    for bits, start, (line, sign) in zip(aggressor_bits(bit_count), offsets, AGGRESSOR_LINES):
        high, low = common + sign * 0.15, common - sign * 0.15
        lines += aggressor_driver(line, pwl(bits, ui, start, low, high, 60e-12))
    lines.append(f"vacm acm 0 {common:.4f}")
    return "\n".join(lines)


def aggressor_driver(line, points):
    """Source of one aggressor line behind 50 ohm, the far end terminated to acm."""
    return [f"v{line} src_{line} 0 {pwl_text(points)}",
            f"r{line} src_{line} {line}_near 50",
            f"rt_{line} {line}_far acm 50"]


def channel_nodes():
    """Deck nets on the channel ladder's ports, aggressor lines as LINE_near and LINE_far."""
    nodes = []
    for port in channel.ports():
        if port in VICTIM_NODES:
            nodes.append(VICTIM_NODES[port])
        else:
            nodes.append(f"{port[:2]}{port[3]}_{'near' if port[2] == 'i' else 'far'}")
    return " ".join(nodes)


def channel_block(channel_file, subckt="ch24"):
    return f"""
.include {channel_file}
cpad_txp  txp  0 {PAD_CAP}
cpad_txn  txn  0 {PAD_CAP}
xchannel  {channel_nodes()} {subckt}
cpad_rxp  rxp  0 {PAD_CAP}
cpad_rxn  rxn  0 {PAD_CAP}
rrx       rxp  rxn 100
crx_p     rxp  0 {RX_CAP}
crx_n     rxn  0 {RX_CAP}
"""


def word_period(ui=UI):
    """ck_par period at unit interval ui."""
    return WORD_BITS * ui


def word_sources(bits, first_edge, vdd, ui=UI):
    """PWL data of the 16 bench flip-flops, changing mid-way between ck_par edges."""
    words = len(bits) // WORD_BITS
    period = word_period(ui)
    lines = ["vddl vddl 0 {vdd}"]
    for lane_bit in range(WORD_BITS):
        column = [int(bits[word * WORD_BITS + lane_bit]) for word in range(words)]
        start = first_edge - period / 2
        points = pwl(column, period, start, 0.0, vdd, 50e-12)
        lines.append(f"vd{lane_bit} dsrc{lane_bit} 0 {pwl_text(points)}")
        lines.append(f"rd{lane_bit} dsrc{lane_bit} dd{lane_bit} 1k")
        lines.append(f"xff{lane_bit} d{lane_bit} dq{lane_bit} ck_par dd{lane_bit} vddl vddl 0 sg13g2_dfrbp_1")
    return "\n".join(lines)


def check_launch_timing(par_file, first_edge, ui=UI):
    """The flip-flops' data must not change within 1 ns of a ck_par rising edge."""
    import numpy as np
    data = np.loadtxt(par_file)
    t, v = data[:, 0], data[:, 1]
    half = v.max() / 2
    rising = t[1:][(v[:-1] < half) & (v[1:] >= half)]
    if len(rising) < 3:
        raise BenchError("ck_par does not toggle")
    period = word_period(ui)
    changes = first_edge - period / 2 + period * np.arange(len(rising) + 2)
    closest = min(abs(edge - change) for edge in rising for change in changes)
    if closest < 1e-9:
        raise BenchError(f"flip-flop data changes {closest * 1e12:.0f} ps from a ck_par edge")
    return rising


def quiet_aggressors(vdd):
    """Aggressor lines terminated at both ends and not driven."""
    lines = [f"vacm acm 0 {vdd / 2:.4f}"]
    for line, _ in AGGRESSOR_LINES:
        lines.append(f"r{line} {line}_near acm 50")
        lines.append(f"rt_{line} {line}_far acm 50")
    return "\n".join(lines)

