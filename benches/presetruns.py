# ==============================================================================
# presetruns.py  Block responses of both channels at one corner
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib
from linkruns import CHANNELS, corner_runs, report, report_timing

from aalspur import model


def main():
    env = benchlib.environment()
    runs = corner_runs(env, env["dir"], CHANNELS, env["dir"] / "training")
    timing = runs["timing"]
    cpu = runs["training_cpu"] + runs["timing_cpu"]
    print(f"dcc = {runs['dcc']}")
    for code in range(4):
        print(f"early_delay_ps_{code} = {1e12 * timing['early'][code]:.2f}")
        print(f"late_gate_delay_ps_{code} = {1e12 * timing['late'][code]:.2f}")
    report_timing(timing["edge_timing"])
    print(f"serial_table_rms_ps = {1e12 * timing['edge_rms']:.2f}")
    print(f"serialiser_cpu_s = {timing['serialiser_cpu']:.1f}")

    for length in CHANNELS:
        responses, offset, seconds = runs["channels"][length]
        cpu += seconds
        print(f"window_offset_ps_{length} = {1e12 * offset:.2f}")
        report(responses)
        model.save_responses(responses, env["dir"] / f"responses_{env['corner']}_{length}.npz")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    benchlib.guard(main)
