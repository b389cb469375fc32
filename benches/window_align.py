# ==============================================================================
# window_align.py  Emphasis window against the main edge at the pads
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib
import linkruns
from benchlib import UI, BenchError

from aalspur import alignment, pad, response

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

LEAD_UI = 4
RUN_UI  = 6
STEP    = "2p"
LATE    = 3
GATES   = {True: ("g_pp", "g_nn"), False: ("g_pn", "g_np")}
EDGES   = {True: "rise", False: "fall"}

# Every copy takes the same bits. The reference at pe_cur 0 has its window gates
# held closed, so each pe_cur 3 copy less the reference is its emphasis alone.
COPIES  = {"ref": (0, LATE, 0)} | {f"e{code}": (code, LATE, 3) for code in range(4)}


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def bits():
    """One rising and one falling edge, each starting a run that settles.

    The last run has a spare UI, because its settled level is read up to half a
    UI before its end and the data edge lags the source by the kit buffer.
    """
    return [0] * LEAD_UI + [1] * RUN_UI + [0] * (RUN_UI + 1)


def probes(name):
    s = f"_{name}"
    return [f"v(serial{s})", f"v(txp{s})", f"v(txn{s})"] + [f"v(xtx{s}.{gate})" for gate in
                                                            ("g_pp", "g_pn", "g_np", "g_nn")]


def deck(env, pattern):
    lines, saves = [], []
    for name, (early, late, pe_cur) in COPIES.items():
        s = f"_{name}"
        lines += [f"* Copy {name}: early {early}, late {late}, pe_cur {pe_cur}",
                  linkruns.serial_source(env, pattern, s),
                  linkruns.code_levels(early, late, pe_cur, s),
                  linkruns.transmitter(s),
                  f"cpad_txp{s} txp{s} 0 {benchlib.PAD_CAP}",
                  f"cpad_txn{s} txn{s} 0 {benchlib.PAD_CAP}",
                  f"rload_p{s} txp{s} vterm 50",
                  f"rload_n{s} txn{s} vterm 50", ""]
        saves += probes(name)

    # All copies share one deck, so their pads sit on one time grid and subtract exactly.
    return f"""{benchlib.deck_head(env, 'window alignment')}

* Pads held at half the supply, each through 50 ohm
vterm vterm 0 {env['vdd'] / 2:.4f}

{chr(10).join(lines)}
{linkruns.analysis('align', saves, len(pattern) * UI, STEP)}""", saves


def waves(t, columns):
    named = {}
    for index, name in enumerate(COPIES):
        serial, txp, txn, g_pp, g_pn, g_np, g_nn = columns[7 * index:7 * index + 7]
        named[name] = {"serial": serial, "pad": txp - txn,
                       "g_pp": g_pp, "g_pn": g_pn, "g_np": g_np, "g_nn": g_nn}
    return named


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def data_edges(t, serial, level):
    """The one rising and the one falling serial crossing of the pattern."""
    edges = {}
    for rising in (True, False):
        found = response.crossings(t, serial, level, rising)
        if found.size != 1:
            raise BenchError(f"{found.size} {EDGES[rising]} serial edges, 1 expected")
        edges[rising] = float(found[0])
    return edges


def measure(t, named, vdd):
    reference = named["ref"]
    level = vdd / 2
    figures, offsets = {}, {}

    # The reference's gates must stay closed
    for gate, closed_high in (("g_pp", True), ("g_pn", True), ("g_np", False), ("g_nn", False)):
        values = reference[gate]
        if (values.min() < level) if closed_high else (values.max() > level):
            raise BenchError(f"window gate {gate} of the pe_cur 0 reference moved past mid-supply")

    for rising, edge in data_edges(t, reference["serial"], level).items():
        label = EDGES[rising]
        for code in range(4):
            copy = named[f"e{code}"]
            found = alignment.align(t, reference["pad"], copy["pad"], edge, RUN_UI)
            if found.rising is not rising:
                raise BenchError(f"the {label} data edge moved the pads the other way")
            opening = response.gate_edge(t, *(copy[gate] for gate in GATES[rising]), level, edge,
                                         opening=True)
            offsets[rising, code] = found.offset
            figures[f"align_ps_{label}_e{code}"] = 1e12 * found.offset
            figures[f"gate_open_ps_{label}_e{code}"] = 1e12 * (opening - found.main)
            figures[f"pulse_peak_mv_{label}_e{code}"] = 1e3 * found.peak
        figures[f"main_delay_ps_{label}"] = 1e12 * (found.main - edge)
        figures[f"main_level_mv_{label}"] = 1e3 * 0.5 * abs(found.after - found.before)

    # The replica matches the early line between codes 1 and 2
    centre = {rising: 0.5 * (offsets[rising, 1] + offsets[rising, 2]) for rising in (True, False)}
    figures |= {
        "align_ps_rise_mid": 1e12 * centre[True],
        "align_ps_fall_mid": 1e12 * centre[False],
        "align_ps_mid": 1e12 * 0.5 * (centre[True] + centre[False]),
        "align_rf_ps_mid": 1e12 * (centre[True] - centre[False]),
        "align_worst_ps_mid": 1e12 * pad.worst([centre[True], centre[False]], 0.0),
    }
    return figures


def main():
    env = benchlib.environment()
    pattern = bits()
    text, saves = deck(env, pattern)
    t, columns, cpu = linkruns.run(env, env["dir"] / "align", "align", text, len(saves))
    figures = measure(t, waves(t, columns), env["vdd"])
    figures["cpu_s"] = cpu
    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    benchlib.guard(main)
