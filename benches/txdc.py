# ==============================================================================
# txdc.py  Pad swing, common mode, boost and tail headroom
# ==============================================================================

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib
from benchlib import UI

from aalspur import channel, pad, presets

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

PACKAGE      = Path("rtl") / "presets_pkg.sv"
LENGTH       = 24
RELEASE      = 20e-9
WAITS        = 2e-6 + 4e-6
QUIET        = 16
RUN_STEP     = "20p"
WAIT_STEP    = "20n"
DATA_STEP    = "4n"
WAIT_SAVED   = 200e-9
SETTLED_PADS = 0.1e-3
SWING_CENTRE = 0.3
VCM_CENTRE   = 0.6
TAILS        = [("tail_mp", "top"), ("tail_ep0", "top"), ("tail_ep1", "top"),
                ("tail_mn", "bottom"), ("tail_en0", "bottom"), ("tail_en1", "bottom")]
FINAL_STATE  = "final.ic"
NODESETS     = "nodesets.spice"
WAIT_GUIDE   = "waited.spice"
GUIDED       = ("xtx.", "txp", "txn", "rxp", "rxn")
UNGUIDED     = re.compile(r"xtx\.xdrv\.(pe[01]_b|bias_e|xdecap[01]_|tail_e|x?hold|steer_m|xdecap_mid)")


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def startup_pattern():
    """After the waits, a settled run of ones and one of zeros."""
    run = pad.RUN_BITS + pad.GUARD_BITS
    bits = [0] * QUIET + [1] * run + [0] * run + [0] * QUIET
    return np.array(bits, dtype=np.uint8)


def emphasis_bits(setting):
    """Short runs for the tail headroom only where it is read, at pe_cur 3."""
    if setting == 3:
        return pad.emphasis_pattern()
    return pad.emphasis_pattern(mixed=(), trail=4)


def deck(env, channel_file, bits, start, controls, timing, saves, guide=None, keep_state=False):
    vdd = env["vdd"]
    data = benchlib.pwl(bits, UI, start, 0.0, vdd, 40e-12)
    preset = presets.read_package(env["root"] / PACKAGE)[LENGTH]
    delays = [("e1", preset["early"] >> 1), ("e0", preset["early"] & 1),
              ("l1", preset["late"] >> 1), ("l0", preset["late"] & 1)]
    probes = " ".join(saves)
    return f"""{benchlib.deck_head(env, 'txdc')}

* Serial data behind a kit buffer, as from the last serialiser stage
vser      sersrc 0 {benchlib.pwl_text(data)}
rser      sersrc serin 50
xbuf      serial serin vdd 0 sg13g2_buf_4
cw_serial serial 0 30f

* Controls
{benchlib.static_levels(delays)}
{controls}

xtx serial e1 e0 l1 l0 pe1 pe0 pd txp txn vdd 0 tx

* Pads, channel and receiver, aggressors quiet
{benchlib.channel_block(channel_file)}
{benchlib.quiet_aggressors(vdd)}

.options klu
{f".include {guide}" if guide else ""}
.save {probes}
.control
tran {timing}
wrdata probes.txt {probes}
{f"wrnodev {FINAL_STATE}" if keep_state else ""}
.endc
.end
"""


def run(env, name, bits, start, controls, timing, saves, guide=None, keep_state=False):
    folder = env["dir"] / name
    folder.mkdir(exist_ok=True)
    deck_file = folder / f"{name}.sp"
    deck_file.write_text(deck(env, env["dir"] / "ch24.spice", bits, start, controls, timing, saves,
                              guide, keep_state))
    _, cpu = benchlib.run_ngspice(deck_file, folder)
    data = benchlib.read_columns(folder / "probes.txt", 2 * len(saves))
    return cpu, [data[:, index] for index in range(len(saves) + 1)]


# ------------------------------------------------------------------------------
# Operating-point guess
# ------------------------------------------------------------------------------

def write_nodesets(state_file, target):
    """Transmitter and pad voltages of a saved state, as .nodeset lines.

    The channel's own nodes are left out, because ngspice spends longer on
    thousands of nodesets than on the operating point itself. So are the nodes
    that the emphasis enables set, since a wrong guess there brings back the
    gmin stepping at the other settings.
    """
    if not state_file.is_file():
        raise benchlib.BenchError(f"{state_file} is missing")
    lines = []
    for line in state_file.read_text().splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic v\(([^()\s]+)\) = (\S+)", line.strip())
        if not match:
            raise benchlib.BenchError(f"{state_file} holds a line that is not a node voltage: {line}")
        node, value = match.groups()
        if node.startswith(GUIDED) and "#" not in node and not UNGUIDED.match(node):
            lines.append(f".nodeset v({node}) = {float(value):.6g}")
    if len(lines) < 100:
        raise benchlib.BenchError(f"{state_file} holds only {len(lines)} transmitter nodes")
    target.write_text("\n".join(lines) + "\n")
    return target


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def waits(env):
    """Power-down released, pads discharged, then the sequencer's waits with the data low.

    The run ends on the settled state at pe_cur 3, which it writes for the start-up
    pattern. Only the pads of the last WAIT_SAVED are kept, for the settling check.
    """
    vdd = env["vdd"]
    stop = RELEASE + WAITS
    # The powered-down nodes float, and a small circuit change could stop the run on a
    # time step too small while the bias starts at ss, -40 C. A 1e12 ohm shunt on every
    # node cures it and moves the settled levels by less than 0.01 mV.
    controls = "\n".join([
        benchlib.static_levels([("pe1", 1), ("pe0", 1)]),
        f"vc_pd pdsrc 0 pwl(0 {vdd} {RELEASE} {vdd} {RELEASE + 1e-9} 0)",
        "rc_pd pdsrc pd 1k",
        ".ic v(txp)=0 v(txn)=0 v(rxp)=0 v(rxn)=0",
        ".options rshunt=1e12",
    ])
    timing = f"{WAIT_STEP} {stop:.6e} {stop - WAIT_SAVED:.6e} {WAIT_STEP}"
    cpu, (_, txp, txn) = run(env, "waits", np.zeros(1, dtype=np.uint8), 0.0, controls, timing,
                             ["v(txp)", "v(txn)"], keep_state=True)
    return cpu, (txp[-1], txn[-1])


def startup(env):
    """Settled runs of ones and zeros from the state that the waits after power-down reached.

    The pattern starts from an operating point guided by the last state of the waits, so
    the static waits need none of the pattern's step ceiling. The pads of that operating
    point must match the end of the waits within SETTLED_PADS, or the waits had not settled.
    """
    waited_cpu, (waited_p, waited_n) = waits(env)
    guide = write_nodesets(env["dir"] / "waits" / FINAL_STATE, env["dir"] / WAIT_GUIDE)
    controls = benchlib.static_levels([("pd", 0), ("pe1", 1), ("pe0", 1)])
    bits = startup_pattern()
    timing = f"{DATA_STEP} {len(bits) * UI:.6e} 0 {DATA_STEP}"
    cpu, (t, txp, txn) = run(env, "startup", bits, 0.0, controls, timing, ["v(txp)", "v(txn)"],
                             guide=guide, keep_state=True)
    moved = max(abs(txp[0] - waited_p), abs(txn[0] - waited_n))
    if moved > SETTLED_PADS:
        raise benchlib.BenchError(f"the pads moved {1e3 * moved:.3f} mV between the end of the waits "
                                  f"and the operating point, so the waits had not settled")
    diff, common = txp - txn, (txp + txn) / 2
    base = pad.pad_base(t, diff, bits, 0.0)
    return waited_cpu + cpu, pad.settled_levels(t, diff, common, bits, base, held_first=True)


def emphasis(env, setting, guide):
    """One pe_cur setting from its own operating point, as a register holds it.

    The zeros that open the pattern are the operating point's own steady state, so
    they serve as the settled zero level. The start-up run's last state, at pe_cur 3
    with the data low, guides the operating point, which saves the gmin stepping.
    """
    controls = benchlib.static_levels([("pd", 0), ("pe1", setting >> 1), ("pe0", setting & 1)])
    bits = emphasis_bits(setting)
    saves = ["v(txp)", "v(txn)"] + [f"v(xtx.xdrv.{node})" for node, _ in TAILS]
    timing = f"{RUN_STEP} {len(bits) * UI:.6e}"
    cpu, (t, txp, txn, *tails) = run(env, f"boost{setting}", bits, 0.0, controls, timing, saves,
                                     guide=guide)
    diff, common = txp - txn, (txp + txn) / 2
    base = pad.pad_base(t, diff, bits, 0.0)
    settled = pad.settled_levels(t, diff, common, bits, base, held_first=True)
    edges = pad.transitions(t, diff, bits, base, settled, held_first=True)
    windows = pad.boosted_windows(bits, base)
    named = [(node, side, values) for (node, side), values in zip(TAILS, tails)]
    headroom = pad.tail_headroom(t, named, env["vdd"], windows)
    return cpu, settled, edges, headroom


def swings(settled):
    ones = [item.level for item in settled if item.value == 1]
    zeros = [item.level for item in settled if item.value == 0]
    return [one - zero for one in ones for zero in zeros]


def main():
    env = benchlib.environment()
    channel.write_netlist(24, env["dir"] / "ch24.spice")

    cpu, settled = startup(env)
    guide = write_nodesets(env["dir"] / "startup" / FINAL_STATE, env["dir"] / NODESETS)
    levels = swings(settled)
    spreads = [item.spread for item in settled]
    commons = [item.common for item in settled]

    boosts, overshoots, edges, headrooms = [], [], [], []
    for setting in range(4):
        seconds, found, transitions, headroom = emphasis(env, setting, guide)
        cpu += seconds
        levels += swings(found)
        spreads += [item.spread for item in found]
        commons += [item.common for item in found]
        boosts.append(pad.transition_boost(transitions, setting))
        overshoots.append(max(item.overshoot for item in transitions))
        edges.append(max(item.edge for item in transitions))
        headrooms.append(headroom)

    steps = pad.boost_steps(boosts)

    figures = {
        "swing_mvppd": 1e3 * pad.worst(levels, SWING_CENTRE),
        "swing_settle_pct": 100 * max(spreads),
        "vcm_v": pad.worst(commons, VCM_CENTRE),
    }
    for setting, boost in enumerate(boosts):
        figures[f"boost{setting}_db"] = boost.weaker_db
        figures[f"boost{setting}_rise_db"] = boost.rise_db
        figures[f"boost{setting}_fall_db"] = boost.fall_db
    figures |= {
        "boost_step_min_db": steps.min_db,
        "boost_step_rise_min_db": steps.rise_db,
        "boost_step_fall_min_db": steps.fall_db,
        "overshoot0_pct": 100 * overshoots[0], "overshoot3_pct": 100 * overshoots[3],
        "tail_vds_min_v": headrooms[3][0],
        "edge_ps": 1e12 * edges[0],
        "cpu_s": cpu,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    benchlib.guard(main)
