# ==============================================================================
# txdc.py  Pad swing, common mode, boost and tail headroom
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib
from benchlib import UI, BenchError

from aalspur import channel

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

PRESET = {"early": 1, "late": 2}
RELEASE = 20e-9
WAITS = 2e-6 + 4e-6
QUIET = 16
SEGMENT_RUNS = [(1, 32), (0, 32), (1, 8), (0, 8), (1, 8), (0, 8), (1, 8), (0, 8)]
TAILS = [("tail_mp", "top"), ("tail_ep0", "top"), ("tail_ep1", "top"),
         ("tail_mn", "bottom"), ("tail_en0", "bottom"), ("tail_en1", "bottom")]


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def boost_pattern():
    """Quiet bits, then 32-bit runs for the swing and 8-bit runs for the boost."""
    bits = [0] * QUIET
    for level, length in SEGMENT_RUNS:
        bits += [level] * length
    return np.array(bits + [0] * QUIET, dtype=np.uint8)


def startup_pattern():
    """After the waits, a run of ones, a run of zeros and a run of ones."""
    return np.array([0] * QUIET + [1] * 32 + [0] * 32 + [1] * 32 + [0] * QUIET, dtype=np.uint8)


def deck(env, channel_file, bits, start, controls, stop, step, saves):
    vdd = env["vdd"]
    data = benchlib.pwl(bits, UI, start, 0.0, vdd, 40e-12)
    delays = [("e1", PRESET["early"] >> 1), ("e0", PRESET["early"] & 1),
              ("l1", PRESET["late"] >> 1), ("l0", PRESET["late"] & 1)]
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
.save {probes}
.control
tran {step} {stop}
wrdata probes.txt {probes}
.endc
.end
"""


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def level(t, v, start):
    """Mean over the middle half of one UI."""
    window = (t >= start + 0.25 * UI) & (t <= start + 0.75 * UI)
    if not window.any():
        raise BenchError(f"no samples in the UI at {start * 1e9:.3f} ns")
    return float(v[window].mean())


def latency(t, diff, first_rise):
    after = np.nonzero((t > first_rise - UI) & (diff > 0))[0]
    if len(after) == 0:
        raise BenchError("the pads never cross after the first run")
    delay = t[after[0]] - first_rise
    if not 0 < delay < 5e-9:
        raise BenchError(f"pad latency {delay * 1e9:.2f} ns is implausible")
    return delay


def steady(t, diff, common, ones_end, zeros_end):
    swing = level(t, diff, ones_end) - level(t, diff, zeros_end)
    return swing, [level(t, common, ones_end), level(t, common, zeros_end)]


def startup_figures(t, txp, txn, start):
    diff, common = txp - txn, (txp + txn) / 2
    base = start + QUIET * UI
    base += latency(t, diff, base)
    swing, commons = steady(t, diff, common, base + 31 * UI, base + 63 * UI)
    return [swing], commons


def boost_figures(t, txp, txn, tails, vdd):
    """Swing, common mode, boost, edge and tail headroom of one pe_cur setting."""
    diff, common = txp - txn, (txp + txn) / 2
    base = QUIET * UI
    base += latency(t, diff, base)
    swing, commons = steady(t, diff, common, base + 31 * UI, base + 63 * UI)

    # Boost on the second and third 8-bit runs, each after an 8-bit run
    ratios = []
    for run in (1, 2):
        start = base + (64 + 8 * run) * UI
        window = (t >= start) & (t <= start + UI)
        ratios.append(np.max(np.abs(diff[window])) / abs(level(t, diff, start + 7 * UI)))
    boost = 20 * np.log10(np.mean(ratios))

    # Tail headroom over the bits after each transition
    boosted = np.zeros_like(t, dtype=bool)
    for offset in np.cumsum([0] + [length for _, length in SEGMENT_RUNS])[:-1]:
        start = base + offset * UI
        boosted |= (t >= start + 0.2 * UI) & (t <= start + 0.8 * UI)
    headroom = min(float((vdd - values if side == "top" else values)[boosted].min())
                   for (_, side), values in zip(TAILS, tails))
    return swing, commons, boost, edge_time(t, diff, base + 32 * UI), headroom


def edge_time(t, diff, edge):
    """20 to 80 % time of the falling pad edge after a 32-bit run of ones."""
    window = (t >= edge - UI) & (t <= edge + 2 * UI)
    tw, vw = t[window], diff[window]
    high, low = level(t, diff, edge - UI), level(t, diff, edge + UI)
    span = high - low
    if span <= 0:
        raise BenchError("the pad edge does not fall")
    t80 = tw[np.argmax(vw < low + 0.8 * span)]
    t20 = tw[np.argmax(vw < low + 0.2 * span)]
    if t20 <= t80:
        raise BenchError("the pad edge is not monotonic")
    return t20 - t80


def run(env, name, bits, start, controls, stop, step, saves):
    folder = env["dir"] / name
    folder.mkdir(exist_ok=True)
    deck_file = folder / f"{name}.sp"
    deck_file.write_text(deck(env, env["dir"] / "ch24.spice", bits, start, controls, stop, step, saves))
    benchlib.run_ngspice(deck_file, folder)
    data = benchlib.read_columns(folder / "probes.txt", 2 * len(saves))
    return [data[:, index] for index in range(len(saves) + 1)]


def main():
    env = benchlib.environment()
    vdd = env["vdd"]
    channel.write_netlist(24, env["dir"] / "ch24.spice")
    pads = ["v(txp)", "v(txn)"]

    # Power-down released in the run, pads discharged, measured after the waits
    start = RELEASE + WAITS
    bits = startup_pattern()
    controls = "\n".join([
        benchlib.static_levels([("pe1", 1), ("pe0", 1)]),
        f"vc_pd pdsrc 0 pwl(0 {vdd} {RELEASE} {vdd} {RELEASE + 1e-9} 0)",
        "rc_pd pdsrc pd 1k",
        ".ic v(txp)=0 v(txn)=0 v(rxp)=0 v(rxn)=0",
    ])
    t, txp, txn = run(env, "startup", bits, start, controls, start + len(bits) * UI, "1n", pads)
    swings, commons = startup_figures(t, txp, txn, start)

    # Each pe_cur setting from its own operating point, as a register holds it
    saves = pads + [f"v(xtx.xdrv.{node})" for node, _ in TAILS]
    boosts, edges, headrooms = [], [], []
    for setting in range(4):
        controls = benchlib.static_levels([("pd", 0), ("pe1", setting >> 1), ("pe0", setting & 1)])
        bits = boost_pattern()
        t, txp, txn, *tails = run(env, f"boost{setting}", bits, 0.0, controls,
                                  len(bits) * UI, "20p", saves)
        swing, levels, boost, edge, headroom = boost_figures(t, txp, txn, tails, vdd)
        swings.append(swing)
        commons += levels
        boosts.append(boost)
        edges.append(edge)
        headrooms.append(headroom)

    figures = {
        "swing_mvppd": 1e3 * max(swings, key=lambda swing: abs(swing - 0.3)),
        "vcm_v": max(commons, key=lambda value: abs(value - 0.6)),
        "boost0_db": boosts[0], "boost1_db": boosts[1],
        "boost2_db": boosts[2], "boost3_db": boosts[3],
        "boost_step_min_db": min(np.diff(boosts)),
        "tail_vds_min_v": headrooms[3],
        "edge_ps": 1e12 * edges[0],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    benchlib.guard(main)
