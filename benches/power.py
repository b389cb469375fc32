# ==============================================================================
# power.py  Energy per bit of the lane with PRBS7 at pe_cur 3
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib
import lane
import linkruns
from benchlib import UI

from aalspur import channel, pad, prbs, presets

PACKAGE = Path("rtl") / "presets_pkg.sv"
LENGTH  = 24
PE_CUR  = 3
STOP    = 70e-9
WINDOW  = (STOP - prbs.period(7) * UI, STOP)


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
    deck_file.write_text(lane.deck(env, channel_file, bits, STOP, preset))
    _, cpu = benchlib.run_ngspice(deck_file, folder)
    benchlib.check_launch_timing(folder / "ckpar.txt", lane.FIRST_PAR_EDGE)

    data = benchlib.read_columns(folder / "supply.txt", 2)
    power, energy = pad.supply_energy(data[:, 0], data[:, 1], env["vdd"], WINDOW, UI)
    print(f"dcc = {preset['dcc']}")
    print(f"pe_cur = {preset['pe_cur']}")
    print(f"early = {preset['early']}")
    print(f"late = {preset['late']}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"energy_pj_per_bit = {energy * 1e12:.3f}")
    print(f"training_cpu_s = {training_cpu:.1f}")
    print(f"lane_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    benchlib.guard(main)
