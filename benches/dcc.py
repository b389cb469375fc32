# ==============================================================================
# dcc.py  Duty corrector reach, steps, residual and detector ripple
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib
import clockruns
from benchlib import BenchError

from aalspur import clock

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

DUTIES     = (0.40, 0.43, 0.46, 0.50, 0.54, 0.57, 0.60)
BALANCE    = 0.46
PS         = 1e12

# Four clock periods a code in place of the code table's five. Every figure of
# the bench then moved by 0.005 ps or less at the three corners.
PERIODS    = 4


def searches(env, duties, guide):
    """Codes around the zero of the guide table, shifted to each input duty.

    Each search starts from the two codes around the guide's zero and grows
    by one code towards the zero while an end of its window reads the wrong
    sign, so the pick is a measured minimum and not an edge of the window.
    Each round runs the codes of every duty still open in one deck.
    """
    windows, measured = {}, {duty: {} for duty in duties}
    for duty in duties:
        try:
            windows[duty] = clock.first_window(guide + (duty - 0.5) * clockruns.PERIOD)
        except clock.ClockError as error:
            raise BenchError(f"guide table: {error}") from error
    cpu = 0.0
    for round_index in range(clock.CODES):
        runs = [(duty, code) for duty, (low, high) in windows.items()
                for code in range(low, high + 1) if code not in measured[duty]]
        found, spent = clockruns.duty_code_errors(env, env["dir"] / f"search_{round_index}", runs,
                                                  PERIODS)
        cpu += spent
        for (duty, code), (ck, total) in found.items():
            measured[duty][code] = (float(ck), float(total))
        for duty, window in list(windows.items()):
            errors = {code: value[0] for code, value in measured[duty].items()}
            try:
                wider = clock.wider_window(errors, *window)
            except clock.ClockError as error:
                raise BenchError(f"{duty * 100:.0f} % clock: {error}") from error
            if wider is None:
                del windows[duty]
            else:
                windows[duty] = wider
        if not windows:
            return measured, cpu
    raise BenchError(f"searches still open after {clock.CODES} rounds")


def window_balance(measured):
    try:
        return clock.window_balance({code: value[0] for code, value in measured.items()})
    except clock.ClockError as error:
        raise BenchError(f"46 % clock: {error}") from error


def balance_only():
    """The 46 % balance step alone, cheap enough for mismatch samples."""
    env = benchlib.environment()
    middle = clockruns.code_errors(env, 0.50, env["dir"] / "guide", [0, 8, 16, 24, 31], PERIODS)
    guide = np.interp(np.arange(clock.CODES), middle["codes"], middle["ck_error"])
    found, _ = searches(env, [BALANCE], guide)
    code, step = window_balance(found[BALANCE])
    print(f"46 % balance between codes {code} and {code + 1}")
    print(f"dcc_balance_step_ps = {step * PS:.3f}")


def main():
    env = benchlib.environment()
    cpu = 0.0

    # Full table at 50 %
    table = clockruns.code_table(env, 0.50, env["dir"] / "table_50", PERIODS)
    cpu += table["cpu"]
    middle = table["ck_error"]
    print("code   ck at 50 %   step   sum at 50 %   (ps)")
    for code in range(clock.CODES):
        step = f"{(middle[code] - middle[code - 1]) * PS:6.2f}" if code else "      "
        print(f"{code:4d}  {middle[code] * PS:10.2f}  {step}  {table['sum_error'][code] * PS:11.3f}")

    # Steps and reach
    try:
        worst_step = float(clock.steps(middle).max())
    except clock.ClockError as error:
        raise BenchError(f"table at 50 %: {error}") from error

    # Residual and ckgen sum at the best code of every input duty
    found, spent = searches(env, [duty for duty in DUTIES if duty != 0.50], middle)
    cpu += spent
    found[0.50] = {code: (float(middle[code]), float(table["sum_error"][code]))
                   for code in range(clock.CODES)}
    residuals, sums = [], []
    for duty in DUTIES:
        measured = found[duty]
        if duty == BALANCE:
            balance_code, balance_step = window_balance(measured)
        code = min(measured, key=lambda key: abs(measured[key][0]))
        error, total = measured[code]
        residuals.append(abs(error))
        sums.append(abs(total))
        print(f"input {duty * 100:.0f} %: best code {code:2d}, residual {error * PS:6.2f} ps, "
              f"ckgen sum error {total * PS:6.3f} ps")

    # Detector ripple at the 50 % balance code
    ripple_code, _ = clock.best_code(middle)
    ripple = clockruns.detector_ripple(env, ripple_code, env["dir"] / "ripple")
    cpu += ripple["cpu"]
    values = ripple["ripple"] * PS
    print(f"detector ripple at code {ripple_code}, {values.size} decisions: "
          + " ".join(f"{value:.3f}" for value in values) + " ps")

    print(f"46 % balance between codes {balance_code} and {balance_code + 1}")
    print(f"dcc_residual_ps = {max(residuals) * PS:.3f}")
    print(f"dcc_step_max_ps = {worst_step * PS:.3f}")
    print(f"dcc_balance_step_ps = {balance_step * PS:.3f}")
    print(f"dcc_reach_up_ps = {middle[-1] * PS:.3f}")
    print(f"dcc_reach_down_ps = {-middle[0] * PS:.3f}")
    print(f"ckgen_sum_ps = {max(sums) * PS:.3f}")
    print(f"ripple_ps = {np.abs(values).max():.3f}")
    print(f"ripple_spread_ps = {values.max() - values.min():.3f}")
    print(f"dcc_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    benchlib.guard(balance_only if sys.argv[1:] == ["balance"] else main)
