# ==============================================================================
# lane.py  PRBS7 through the transistor lane and 24-inch channel
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib
import linkruns
from benchlib import UI, BenchError

from aalspur import channel, measure, model, prbs, presets, response

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

PRESET = {"dcc": 7, "pe_cur": 3, "early": 1, "late": 2}
PACKAGE = Path("rtl") / "presets_pkg.sv"
LENGTH = 24
STOP = 90e-9
JUDGE_FROM = 25e-9
CLOCK_DELAY = 100e-12
FIRST_PAR_EDGE = 1.4e-9
AGGRESSOR_OFFSET = 0.3 * UI
DIVIDER_STATE = "\n".join(
    f".ic v(xlane.xdiv{index}.slave)={{vdd}} v(xlane.xdiv{index}.slave_b)=0 "
    f"v(xlane.xdiv{index}.master)=0 v(xlane.xdiv{index}.master_b)={{vdd}}"
    for index in range(1, 5))


def deck(env, channel_file, data_bits, stop=STOP, preset=PRESET,
         offsets=(AGGRESSOR_OFFSET, AGGRESSOR_OFFSET)):
    vdd = env["vdd"]
    return f"""{benchlib.deck_head(env, 'lane')}

* Bench clock, 1.25 GHz behind 50 ohm
vck       ck_src 0 pulse(0 {{vdd}} {CLOCK_DELAY} 50p 50p 350p 800p)
rck       ck_src ck_in 50

* Parallel data from kit flip-flops on ck_par
{benchlib.word_sources(data_bits, FIRST_PAR_EDGE, vdd)}

* Static control levels
{benchlib.control_levels(preset)}

xlane ck_in d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ ck_par ck_word dcc4 dcc3 dcc2 dcc1 dcc0 pe1 pe0 e1 e0 l1 l0 pd swap cmp_clk
+ cmp_out txp txn vdd 0 lane

* Pads, channel and receiver
{benchlib.channel_block(channel_file)}

* Aggressors
{benchlib.aggressor_sources(aggressor_count(stop), offsets, vdd)}

* Dividers start with q low, off their metastable point
{DIVIDER_STATE}
.options klu
.save v(rxp) v(rxn) v(txp) v(txn) v(ck_par) i(vdd) v(xlane.serial)
.control
tran 25p {stop}
wrdata far.txt v(rxp)-v(rxn)
wrdata near.txt v(txp)-v(txn)
wrdata ckpar.txt v(ck_par)
wrdata supply.txt i(vdd)
wrdata serial.txt v(xlane.serial)
.endc
.end
"""


def aggressor_count(stop):
    return int(stop / UI) + 8


def model_eye(env, responses, preset, timing, offsets, t, pattern):
    """The model's eye on the lane's own victim and aggressor bits."""
    serial_t, serial = measure.read_wave(env["dir"] / "serial.txt")
    first = timing["phase"]
    bits = response.slot_bits(serial_t, serial, env["vdd"] / 2, first, UI, timing["duty"])
    aggressors = list(zip(benchlib.aggressor_bits(aggressor_count(STOP)), offsets))
    result, _ = model.sequence_eye(responses, preset, bits, pattern, t, JUDGE_FROM,
                                   start=first, aggressors=aggressors)
    return result


def main():
    env = benchlib.environment()
    folder = env["dir"]
    preset = dict(presets.read_package(env["root"] / PACKAGE)[LENGTH])

    # DCC code that the logic finds on the detector model, 50 % bench clock
    preset["dcc"], cpu_training = linkruns.trained_code(env, folder / "training")

    # Block runs and the model at this corner, worst aggressor phases
    timing, cpu_blocks = linkruns.timing_runs(env, folder / "blocks", preset["dcc"])
    responses, _, seconds = linkruns.channel_runs(env, folder / "blocks", LENGTH, timing)
    cpu_blocks += seconds
    estimate = model.analyse(responses, preset)
    offsets = [(timing["phase"] + phase * UI) % UI for phase in estimate.aggressor_phases_ui]

    # Transistor lane
    channel_file = folder / "ch24.spice"
    channel.write_netlist(24, channel_file)
    words = int(STOP / benchlib.WORD_PERIOD) + 2
    data_bits = prbs.bits(7, words * benchlib.WORD_BITS)
    deck_file = folder / "lane_run.sp"
    deck_file.write_text(deck(env, channel_file, data_bits, STOP, preset, offsets))
    _, cpu = benchlib.run_ngspice(deck_file, folder)
    benchlib.check_launch_timing(folder / "ckpar.txt", FIRST_PAR_EDGE)

    pattern = prbs.bits(7, prbs.period(7))
    t, v = measure.read_wave(folder / "far.txt")
    result = measure.analyse(t, v, UI, pattern, JUDGE_FROM)
    measure.eye_png(t, v, UI, JUDGE_FROM, folder / "eye.png",
                    f"Far-end eye, schematic, {env['corner']}, {result['bits_checked']} bits")

    # Model on the same bit and aggressor sequences
    predicted = model_eye(env, responses, preset, timing, offsets, t, pattern)
    if result["eye_height_mv"] <= 0:
        raise BenchError(f"transistor eye is closed ({result['eye_height_mv']:.2f} mV)")
    error_pct = 100 * abs(predicted["eye_height_mv"] - result["eye_height_mv"]) / result["eye_height_mv"]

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
    print(f"model_eye_error_pct = {error_pct:.2f}")
    print(f"model_margin_mv = {estimate.margin_mv:.3f}")
    print(f"model_margin_ui = {estimate.margin_ui:.4f}")
    print(f"duty_distortion_ps = {timing['duty'] * 1e12:.3f}")
    print(f"bits_simulated = {int(STOP / UI)}")
    print(f"cpu_s_per_bit = {cpu / (STOP / UI):.3f}")
    print(f"block_cpu_s = {cpu_training + cpu_blocks:.1f}")


if __name__ == "__main__":
    benchlib.guard(main)
