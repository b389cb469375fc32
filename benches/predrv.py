# ==============================================================================
# predrv.py  Pre-driver block deck on a core of the shared pool
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib

from aalspur import measure

DECK    = Path("benches") / "predrv.sp"
FIGURES = ["predrv_low_max_v", "high_min_v", "rise_p_ps", "fall_p_ps", "rise_n_ps", "fall_n_ps",
           "cross_p_max_v", "cross_n_min_v", "delay_ps", "n_lag_ps", "i_vdd_ma"]


def main():
    env = benchlib.environment()

    # The deck's own title line stays first, with the corner's models and cells behind it
    title, body = (env["root"] / DECK).read_text().split("\n", 1)
    deck_file = env["dir"] / "predrv_run.sp"
    deck_file.write_text(f"{title}\n.include {env['header']}\n.include {env['netlist']}\n{body}")
    log, cpu = benchlib.run_ngspice(deck_file, env["dir"])

    for name, value in measure.echoed_figures(log, FIGURES).items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    benchlib.guard(main)
