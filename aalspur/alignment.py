# ==============================================================================
# alignment.py  Emphasis arrival against the main pad crossing
# ==============================================================================

from typing import NamedTuple

import numpy as np

from aalspur import pad

UI           = 400e-12
SETTLE_SPAN  = 2
QUIET_SHARE  = 0.25


class AlignmentError(ValueError):
    pass


class Alignment(NamedTuple):
    rising: bool
    before: float
    after: float
    main: float
    arrival: float
    offset: float
    peak: float


# ------------------------------------------------------------------------------
# One data edge
# ------------------------------------------------------------------------------

def align(t, reference, boosted, data_edge, run_ui, ui=UI):
    """Emphasis arrival at the pads against the main crossing of one data edge.

    reference is the differential pad voltage of a copy at pe_cur 0 and boosted
    that of a copy at pe_cur 3 fed the same bits, so their difference is the
    emphasis pulse alone. The main crossing lies midway between the settled
    levels before and after the edge. At pe_cur 3 the emphasis current equals
    the main current, so its full height at the pads is half the main step, and
    the pulse arrives where it reaches half of that. run_ui is the length of the
    run that the edge starts, in UI.
    """
    t, reference, boosted = pad.checked(t, reference, boosted)
    if not t[0] < data_edge < t[-1]:
        raise AlignmentError(f"data edge at {data_edge * 1e9:.3f} ns lies outside the run")
    if run_ui < SETTLE_SPAN + 2:
        raise AlignmentError(f"a run of {run_ui} UI is too short to settle")

    # Settled main levels
    # The pads follow the data edge only after the path's delay, so the level
    # before it is read over the UIs that end at the data edge itself.
    before, _ = pad.settled_level(t, reference, data_edge, ui, SETTLE_SPAN)
    after, _ = pad.settled_level(t, reference, data_edge + (run_ui - 0.5) * ui, ui, SETTLE_SPAN)
    if before * after >= 0:
        raise AlignmentError(f"no main transition at {data_edge * 1e9:.3f} ns "
                             f"({before * 1e3:.1f} mV before, {after * 1e3:.1f} mV after)")
    rising = after > before
    main = pad.crossing(t, reference, data_edge, rising, threshold=0.5 * (before + after))

    # Emphasis pulse in the direction of the edge
    sign = 1.0 if rising else -1.0
    pulse = sign * (boosted - reference)
    height = 0.5 * abs(after - before)
    start = float(np.interp(data_edge, t, pulse))
    if abs(start) >= QUIET_SHARE * height:
        raise AlignmentError(f"emphasis pulse reads {start * 1e3:.1f} mV at the data edge, "
                             f"{QUIET_SHARE * height * 1e3:.1f} mV allowed")
    arrival = pad.crossing(t, pulse, data_edge, rising=True, threshold=0.5 * height)
    inside = (t >= data_edge) & (t <= data_edge + run_ui * ui)
    peak = float(pulse[inside].max())
    return Alignment(rising, before, after, main, arrival, arrival - main, peak)
