# ==============================================================================
# model.py  Block runs at the corner, then the link model
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib
import linkruns

from aalspur import model, presets

PACKAGE = Path("rtl") / "presets_pkg.sv"
LENGTH = 24


def main():
    env = benchlib.environment()
    preset = presets.read_package(env["root"] / PACKAGE)[LENGTH]

    runs = linkruns.corner_runs(env, env["dir"], (LENGTH,), env["dir"] / "training", preset)
    code = runs["dcc"]
    responses, _, seconds = runs["channels"][LENGTH]
    cpu = runs["training_cpu"] + runs["timing_cpu"] + seconds
    model.save_responses(responses, env["dir"] / f"responses_{env['corner']}_{LENGTH}.npz")
    eye = model.analyse(responses, preset)
    model.plot_margins(eye, responses, env["dir"] / "margins.png")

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
