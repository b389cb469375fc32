# ==============================================================================
# lanedeck.py  Lane and serialiser deck pieces shared by the benches
# ==============================================================================

import re
from pathlib import Path

import benchlib
from benchlib import UI, BenchError

from aalspur import prbs

# ------------------------------------------------------------------------------
# Lane run settings
# ------------------------------------------------------------------------------

PRESET = {"dcc": 7, "pe_cur": 3, "early": 1, "late": 2}
PACKAGE = Path("rtl") / "presets_pkg.sv"
LENGTH = 24
STOP = 90e-9
JUDGE_FROM = 25e-9
CLOCK_DELAY = 100e-12
FIRST_PAR_EDGE = 1.4e-9
AGGRESSOR_OFFSET = 0.3 * UI
DIVIDER_STATE = "\n".join(
    f".ic v(xlane.xdiv{index}.slave)={{vdd}} v(xlane.xdiv{index}.slave_b)=0 "
    f"v(xlane.xdiv{index}.master)=0 v(xlane.xdiv{index}.master_b)={{vdd}}"
    for index in range(1, 5))


def scaled(time, ui):
    """A time of the 2.5 Gb/s run taken to unit interval ui."""
    return time * (ui / UI)


def bench_clock(ui=UI):
    """Bench clock of period 2 ui and 50 ps edges behind 50 ohm."""
    high = f"{(ui - 50e-12) * 1e12:.10g}p"
    period = f"{2 * ui * 1e12:.10g}p"
    return f"""* Bench clock, {0.5 / ui / 1e9:g} GHz behind 50 ohm
vck       ck_src 0 pulse(0 {{vdd}} {CLOCK_DELAY} 50p 50p {high} {period})
rck       ck_src ck_in 50"""


def deck(env, channel_file, data_bits, stop=STOP, preset=PRESET, offsets=None, ui=UI, probes=None):
    """Lane deck at unit interval ui. probes maps further wrdata files to the vector each writes."""
    vdd = env["vdd"]
    if offsets is None:
        offsets = (scaled(AGGRESSOR_OFFSET, ui),) * 2
    probes = dict(probes or {})
    saves = "".join(f" {vector}" for vector in probes.values())
    writes = "".join(f"\nwrdata {name} {vector}" for name, vector in probes.items())
    return f"""{benchlib.deck_head(env, 'lane')}

{bench_clock(ui)}

* Parallel data from kit flip-flops on ck_par
{benchlib.word_sources(data_bits, scaled(FIRST_PAR_EDGE, ui), vdd, ui)}

* Static control levels
{benchlib.control_levels(preset)}

xlane ck_in d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ ck_par ck_word dcc4 dcc3 dcc2 dcc1 dcc0 pe1 pe0 e1 e0 l1 l0 pd swap cmp_clk
+ cmp_out txp txn vdd 0 lane

* Pads, channel and receiver
{benchlib.channel_block(channel_file)}

* Aggressors
{benchlib.aggressor_sources(aggressor_count(stop, ui), offsets, vdd, ui)}

* Dividers start with q low, off their metastable point, filters balanced
{DIVIDER_STATE}
{benchlib.FILTER_STATE}

* reltol 2e-3 takes 15 % fewer Newton iterations, the eye at typical moves 0.3 %
.options klu reltol=2e-3
.save v(rxp) v(rxn) v(txp) v(txn) v(ck_par) i(vdd) v(xlane.serial){saves}
.control
tran 25p {stop}
wrdata far.txt v(rxp)-v(rxn)
wrdata near.txt v(txp)-v(txn)
wrdata ckpar.txt v(ck_par)
wrdata supply.txt i(vdd)
wrdata serial.txt v(xlane.serial){writes}
.endc
.end
"""


def aggressor_count(stop, ui=UI):
    return int(stop / ui) + 8


def data_bits(stop, ui=UI):
    """PRBS7 words of a run to stop, with two to spare."""
    words = int(stop / benchlib.word_period(ui)) + 2
    return prbs.bits(7, words * benchlib.WORD_BITS)


# ------------------------------------------------------------------------------
# Serialiser without the transmitter
# ------------------------------------------------------------------------------

def lane_body(root):
    """The lane's own clock path, tree, detector and wire loads, without the transmitter."""
    text = (root / "circuits" / "lane.spice").read_text()
    match = re.search(r"^\.subckt lane\b.*?$(.*?)^\.ends lane\b", text, re.M | re.S)
    if not match:
        raise BenchError("circuits/lane.spice holds no lane subcircuit")
    lines = []
    header = True
    for line in match.group(1).splitlines():
        if header and (line.startswith("+") or not line.strip()):
            continue
        header = False
        if re.match(r"^xtx\b", line):
            continue
        lines.append(line)
    body = "\n".join(lines)
    for name in ("xckin", "xdcc", "xckgen", "xdiv1", "xdiv4", "xm2", "xfilt", "cw_serial"):
        if not re.search(rf"^{name}\b", body, re.M):
            raise BenchError(f"lane subcircuit has no {name}")
    return body


def serial_loads():
    lines = []
    for name in ("rep", "early", "late"):
        lines += [
            f"xin_{name}_n in_{name} serial 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
            f"xin_{name}_p in_{name} serial vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
            f"xsw_{name}_n ramp_{name} in_{name} 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
            f"xsw_{name}_p ramp_{name} in_{name} vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        ]
    return "\n".join(lines)


def divider_state(state):
    """Start levels of the four dividers, bit k of state high for q of divider k+1 high.

    q is the inverse of the slave node. A divider whose clock starts low has its
    master open, so the master holds the inverse of the slave. One whose clock
    starts high, behind a divider that starts high, has its slave open, so both
    nodes hold the same level.
    """
    lines = []
    for index in range(4):
        high = state >> index & 1
        clock_high = index > 0 and state >> (index - 1) & 1
        slave = 0 if high else 1
        master = slave if clock_high else 1 - slave
        node = f"xt.xdiv{index + 1}"
        level = {0: "0", 1: "{vdd}"}
        lines.append(f".ic v({node}.slave)={level[slave]} v({node}.slave_b)={level[1 - slave]} "
                     f"v({node}.master)={level[master]} v({node}.master_b)={level[1 - master]}")
    return "\n".join(lines)
