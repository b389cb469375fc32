# ==============================================================================
# delays.py  Early and late gate delays at every code
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib
import linkruns
from benchlib import UI

from aalspur import lines, model

# Each line's bias leg mirrors the bias block's 20 uA output to that line.
LINE_BIAS = 20e-6


def main():
    env = benchlib.environment()
    early, late, cpu = linkruns.window_delays(env, env["dir"])
    early_max, early_min = model.code_steps(early)

    # Early line's code steps
    print(f"early_step_max_ps = {1e12 * early_max:.2f}")
    print(f"early_step_min_ps = {1e12 * early_min:.2f}")
    for code in range(4):
        print(f"early_delay_ps_{code} = {1e12 * early[code]:.2f}")
        print(f"late_gate_delay_ps_{code} = {1e12 * late[code]:.2f}")

    # Gate window of every code pair
    for early_code in range(4):
        for late_code in range(4):
            print(f"gate_window_e{early_code}_l{late_code}_ui = {(late[late_code] - early[early_code]) / UI:.4f}")

    # Fixed part and current term of each line
    netlist = env["netlist"].read_text()
    fits = {}
    for name, delays in (("early", early), ("late", late)):
        currents = lines.leg_currents(netlist, f"dly_{name}", LINE_BIAS)
        fits[name] = lines.fit(delays, currents)
        print(f"{name}_fixed_ui = {fits[name].fixed / UI:.4f}")
        print(f"{name}_term_ui_ua = {fits[name].term / UI * 1e6:.4f}")
        print(f"{name}_fit_rms_ps = {fits[name].rms * 1e12:.3f}")
    print(f"window_fixed_ui = {(fits['late'].fixed - fits['early'].fixed) / UI:.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    benchlib.guard(main)
