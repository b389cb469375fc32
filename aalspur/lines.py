# ==============================================================================
# lines.py  Delay-line bias currents and their delay fit
# ==============================================================================

import re
from dataclasses import dataclass

import numpy as np

CODES = 4


class LineError(ValueError):
    pass


@dataclass
class LineFit:
    fixed: float       # delay that no current moves, s
    term: float        # delay times current, s*A
    rms: float         # residual over the codes, s
    worst: float       # largest residual magnitude, s


# ------------------------------------------------------------------------------
# Code currents from the netlist
# ------------------------------------------------------------------------------

def _subcircuit(text, name):
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b", text, re.M | re.S | re.I)
    if not match:
        raise LineError(f"netlist holds no subcircuit {name}")
    return match.group(0)


def _multiplier(body, device, name):
    lines = [line for line in body.splitlines() if line.split() and line.split()[0] == device]
    if len(lines) != 1:
        raise LineError(f"{name} holds {len(lines)} devices {device}, one expected")
    match = re.search(r"\bm=(\d+)\b", lines[0].split(";")[0])
    if not match:
        raise LineError(f"{name} device {device} has no multiplier")
    return int(match.group(1))


def leg_currents(netlist, name, reference):
    """Bias current of each code's leg, A: the reference mirrored by leg m over diode m."""
    body = _subcircuit(netlist, name)
    diode = _multiplier(body, "xdiode", name)
    return [reference * _multiplier(body, f"xleg{code}", name) / diode for code in range(CODES)]


# ------------------------------------------------------------------------------
# Fit of delay = fixed + term / current
# ------------------------------------------------------------------------------

def fit(delays, currents):
    """Least-squares fixed part and current term of a line over its codes."""
    delays = np.asarray(delays, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if delays.shape != (CODES,) or currents.shape != (CODES,):
        raise LineError(f"fit takes {CODES} delays and {CODES} currents")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(currents))):
        raise LineError("delays and currents must be finite")
    if np.any(currents <= 0):
        raise LineError("currents must be positive")
    inverse = 1.0 / currents
    if np.ptp(inverse) <= 1e-9 * inverse.max():
        raise LineError("every code has the same current, so no term can be fitted")

    matrix = np.column_stack([np.ones(CODES), inverse])
    (fixed, term), *_ = np.linalg.lstsq(matrix, delays, rcond=None)
    residual = delays - matrix @ np.array([fixed, term])
    return LineFit(float(fixed), float(term), float(np.sqrt(np.mean(residual ** 2))),
                   float(np.abs(residual).max()))
