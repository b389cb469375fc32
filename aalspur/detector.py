# ==============================================================================
# detector.py  Duty detector model: DCC table, filter lag, comparator
# ==============================================================================

import math

import numpy as np

CODES     = 32
PERIOD_PS = 800.0
VDD       = 1.2


def read_table(path):
    """Code table from a text file, one high-time change in ps a line, # comments."""
    values = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            try:
                values.append(float(text))
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {text!r}") from None
    return check_table(values)


def check_table(code_table_ps, rising=True):
    table = np.asarray(code_table_ps, dtype=float)
    if table.shape != (CODES,):
        raise ValueError(f"code table needs {CODES} values, not {table.size}")
    if not np.all(np.isfinite(table)):
        raise ValueError("code table holds a value that is not finite")
    if rising and np.any(np.diff(table) <= 0):
        raise ValueError("code table must rise with the code")
    return table


# ------------------------------------------------------------------------------
# Detector
# ------------------------------------------------------------------------------

class Detector:
    """RC-filtered ck and ckb into a StrongARM with swappable inputs.

    The filtered difference is vd = 2 e VDD / T for a high-time error e,
    where e is the input clock's error plus the DCC code's change. It follows
    each code change as a first-order lag of time constant tau. The
    comparator's offset adds to its own input, so swapping the inputs
    inverts vd but not the offset. An exact tie decides low.
    """

    def __init__(self, code_table_ps, offset_mv, duty, tau_ns,
                 period_ps=PERIOD_PS, vdd=VDD):
        # A corrector measured at a corner may not be monotonic, and the
        # search still runs on it. Only the balance needs a rising table.
        self.table = check_table(code_table_ps, rising=False)
        if not 0.0 < duty < 1.0:
            raise ValueError(f"duty must lie between 0 and 1, not {duty!r}")
        if not tau_ns > 0.0:
            raise ValueError(f"filter tau must be positive, not {tau_ns!r}")
        if not math.isfinite(offset_mv):
            raise ValueError("comparator offset must be finite")
        self.offset_mv = float(offset_mv)
        self.duty = float(duty)
        self.tau_ns = float(tau_ns)
        self.period_ps = float(period_ps)
        self.vdd = float(vdd)
        self.input_error_ps = (self.duty - 0.5) * self.period_ps
        self.code = None
        self.time_ns = 0.0
        self.start_mv = 0.0

    # Static levels
    @property
    def mv_per_ps(self):
        return 2.0 * self.vdd / self.period_ps * 1e3

    def error_ps(self, code):
        return self.input_error_ps + self.table[self._code(code)]

    def settled_mv(self, code):
        return self.mv_per_ps * self.error_ps(code)

    # Filter lag
    def start(self, code, time_ns=0.0):
        """Filters settled at a code, as after a long wait."""
        self.code = self._code(code)
        self.time_ns = float(time_ns)
        self.start_mv = self.settled_mv(self.code)

    def set_code(self, code, time_ns):
        if self.code is None:
            raise RuntimeError("detector not started")
        self.start_mv = self.vdiff_mv(time_ns)
        self.time_ns = float(time_ns)
        self.code = self._code(code)

    def vdiff_mv(self, time_ns):
        if self.code is None:
            raise RuntimeError("detector not started")
        elapsed = float(time_ns) - self.time_ns
        if elapsed < 0:
            raise ValueError(f"time ran backwards, {time_ns} ns before {self.time_ns} ns")
        target = self.settled_mv(self.code)
        return target + (self.start_mv - target) * math.exp(-elapsed / self.tau_ns)

    def decide(self, time_ns, swap):
        difference = self.vdiff_mv(time_ns)
        seen = -difference if swap else difference
        return 1 if seen + self.offset_mv > 0.0 else 0

    # Settled answers of a search
    def above(self, code, swap):
        """True when the code sits above the balance that this pass sees."""
        decision = 1 if ((-1 if swap else 1) * self.settled_mv(code) + self.offset_mv) > 0.0 else 0
        return bool(decision ^ int(bool(swap)))

    def flip_code(self, swap, margin_mv=0.0):
        """Floor of the balance point of one pass, and whether it is bracketed.

        A margin moves the comparator's threshold, as a filter that has not
        quite settled would.
        """
        saved = self.offset_mv
        self.offset_mv = saved + margin_mv
        try:
            below = [code for code in range(CODES) if not self.above(code, swap)]
        finally:
            self.offset_mv = saved
        if not below:
            return 0, False
        code = max(below)
        return code, code < CODES - 1

    def flip_codes(self, swap, margin_mv):
        """Every flip code that a threshold within the margin can give."""
        return sorted({self.flip_code(swap, -margin_mv)[0], self.flip_code(swap, margin_mv)[0]})

    def residual_mv(self, wait_ns):
        """Largest filter error left after a wait, for a jump across the table."""
        span = self.mv_per_ps * (self.table[-1] - self.table[0])
        return span * math.exp(-wait_ns / self.tau_ns)

    def balance(self):
        """Code position where the high-time error is zero, interpolated."""
        check_table(self.table)
        need = -self.input_error_ps
        if need < self.table[0] or need > self.table[-1]:
            return None
        return float(np.interp(need, self.table, np.arange(CODES)))

    def within_one_step(self, code):
        position = self.balance()
        return position is not None and abs(int(code) - position) <= 1.0

    def kept_code(self):
        """Rounded-up mean of both flip codes, as the search keeps it."""
        straight, _ = self.flip_code(False)
        swapped, _ = self.flip_code(True)
        return (straight + swapped + 1) // 2

    def _code(self, code):
        code = int(code)
        if not 0 <= code < CODES:
            raise ValueError(f"DCC code must be 0 to {CODES - 1}, not {code}")
        return code
