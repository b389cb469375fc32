# ==============================================================================
# power.py  Energy per bit of the lane with PRBS7 at pe_cur 3
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib
import lane
from benchlib import UI, BenchError

from aalspur import channel, pad, prbs

STOP = 70e-9
WINDOW = (STOP - prbs.period(7) * UI, STOP)


def main():
    if lane.PRESET["pe_cur"] != 3:
        raise BenchError("the energy figure is taken at pe_cur 3")
    env = benchlib.environment()
    folder = env["dir"]
    channel_file = folder / "ch24.spice"
    channel.write_netlist(24, channel_file)

    words = int(STOP / benchlib.WORD_PERIOD) + 2
    deck_file = folder / "power_run.sp"
    deck_file.write_text(lane.deck(env, channel_file, prbs.bits(7, words * benchlib.WORD_BITS), STOP))
    benchlib.run_ngspice(deck_file, folder)
    benchlib.check_launch_timing(folder / "ckpar.txt", lane.FIRST_PAR_EDGE)

    data = benchlib.read_columns(folder / "supply.txt", 2)
    power, energy = pad.supply_energy(data[:, 0], data[:, 1], env["vdd"], WINDOW, UI)
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"energy_pj_per_bit = {energy * 1e12:.3f}")


if __name__ == "__main__":
    benchlib.guard(main)
