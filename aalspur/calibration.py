# ==============================================================================
# calibration.py  Detector model parameters from transistor runs
# ==============================================================================

import numpy as np

CODES     = 32
PERIOD_PS = 800.0
PS        = 1e12


class CalibrationError(ValueError):
    pass


def detector_errors(measured, common_mv, vdd, period_ps=PERIOD_PS):
    """High-time error that the detector balances at each measured code, ps.

    measured maps a code to its ck high-time error and its ck plus ckb sum
    error, both in s. The filters compare ck with ckb, so half the sum error
    comes off the ck error. The part of the comparator offset that swapping
    leaves (mV at the filter nodes) moves the balance like a clock error.
    """
    if not measured:
        raise CalibrationError("no measured codes")
    if not (np.isfinite(common_mv) and vdd > 0):
        raise CalibrationError(f"common part {common_mv!r} mV or supply {vdd!r} V is not usable")
    scale = 2 * vdd / period_ps * 1e3
    errors = {}
    for code, pair in measured.items():
        if int(code) != code or not 0 <= code < CODES:
            raise CalibrationError(f"code {code!r} is not within 0 to {CODES - 1}")
        ck, total = (float(value) for value in pair)
        if not (np.isfinite(ck) and np.isfinite(total)):
            raise CalibrationError(f"code {code}: errors are not finite")
        errors[int(code)] = (ck - total / 2) * PS - common_mv / scale
    return errors


def model_table(errors, duty, fill_step_ps, period_ps=PERIOD_PS):
    """Code table of the detector model, ps of high-time change from the input duty.

    Codes missing from errors are interpolated between the measured ones and
    extended beyond them at fill_step_ps a code.
    """
    if not errors:
        raise CalibrationError("no codes to build a table from")
    codes = np.array(sorted(errors))
    values = np.array([errors[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(values)):
        raise CalibrationError("an error is not finite")
    every = np.arange(CODES)
    table = np.interp(every, codes, values)
    below, above = every < codes[0], every > codes[-1]
    table[below] = values[0] + fill_step_ps * (every[below] - codes[0])
    table[above] = values[-1] + fill_step_ps * (every[above] - codes[-1])
    return table - (duty - 0.5) * period_ps


def set_codes(result):
    """Every code that a search result set or decided on, with the kept code."""
    try:
        codes = {int(event[2]) for event in result["trace"] if event[0] == "code"}
        bracket = {int(result["straight"]), int(result["swapped"])}
        kept = int(result["code"])
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise CalibrationError(f"search result is garbled: {error}") from None
    bracket |= {code + 1 for code in bracket if code + 1 < CODES}
    return codes | bracket | {kept}
