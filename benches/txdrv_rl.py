# ==============================================================================
# txdrv_rl.py  Return loss of the output stage from its port runs
# ==============================================================================

import os
import sys
from pathlib import Path

from aalspur import pad

REFERENCE = 100.0
SOURCE    = 1.0
BAND      = (10e6, 1.25e9)
STATES    = ("one", "zero")


class RunError(RuntimeError):
    pass


def state_loss(folder, state):
    """Worst return loss of one steady bit over the band, its frequency and |Z| at the bottom."""
    frequency, voltage = pad.read_impedance(Path(folder) / f"port_{state}.txt")
    impedance = pad.port_impedance(voltage, SOURCE, REFERENCE)
    return pad.worst_return_loss(frequency, impedance, BAND, REFERENCE)


def figures(folder):
    """Figures of a run folder, the weaker of both steady bits taken."""
    found = {state: state_loss(folder, state) for state in STATES}
    worst = min(STATES, key=lambda state: found[state][0])
    loss, frequency, _ = found[worst]
    lines = [f"return_loss_db = {loss:.2f}",
             f"return_loss_worst_ghz = {frequency / 1e9:.3f}"]
    lines += [f"return_loss_{state}_db = {found[state][0]:.2f}" for state in STATES]
    lines += [f"zdiff_low_{state}_ohm = {found[state][2]:.1f}" for state in STATES]
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RunError("SIGNOFF_DIR is unset, so there is no run to read")
    print("\n".join(figures(folder)))


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
