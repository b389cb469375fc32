# ==============================================================================
# make_cases.py  Writes the pad measurement test inputs of this folder
# ==============================================================================

from pathlib import Path

import numpy as np

FOLDER = Path(__file__).resolve().parent
HEADER = "# Written by make_cases.py in this folder, do not edit\n"


def write(name, rows, header=True):
    text = "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows)
    (FOLDER / name).write_text((HEADER if header else "") + text)


# Good files
t = np.arange(0, 1.001e-9, 10e-12)
write("two_vectors.txt", zip(t, 2 * t / 1e-9, t, -2 * t / 1e-9))

frequency = np.logspace(7, np.log10(1.25e9), 81)
impedance = 100.0 / (1 + 2j * np.pi * frequency * 100.0 * 1e-12)
write("zdiff_rc.txt", zip(frequency, impedance.real, frequency, impedance.imag))

corners = []
for period in range(15):
    start = period * 4e-9
    corners += [(start + 5e-12, -10e-3), (start + 2e-9 - 5e-12, -10e-3),
                (start + 2e-9 + 5e-12, 0.0), (start + 4e-9 - 5e-12, 0.0)]
write("supply_square.txt", [(0.0, -5e-3)] + corners)

# Three groups of 2, 3 and 5 mA mean, the supply carrying their sum
edges = [0.0]
for period in range(15):
    start = period * 4e-9
    edges += [start + offset for offset in (5e-12, 1e-9 - 5e-12, 1e-9 + 5e-12, 2e-9 - 5e-12,
                                            2e-9 + 5e-12, 4e-9 - 5e-12)]
edges = np.array(edges)
phase = np.where(edges > 0, edges % 4e-9, 2e-9)
steady = np.full(edges.size, 2e-3)
half = np.where(phase < 2e-9, 6e-3, 0.0)
quarter = np.where(phase < 1e-9, 20e-3, 0.0)
currents = [-(steady + half + quarter), steady, half, quarter]
group_rows = [[value for current in currents for value in (edges[row], current[row])]
              for row in range(edges.size)]
write("supply_groups.txt", group_rows)

# Broken files
rows = list(zip(t[:20], t[:20] * 1e9, t[:20], -t[:20] * 1e9))
(FOLDER / "empty.txt").write_text("")
write("one_row.txt", rows[:1])
write("three_columns.txt", [row[:3] for row in rows])
nan = [list(row) for row in rows]
nan[5][3] = float("nan")
write("not_a_number.txt", nan)
backwards = list(rows)
backwards[7], backwards[8] = backwards[8], backwards[7]
write("time_backwards.txt", backwards)
write("supply_groups_missing.txt", [row[:6] for row in group_rows])
write("time_columns_differ.txt", [(a, b, c * 1.5, d) for a, b, c, d in rows])
good = HEADER + "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows)
lines = good.splitlines(keepends=True)
lines[9] = " 8.000000000e-11 8.0e-02 8.000000000e-11 -8.0e-0l\n"
(FOLDER / "garbled_line.txt").write_text("".join(lines))
