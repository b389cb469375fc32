# ==============================================================================
# model.py  Block runs at the corner, then the link model
# ==============================================================================

import sys
from functools import partial
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib
import linkruns

from aalspur import channel, model, presets

PACKAGE = Path("rtl") / "presets_pkg.sv"
LENGTH = 24


def main():
    env = benchlib.environment()
    preset = presets.read_package(env["root"] / PACKAGE)[LENGTH]

    # Ideal driver's step beside the block runs
    folder = env["dir"] / "ideal"
    channel_file = channel.write_netlist(LENGTH, folder / f"ch{LENGTH}.spice")
    ideal = partial(linkruns.ideal_run, folder, channel_file, channel.subcircuit_name(LENGTH), env["vdd"])

    runs = linkruns.corner_runs(env, env["dir"], (LENGTH,), env["dir"] / "training", preset, {"ideal": ideal})
    code = runs["dcc"]
    responses, _, seconds = runs["channels"][LENGTH]
    shape, _, ideal_cpu = runs["extra"]["ideal"]
    cpu = runs["training_cpu"] + runs["timing_cpu"] + seconds + ideal_cpu
    model.save_responses(responses, env["dir"] / f"responses_{env['corner']}_{LENGTH}.npz")
    eye = model.analyse(responses, preset)
    model.plot_margins(eye, responses, env["dir"] / "margins.png")

    # Ideal driver at the corner's own main step and aggressors
    ratio = 0.0
    if preset["pe_cur"]:
        ratio = model.emphasis_ratio(responses.main_step, responses.emphasis_step[preset["pe_cur"]])
    level = responses.main_step[-1]
    bound = model.ideal_eye(shape, level, ratio, responses.aggressor_step, responses.dt, responses.ui)
    bound_a1 = model.ideal_eye(shape, level, 1.0, responses.aggressor_step, responses.dt, responses.ui)
    early_max, early_min = model.code_steps(runs["timing"]["early"])

    # Committed preset and its margins
    print(f"dcc = {code}")
    print(f"pe_cur = {preset['pe_cur']}")
    print(f"early = {preset['early']}")
    print(f"late = {preset['late']}")
    print(f"margin_mv = {eye.margin_mv:.3f}")
    print(f"margin_ui = {eye.margin_ui:.4f}")
    print(f"eye_height_mv = {eye.eye_mv:.3f}")
    print(f"eye_width_ui = {eye.width_ui:.4f}")
    print(f"main_cursor_mv = {eye.main_cursor_mv:.3f}")
    print(f"best_phase_ui = {eye.best_phase_ui:.4f}")
    for index, (phase, loss) in enumerate(zip(eye.aggressor_phases_ui, eye.aggressor_mv), start=1):
        print(f"aggressor{index}_phase_ui = {phase:.4f}")
        print(f"aggressor{index}_eye_loss_mv = {loss:.3f}")

    # Ideal-driver bound and the design's loss against it
    print(f"a_ratio = {ratio:.4f}")
    print(f"margin_ideal_mv = {bound.margin_mv:.3f}")
    print(f"margin_ideal_ui = {bound.margin_ui:.4f}")
    print(f"margin_ideal_a1_mv = {bound_a1.margin_mv:.3f}")
    print(f"margin_ideal_a1_ui = {bound_a1.margin_ui:.4f}")
    print(f"ideal_gap_mv = {bound.margin_mv - eye.margin_mv:.3f}")
    print(f"ideal_cpu_s = {ideal_cpu:.1f}")

    # Early line's code steps
    print(f"early_step_max_ps = {1e12 * early_max:.2f}")
    print(f"early_step_min_ps = {1e12 * early_min:.2f}")
    for code in range(4):
        print(f"early_delay_ps_{code} = {1e12 * runs['timing']['early'][code]:.2f}")

    # Window of every code pair at this corner
    for early in range(4):
        for late in range(4):
            print(f"window_e{early}_l{late}_ui = {model.window(responses, early, late):.4f}")

    # Block figures behind the model
    linkruns.report(responses)
    linkruns.report_timing(responses.edge_timing)
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    benchlib.guard(main)
