# ==============================================================================
# lane3g.py  PRBS7 at 3 Gb/s through the transistor lane
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib
import lanedeck
import linkruns

from aalspur import channel, clock, measure, netlist, prbs, presets

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

UI            = 1 / 3e9
CLOCK_PULSES  = 16
CLOCK_PROBES  = {"ck.txt": "v(xlane.ck)", "ckb.txt": "v(xlane.ckb)"}


def main():
    env = benchlib.environment()
    folder = env["dir"]
    level = env["vdd"] / 2
    preset = dict(presets.read_package(env["root"] / lanedeck.PACKAGE)[lanedeck.LENGTH])

    # The duty search's code table, detector model and logic clocks are fixed at
    # 1.25 GHz, so the code is trained there. The lane run reads the duty of ck
    # that this code leaves at 1.5 GHz.
    preset["dcc"], training_cpu = linkruns.trained_code(env, folder / "training")

    # Transistor lane
    stop = lanedeck.scaled(lanedeck.STOP, UI)
    judge_from = lanedeck.scaled(lanedeck.JUDGE_FROM, UI)
    first_edge = lanedeck.scaled(lanedeck.FIRST_PAR_EDGE, UI)
    channel_file = folder / "ch24.spice"
    channel.write_netlist(lanedeck.LENGTH, channel_file)

    # Both aggressors sit 0.3 UI after the victim's grid. The model's worst
    # phases come from block runs at 2.5 Gb/s and are not searched here.
    deck_file = folder / "lane3g_run.sp"
    deck_file.write_text(lanedeck.deck(env, channel_file, lanedeck.data_bits(stop, UI), stop, preset,
                                   ui=UI, probes=CLOCK_PROBES))
    _, cpu = benchlib.run_ngspice(deck_file, folder)
    rising = benchlib.check_launch_timing(folder / "ckpar.txt", first_edge, UI)

    # Far end and serial net against PRBS7
    pattern = prbs.bits(7, prbs.period(7))
    t, v = measure.read_wave(folder / "far.txt")
    result = measure.analyse(t, v, UI, pattern, judge_from)
    measure.eye_png(t, v, UI, judge_from, folder / "eye.png",
                    f"Far-end eye at 3 Gb/s, {env['corner']}, {result['bits_checked']} bits\n"
                    f"{netlist.views_label(env['netlist'].read_text())}")
    t_serial, serial = measure.read_wave(folder / "serial.txt")
    sent = measure.analyse(t_serial, serial - level, UI, pattern, judge_from)

    # Lane clock at 1.5 GHz
    t_ck, ck = measure.read_wave(folder / "ck.txt")
    t_ckb, ckb = measure.read_wave(folder / "ckb.txt")
    if t_ck.size != t_ckb.size or (t_ck != t_ckb).any():
        raise benchlib.BenchError("ck.txt and ckb.txt hold different time points")
    ck_error = clock.high_time_error(t_ck, ck, level, 2 * UI, CLOCK_PULSES)
    ck_sum = clock.sum_error(t_ck, ck, ckb, level, 2 * UI, CLOCK_PULSES)

    bits = stop / UI
    print(f"dcc = {preset['dcc']}")
    print(f"pe_cur = {preset['pe_cur']}")
    print(f"early = {preset['early']}")
    print(f"late = {preset['late']}")
    print(f"errors = {result['errors']}")
    print(f"bits_checked = {result['bits_checked']}")
    print(f"eye_height_mv = {result['eye_height_mv']:.2f}")
    print(f"eye_width_ui = {result['eye_width_ui']:.3f}")
    print(f"serial_errors = {sent['errors']}")
    print(f"serial_eye_width_ui = {sent['eye_width_ui']:.3f}")
    print(f"lane_ck_error_ps = {ck_error * 1e12:.3f}")
    print(f"lane_ckgen_sum_ps = {ck_sum * 1e12:.3f}")
    print(f"first_par_edge_ns = {rising[0] * 1e9:.3f}")
    print(f"bits_simulated = {round(bits)}")
    print(f"cpu_s_per_bit = {cpu / bits:.3f}")
    print(f"training_cpu_s = {training_cpu:.1f}")
    print(f"lane_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    benchlib.guard(main)
