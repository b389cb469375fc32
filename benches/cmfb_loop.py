# ==============================================================================
# cmfb_loop.py  Common-mode loop gain with the 24-inch line
# ==============================================================================

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib
from benchlib import BenchError

from aalspur import channel, loopgain, presets

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

PACKAGE = Path("rtl") / "presets_pkg.sv"
LENGTH  = 24
SWEEP   = ("dec", 20, 1e3, 1e9)
PROBES  = ["xtx.vcm_sense", "xtx.vref", "vcmfb", "txp", "txn"]

RELEASE     = 20e-9
WAITS       = 2e-6 + 4e-6
SETTLE_BAND = 1e-3


# ------------------------------------------------------------------------------
# Transmitter with the loop broken open for injection
# ------------------------------------------------------------------------------

def loop_subckt(lane_text):
    """lane.spice's tx, renamed tx_loop, with the CMFB output on its own net.

    The copy is taken from the file at run time, so the cells, their
    connections and the wire loads stay those of the lane. The amplifier
    drives vcmfb_amp and the tail trim gate stays on vcmfb, and both nets
    become ports so that the injection sources sit between them.
    """
    match = re.search(r"^\.subckt tx .*?^\.ends tx\b", lane_text, re.M | re.S)
    if not match:
        raise BenchError("lane.spice holds no subcircuit tx")
    lines = match.group(0).replace("\n+", " ").splitlines()

    amplifier = [index for index, line in enumerate(lines) if line.split()[:1] == ["xcmfb"]]
    if len(amplifier) != 1:
        raise BenchError("tx does not hold exactly one xcmfb instance")
    nodes = lines[amplifier[0]].split()
    if nodes.count("vcmfb") != 1 or nodes[-1] != "cmfb":
        raise BenchError(f"xcmfb line is not as expected: {' '.join(nodes)}")
    nodes[nodes.index("vcmfb")] = "vcmfb_amp"
    lines[amplifier[0]] = " ".join(nodes)

    head = lines[0].split()
    lines[0] = " ".join([".subckt", "tx_loop"] + head[2:] + ["vcmfb_amp", "vcmfb"])
    lines[-1] = ".ends tx_loop"
    return "\n".join(lines)


def committed_controls(env):
    """Control levels of the committed 24-inch preset."""
    preset = presets.read_package(env["root"] / PACKAGE)[LENGTH]
    return benchlib.transmitter_controls(preset)


def deck(env, channel_file):
    controls = dict(committed_controls(env), pd=0)
    lane_text = (env["root"] / "circuits" / "lane.spice").read_text()
    probes = " ".join(f"v({node})" for node in PROBES)
    kind, points, start, stop = SWEEP
    return f"""{benchlib.deck_head(env, 'cmfb_loop')}

{loop_subckt(lane_text)}

* Transmitter biased with a steady one
vser      sersrc 0 {{vdd}}
rser      sersrc serin 50
xbuf      serial serin vdd 0 sg13g2_buf_4
{benchlib.static_levels(controls.items())}

xtx serial e1 e0 l1 l0 pe1 pe0 pd txp txn vdd 0 vcmfb_amp vcmfb tx_loop

* Series voltage and shunt current injection at the trim gate
vinj      vcmfb vcmfb_amp dc 0 ac 1
iinj      0 vcmfb dc 0 ac 0

* Pads, channel and receiver, aggressors quiet
{benchlib.channel_block(channel_file)}
{benchlib.quiet_aggressors(env['vdd'])}

.control
op
wrdata operating.txt {probes}

ac {kind} {points} {start:g} {stop:g}
wrdata voltage.txt real(v(vcmfb_amp)) imag(v(vcmfb_amp)) real(v(vcmfb)) imag(v(vcmfb))

alter vinj acmag = 0
alter iinj acmag = 1
ac {kind} {points} {start:g} {stop:g}
wrdata current.txt real(i(vinj)) imag(i(vinj))
.endc
.end
"""


def startup_deck(env, channel_file):
    vdd = env["vdd"]
    return f"""{benchlib.deck_head(env, 'cmfb_start')}

* Transmitter with a steady one, released from power-down with the pads at 0 V
vser      sersrc 0 {{vdd}}
rser      sersrc serin 50
xbuf      serial serin vdd 0 sg13g2_buf_4
{benchlib.static_levels(committed_controls(env).items())}
vc_pd     pdsrc 0 pwl(0 {vdd} {RELEASE:g} {vdd} {RELEASE + 1e-9:g} 0)
rc_pd     pdsrc pd 1k
.ic v(txp)=0 v(txn)=0 v(rxp)=0 v(rxn)=0

xtx serial e1 e0 l1 l0 pe1 pe0 pd txp txn vdd 0 tx

* Pads, channel and receiver, aggressors quiet
{benchlib.channel_block(channel_file)}
{benchlib.quiet_aggressors(vdd)}

.options klu
.save v(txp) v(txn) v(xtx.vcm_sense) v(xtx.vref)
.control
tran 1n {RELEASE + WAITS:g}
wrdata startup.txt v(txp) v(txn) v(xtx.vcm_sense) v(xtx.vref)
.endc
.end
"""


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def startup(env):
    """Common mode after the power-down release and the waits."""
    folder = env["dir"]
    channel.write_netlist(24, folder / "ch24.spice")
    deck_file = folder / "cmfb_start_run.sp"
    deck_file.write_text(startup_deck(env, folder / "ch24.spice"))
    benchlib.run_ngspice(deck_file, folder)

    t, (txp, txn, sense, reference) = loopgain.read_table(folder / "startup.txt", 4)
    common = (txp + txn) / 2
    figures = loopgain.settling(t, common, RELEASE, SETTLE_BAND)
    last = t >= t[-1] - 0.1 * (t[-1] - RELEASE)
    print(f"vcm_after_waits_v = {figures['final']:.4f}")
    print(f"loop_error_mv = {1e3 * float((sense - reference)[last].mean()):.3f}")
    print(f"vcm_peak_v = {float(common[t >= RELEASE].max()):.4f}")
    print(f"settle_ns = {1e9 * figures['settle']:.1f}")
    print(f"ringing_ratio = {figures['ringing']:.3f}")
    print(f"excursions = {figures['excursions']}")


def loop(env):
    """Phase margin, unity-gain frequency, DC loop gain and loop error."""
    folder = env["dir"]
    channel.write_netlist(24, folder / "ch24.spice")
    deck_file = folder / "cmfb_loop_run.sp"
    deck_file.write_text(deck(env, folder / "ch24.spice"))
    benchlib.run_ngspice(deck_file, folder)

    _, levels = loopgain.read_table(folder / "operating.txt", len(PROBES))
    sense, reference, control, txp, txn = (float(level[0]) for level in levels)

    frequency, (driver_re, driver_im, load_re, load_im) = loopgain.read_table(folder / "voltage.txt", 4)
    current_frequency, (current_re, current_im) = loopgain.read_table(folder / "current.txt", 2)
    if not np.array_equal(frequency, current_frequency):
        raise BenchError("the two injection runs have different frequency points")
    through = current_re + 1j * current_im
    gain = loopgain.loop_gain(driver_re + 1j * driver_im, load_re + 1j * load_im,
                              -through, np.ones_like(through))
    figures = loopgain.margins(frequency, gain)

    print(f"phase_margin_deg = {figures['phase_margin_deg']:.2f}")
    print(f"unity_mhz = {figures['unity_hz'] / 1e6:.4g}")
    print(f"worst_unity_mhz = {figures['worst_unity_hz'] / 1e6:.4g}")
    print(f"crossings = {len(figures['crossings'])}")
    print(f"dc_gain_db = {figures['dc_gain_db']:.2f}")
    print(f"loop_error_mv = {1e3 * (sense - reference):.3f}")
    print(f"vcm_v = {(txp + txn) / 2:.4f}")
    print(f"vcmfb_v = {control:.4f}")


def main():
    env = benchlib.environment()
    modes = {"loop": loop, "startup": startup}
    mode = sys.argv[1] if len(sys.argv) > 1 else "loop"
    if mode not in modes or len(sys.argv) > 2:
        raise BenchError(f"usage: cmfb_loop.py [{' | '.join(modes)}]")
    modes[mode](env)


if __name__ == "__main__":
    benchlib.guard(main)
