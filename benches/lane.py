# ==============================================================================
# lane.py  PRBS7 through the transistor lane and 24-inch channel
# ==============================================================================

import dataclasses
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib
import linkruns
from benchlib import UI, BenchError
from lanedeck import (FIRST_PAR_EDGE, JUDGE_FROM, LENGTH, PACKAGE, STOP, aggressor_count, data_bits,
                      deck)

from aalspur import channel, measure, model, netlist, prbs, presets, response

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

COMPARE_BITS = 40


def model_eyes(env, responses, preset, timing, offsets, t, pattern):
    """The model's eye on the lane's own victim and aggressor bits.

    The victim's edges are placed by the serialiser run's timing table. The
    same bits on an even and odd grid, a parity's mean offset apart, show
    what the table adds. The lane's own serial crossings are compared with
    the table, and used for nothing else.
    """
    serial_t, serial = measure.read_wave(env["dir"] / "serial.txt")
    first = timing["phase"]
    bits, crossings = response.slot_edges(serial_t, serial, env["vdd"] / 2, first, UI, 0.0)
    aggressors = list(zip(benchlib.aggressor_bits(aggressor_count(STOP)), offsets))
    timed = model.sequence_eye(responses, preset, bits, pattern, t, JUDGE_FROM, start=first,
                               aggressors=aggressors)
    grid = dataclasses.replace(responses, edge_timing=None)
    slots = model.sequence_eye(grid, preset, bits, pattern, t, JUDGE_FROM, start=first, aggressors=aggressors)

    # Lane crossings against the table, judged bits only
    starts = model.bit_starts(responses, bits, first)
    edges = np.flatnonzero(np.diff(bits)) + 1
    edges = edges[crossings[edges] > JUDGE_FROM]
    residual = crossings[edges] - starts[edges]
    return timed, slots, residual


def comparison_png(t, far, modelled, result, path, title):
    """Far-end waveform of the lane and of the model over the first judged bits."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib.figure import Figure

    shown = (t >= JUDGE_FROM) & (t <= JUDGE_FROM + COMPARE_BITS * UI)
    figure = Figure(figsize=(9.0, 3.6), dpi=100)
    axes = figure.subplots()
    axes.plot(t[shown] * 1e9, far[shown] * 1e3, color="tab:blue", label="transistor")
    axes.plot(t[shown] * 1e9, modelled[shown] * 1e3, color="tab:orange", linestyle="--", label="model")
    samples = JUDGE_FROM + (np.arange(COMPARE_BITS) + result["phase_ui"]) * UI
    axes.plot(samples * 1e9, np.interp(samples, t, far) * 1e3, "o", color="tab:blue", markersize=3)
    axes.axhline(0.0, color="gray", linewidth=0.6)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("far end (mV)")
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def main():
    env = benchlib.environment()
    folder = env["dir"]
    preset = dict(presets.read_package(env["root"] / PACKAGE)[LENGTH])

    # DCC code that the logic finds on the detector model (50 % bench clock), block runs
    # and the model at this corner, worst aggressor phases
    runs = linkruns.corner_runs(env, folder / "blocks", (LENGTH,), folder / "training", preset)
    preset["dcc"], timing = runs["dcc"], runs["timing"]
    cpu_training, cpu_timing = runs["training_cpu"], runs["timing_cpu"]
    responses, _, cpu_responses = runs["channels"][LENGTH]
    estimate = model.analyse(responses, preset)
    offsets = [(timing["phase"] + phase * UI) % UI for phase in estimate.aggressor_phases_ui]

    # Transistor lane
    channel_file = folder / "ch24.spice"
    channel.write_netlist(24, channel_file)
    deck_file = folder / "lane_run.sp"
    deck_file.write_text(deck(env, channel_file, data_bits(STOP), STOP, preset, offsets))
    _, cpu = benchlib.run_ngspice(deck_file, folder)
    benchlib.check_launch_timing(folder / "ckpar.txt", FIRST_PAR_EDGE)

    pattern = prbs.bits(7, prbs.period(7))
    views = netlist.views_label(env["netlist"].read_text())
    t, v = measure.read_wave(folder / "far.txt")
    result = measure.analyse(t, v, UI, pattern, JUDGE_FROM)
    measure.eye_png(t, v, UI, JUDGE_FROM, folder / "eye.png",
                    f"Far-end eye, {env['corner']}, {result['bits_checked']} bits\n{views}")

    # Model on the same bit and aggressor sequences
    (predicted, modelled), (on_slots, _), residual = model_eyes(
        env, responses, preset, timing, offsets, t, pattern)
    np.savetxt(folder / "model_far.txt", np.column_stack([t, modelled]))
    model.save_responses(responses, folder / f"responses_{env['corner']}_{LENGTH}.npz")
    saved = {key: value.tolist() if isinstance(value, np.ndarray) else value for key, value in timing.items()}
    (folder / "timing.json").write_text(json.dumps({**saved, "offsets": [float(offset) for offset in offsets]},
                                                   indent=1))
    comparison_png(t, v, modelled, result, folder / "model_far.png",
                   f"Far end, {views} against model, {env['corner']}, first {COMPARE_BITS} judged bits")
    if result["eye_height_mv"] <= 0:
        raise BenchError(f"transistor eye is closed ({result['eye_height_mv']:.2f} mV)")

    def error(eye):
        return 100 * abs(eye["eye_height_mv"] - result["eye_height_mv"]) / result["eye_height_mv"]

    print(f"dcc = {preset['dcc']}")
    print(f"pe_cur = {preset['pe_cur']}")
    print(f"early = {preset['early']}")
    print(f"late = {preset['late']}")
    for index, phase in enumerate(estimate.aggressor_phases_ui, start=1):
        print(f"aggressor{index}_phase_ui = {phase:.4f}")
    print(f"errors = {result['errors']}")
    print(f"bits_checked = {result['bits_checked']}")
    print(f"eye_height_mv = {result['eye_height_mv']:.2f}")
    print(f"eye_width_ui = {result['eye_width_ui']:.3f}")
    print(f"model_eye_height_mv = {predicted['eye_height_mv']:.2f}")
    print(f"model_eye_width_ui = {predicted['eye_width_ui']:.3f}")
    print(f"model_errors = {predicted['errors']}")
    print(f"model_eye_error_pct = {error(predicted):.2f}")
    print(f"model_slot_eye_height_mv = {on_slots['eye_height_mv']:.2f}")
    print(f"model_slot_eye_error_pct = {error(on_slots):.2f}")
    print(f"model_margin_mv = {estimate.margin_mv:.3f}")
    print(f"model_margin_ui = {estimate.margin_ui:.4f}")
    ratio = 0.0
    if preset["pe_cur"]:
        ratio = model.emphasis_ratio(responses.main_step, responses.emphasis_step[preset["pe_cur"]])
    print(f"a_ratio = {ratio:.4f}")
    early_max, early_min = model.code_steps(timing["early"])
    print(f"early_step_max_ps = {1e12 * early_max:.2f}")
    print(f"early_step_min_ps = {1e12 * early_min:.2f}")
    linkruns.report_timing(timing["edge_timing"])
    print(f"serial_table_rms_ps = {timing['edge_rms'] * 1e12:.2f}")
    print(f"serial_lane_mean_ps = {residual.mean() * 1e12:.2f}")
    print(f"serial_lane_rms_ps = {np.sqrt(np.mean(residual ** 2)) * 1e12:.2f}")
    print(f"serial_lane_max_ps = {np.abs(residual).max() * 1e12:.2f}")
    print(f"bits_simulated = {int(STOP / UI)}")
    print(f"cpu_s_per_bit = {cpu / (STOP / UI):.3f}")
    print(f"block_cpu_s = {cpu_training + cpu_timing + cpu_responses:.1f}")
    print(f"training_cpu_s = {cpu_training:.1f}")
    print(f"timing_cpu_s = {cpu_timing:.1f}")
    print(f"serialiser_cpu_s = {timing['serialiser_cpu']:.1f}")
    print(f"response_cpu_s = {cpu_responses:.1f}")
    print(f"lane_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    benchlib.guard(main)
