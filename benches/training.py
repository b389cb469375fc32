# ==============================================================================
# training.py  Comparator offset and the logic's duty search on transistors
# ==============================================================================

from pathlib import Path

import numpy as np

import benchlib
import clockruns
from benchlib import BenchError

from aalspur import calibration, logic, widths
from aalspur.detector import PERIOD_PS

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

DUTY          = 0.46

# Comparator offset run
CMP_PERIOD    = 12.8e-9
CMP_EDGE      = 100e-12
RAMP_MV       = 60.0
RAMP_STOP     = 1.0e-6
OFFSET_STOP   = 1.01e-6
DECIDE_FROM   = 30e-9
TAU_NOMINAL   = 190e-9
TAU_STEP      = 20e-9

# Code table and search
NOMINAL_STEP_PS = 5.0
SEARCH_ROUNDS = 8


# ==============================================================================
# Comparator offset and filter tau
# ==============================================================================

def offset_deck(env):
    vdd = env["vdd"]
    half = vdd / 2
    side = RAMP_MV * 1e-3 / 4
    lag = 2 * side / RAMP_STOP * TAU_NOMINAL
    points = [(0.0, -side + lag), (RAMP_STOP, side + lag), (OFFSET_STOP, side + lag)]
    source_p = " ".join(f"{time:.4e} {half + value:.6f}" for time, value in points)
    source_n = " ".join(f"{time:.4e} {half - value:.6f}" for time, value in points)
    return f"""{benchlib.deck_head(env, 'comparator offset')}

* Comparator clock on the word clock
vclk      clk_src 0 pulse(0 {{vdd}} 5n {CMP_EDGE:.1e} {CMP_EDGE:.1e} {CMP_PERIOD / 2 - CMP_EDGE:.4e} {CMP_PERIOD:.4e})
rclk      clk_src cmp_clk 50
cw_clk    cmp_clk 0 10f

* Input difference ramp through the filters. The sources lead the filter
* nodes by the ramp's lag, so the difference ramps from the first decision.
vsp       src_p 0 pwl({source_p})
vsn       src_n 0 pwl({source_n})
rsp       src_p in_p 50
rsn       src_n in_n 50
xfilt     in_p in_n vf_p vf_n vdd 0                       duty_filt
xsa       vf_p vf_n swap cmp_clk cmp_out vdd 0            strongarm
vswap     swap 0 0

* Input of the logic's synchroniser
xsync     sync_in cmp_out vdd 0                           sg13g2_inv_1

* Filter step for its tau
vstep     step_src 0 pwl(0 0 {TAU_STEP:.3e} 0 {TAU_STEP + 10e-12:.4e} {{vdd}})
rstep     step_src step_in 50
xtau      step_in step_in tau_p tau_n vdd 0               duty_filt

.ic v(vf_p)={half - side:.6f} v(vf_n)={half + side:.6f}
.save v(cmp_clk) v(cmp_out) v(vf_p) v(vf_n) v(tau_p)
.control
set wr_singlescale
tran 100p {OFFSET_STOP:.4e}
wrdata straight.txt v(cmp_clk) v(cmp_out) v(vf_p)-v(vf_n) v(tau_p)
alter vswap dc = {vdd:.4f}
tran 100p {OFFSET_STOP:.4e}
wrdata swapped.txt v(cmp_clk) v(cmp_out) v(vf_p)-v(vf_n) v(tau_p)
.endc
.end
"""


def read_table_file(path, columns):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise BenchError(f"{path} is missing or empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} is garbled: {error}") from error
    if data.shape[1] != columns:
        raise BenchError(f"{path} has {data.shape[1]} columns, {columns} expected")
    return data.T


def offset_run(env, folder):
    """Flip points with straight and swapped inputs, offset and filter tau."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("straight.txt", "swapped.txt"):
        if (folder / name).exists():
            (folder / name).unlink()
    deck_file = folder / "offset.sp"
    deck_file.write_text(offset_deck(env))
    _, cpu = benchlib.run_ngspice(deck_file, folder)

    vdd = env["vdd"]
    flips = {}
    for name, rising in (("straight", True), ("swapped", False)):
        t, clk, out, difference, tau_p = read_table_file(folder / f"{name}.txt", 5)
        window = (t >= DECIDE_FROM) & (t <= RAMP_STOP)
        try:
            vd, bits = widths.decisions(t[window], clk[window], out[window], difference[window],
                                        vdd / 2)
            flips[name] = widths.flip_point(vd, bits, rising)
        except widths.WidthError as error:
            raise BenchError(f"{name} comparator run: {error}") from error
    try:
        offset, common = widths.comparator_offset(flips["straight"], flips["swapped"])
        tau = widths.step_tau(t, tau_p, TAU_STEP, 0.0, vdd)
    except widths.WidthError as error:
        raise BenchError(f"comparator run: {error}") from error
    return {"straight_mv": flips["straight"] * 1e3, "swapped_mv": flips["swapped"] * 1e3,
            "offset_mv": offset * 1e3, "common_mv": common * 1e3, "tau_ns": tau * 1e9,
            "cpu": cpu}


# ==============================================================================
# Code table and the logic's search
# ==============================================================================

def search(env, folder, offset_model_mv, common_mv, tau_ns, duty=DUTY):
    """The logic's search on the model, with each code it sets measured on transistors.

    The search reads no code that it never sets, so once every code that it
    sets is measured its result is that of the full table. The first round
    starts from a plain ramp through the reset code.
    """
    measured, cpu = {}, 0.0
    for round_index in range(SEARCH_ROUNDS):
        if measured:
            errors = calibration.detector_errors(measured, common_mv, env["vdd"])
        else:
            errors = {logic.RESET_CODE: (duty - 0.5) * PERIOD_PS}
        table = calibration.model_table(errors, duty, NOMINAL_STEP_PS)
        result = logic.search_code(table, offset_model_mv, duty, tau_ns,
                                   folder / f"logic_{round_index}")
        wanted = sorted(calibration.set_codes(result) - measured.keys())
        if not wanted and measured:
            return result, measured, cpu
        found = clockruns.code_errors(env, duty, folder / f"codes_{round_index}", wanted)
        cpu += found["cpu"]
        for code, ck, total in zip(found["codes"], found["ck_error"], found["sum_error"]):
            measured[code] = (float(ck), float(total))
    raise BenchError(f"the search still set unmeasured codes after {SEARCH_ROUNDS} rounds")
