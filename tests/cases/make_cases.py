# ==============================================================================
# make_cases.py  Writes the measurement test inputs of this folder
# ==============================================================================

import sys
from pathlib import Path
import numpy as np
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from test_measure import trapezoid, PRBS7
cases = Path(__file__).resolve().parent
bits = np.roll(np.tile(PRBS7, 3), -5)[:300]
rising = np.r_[False, (bits[1:] == 1) & (bits[:-1] == 0)]
t, v = trapezoid(0.15 * (2.0 * bits - 1), edge=30e-12, offsets=np.where(rising, 20e-12, 0.0))
def write(name, t, v):
    with open(cases / name, "w") as handle:
        for a, b in zip(t, v):
            handle.write(f" {a:.15e}  {b:.15e}\n")
write("prbs7_rise_late.txt", t, v)
write("prbs7_inverted.txt", t, -v)
(cases / "empty.txt").write_text("")
(cases / "one_column.txt").write_text("".join(f" {a:.6e}\n" for a in t[:20]))
(cases / "three_columns.txt").write_text("".join(f" {a:.6e}  {b:.6e}  {b:.6e}\n" for a, b in zip(t[:20], v[:20])))
good = [f" {a:.6e}  {b:.6e}\n" for a, b in zip(t[:20], v[:20])]
garbled = list(good); garbled[11] = " 1.600000e-09  1.5e-0l\n"
(cases / "garbled_line.txt").write_text("".join(garbled))
backwards = list(good); backwards[7], backwards[8] = backwards[8], backwards[7]
(cases / "time_backwards.txt").write_text("".join(backwards))
nan = list(good); nan[5] = " 4.000000e-10  nan\n"
(cases / "not_a_number.txt").write_text("".join(nan))
repeated = list(good); repeated[8] = repeated[7]
(cases / "time_repeated.txt").write_text("".join(repeated))
