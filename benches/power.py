# ==============================================================================
# power.py  Energy per bit of the lane and its blocks with PRBS7 at pe_cur 3
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib
import lanedeck
import linkruns
from benchlib import UI, BenchError

from aalspur import channel, pad, prbs, presets, supply

PACKAGE = Path("rtl") / "presets_pkg.sv"
LENGTH  = 24
PE_CUR  = 3
STOP    = 70e-9
WINDOW  = (STOP - prbs.period(7) * UI, STOP)

# Block groups, each in the subcircuit that holds it (lane or its tx). The
# output stage's group takes the pad and termination current it passes.
GROUPS = {
    "clock":           ["xckin", "xdcc", "xckgen"],
    "dividers":        [f"xdiv{index}" for index in range(1, 5)],
    "serialiser":      [f"xm16_{index}" for index in range(8)] + [f"xm8_{index}" for index in range(4)]
                       + ["xm4_0", "xm4_1", "xm2"],
    "emphasis_timing": ["xtx.xrep", "xtx.xearly", "xtx.xlate", "xtx.xpeg"],
    "predriver":       ["xtx.xpre"],
    "output":          ["xtx.xdrv"],
    "cmfb":            ["xtx.xcmfb"],
    "bias":            ["xtx.xbias"],
    "duty_detector":   ["xfilt", "xsa"],
}


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise BenchError(f"the lane deck holds {old.strip()!r} {text.count(old)} times, once expected")
    return text.replace(old, new)


def ammeter_deck(env, text, folder):
    """The lane deck on a copy of the top level with an ammeter in each group's
    supply, and the group currents written beside the supply's."""
    lane_file = env["root"] / "circuits" / "lane.spice"
    netlist, vectors = supply.ammeter_netlist(lane_file.read_text(), GROUPS, "lane", "xlane")
    copy_file = folder / "lane_ammeters.spice"
    copy_file.write_text("* Written by benches/power.py from circuits/lane.spice, do not edit\n" + netlist)

    currents = " ".join(vectors.values())
    text = replace_once(text, f".include {lane_file}\n", f".include {copy_file}\n")
    text = replace_once(text, "\n.control\n", f"\n.save {currents}\n.control\n")
    text = replace_once(text, "\n.endc\n", f"\nwrdata groups.txt i(vdd) {currents}\n.endc\n")
    return text


def main():
    env = benchlib.environment()
    folder = env["dir"]

    # Committed preset at maximum pre-emphasis, DCC code as the logic trains it
    preset = dict(presets.read_package(env["root"] / PACKAGE)[LENGTH], pe_cur=PE_CUR)
    preset["dcc"], training_cpu = linkruns.trained_code(env, folder / "training")

    channel_file = folder / "ch24.spice"
    channel.write_netlist(LENGTH, channel_file)
    words = int(STOP / benchlib.WORD_PERIOD) + 2
    bits = prbs.bits(7, words * benchlib.WORD_BITS)

    # The aggressors run from sources of their own, outside vdd, so their phase
    # bears on no energy figure and the lane deck's offsets are kept.
    deck_file = folder / "power_run.sp"
    deck_file.write_text(ammeter_deck(env, lanedeck.deck(env, channel_file, bits, STOP, preset), folder))
    _, cpu = benchlib.run_ngspice(deck_file, folder)
    benchlib.check_launch_timing(folder / "ckpar.txt", lanedeck.FIRST_PAR_EDGE)

    data = benchlib.read_columns(folder / "supply.txt", 2)
    power, energy = pad.supply_energy(data[:, 0], data[:, 1], env["vdd"], WINDOW, UI)
    print(f"dcc = {preset['dcc']}")
    print(f"pe_cur = {preset['pe_cur']}")
    print(f"early = {preset['early']}")
    print(f"late = {preset['late']}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"energy_pj_per_bit = {energy * 1e12:.3f}")

    # Groups, read with the supply current of the same file
    data = benchlib.read_columns(folder / "groups.txt", 2 * (len(GROUPS) + 1))
    currents = dict(zip(GROUPS, data[:, 2:].T))
    breakdown = supply.group_energy(data[:, 0], data[:, 1], currents, env["vdd"], WINDOW, UI)
    if abs(breakdown.total.power - power) > 1e-9 * power:
        raise BenchError(f"the groups' file gives {breakdown.total.power * 1e3:.6f} mW, "
                         f"the supply's {power * 1e3:.6f} mW")
    for name, share in breakdown.groups.items():
        print(f"power_{name}_mw = {share.power * 1e3:.3f}")
        print(f"energy_{name}_pj_per_bit = {share.energy * 1e12:.3f}")
    groups = sum(share.energy for share in breakdown.groups.values())
    print(f"energy_groups_pj_per_bit = {groups * 1e12:.3f}")
    print(f"energy_rest_pj_per_bit = {breakdown.rest.energy * 1e12:.6f}")
    print(f"training_cpu_s = {training_cpu:.1f}")
    print(f"lane_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    benchlib.guard(main)
