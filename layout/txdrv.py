# ==============================================================================
# txdrv.py  Layout of the output stage (circuits/txdrv.spice)
# ==============================================================================
#
# Run:  klayout -zz -r layout/txdrv.py -rd out=build/gds/txdrv.gds
#
# Places the kit's PCells (library SG13_dev) at coordinates of its own and draws
# the wires, vias, taps and labels of this block. All lengths are in um. The
# block is symmetric about x = 0, with the supply at the top, ground at the
# bottom and the pads' bus across the middle:
#
#   vdd bus, decoupling and hold capacitors over the P tail array
#   P tail array: bias diode, main, 1 mA and 2 mA tails, common centroid
#   P channel: switch gate lines (Metal2), tail buses (Metal4)
#   P switches: emphasis and main, txp side left, txn side right
#   band: pads' bus (TopMetal1), back-termination, sense resistors, replica
#   N switches, N channel, N tail array with trim, capacitors above it
#   vss bus
#
# Wire widths follow the kit's current densities (process specification,
# section "Maximum Current Densities", given for 105 C), taken at half their
# value for 125 C: Metal2 to Metal5 1 mA/um, Via1 to Via4 0.2 mA a cut,
# TopMetal1 7.5 mA/um, TopVia1 0.7 mA a cut, contacts 0.15 mA.

import pya

OUT = globals().get("out", "build/gds/txdrv.gds")

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("txdrv")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "NWell": (31, 0), "M1": (8, 0), "V1": (19, 0), "M2": (10, 0),
    "V2": (29, 0), "M3": (30, 0), "V3": (49, 0), "M4": (50, 0),
    "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0),
}
LI = {k: ly.layer(*v) for k, v in LAYERS.items()}
PIN = {k: ly.layer(LAYERS[k][0], 2) for k in ("M1", "M2", "M3", "M4", "M5", "TM1")}

METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
# cut, cut size, cut space, enclosure by the metal below and above
CUTS = [("V1", 0.19, 0.29, 0.05, 0.05), ("V2", 0.19, 0.29, 0.05, 0.05),
        ("V3", 0.19, 0.29, 0.05, 0.05), ("V4", 0.19, 0.29, 0.05, 0.05),
        ("TV1", 0.42, 0.42, 0.10, 0.42)]


def nm(v):
    """um to database units on the 5 nm grid."""
    return int(round(v * 200.0)) * 5


def rect(layer, x1, y1, x2, y2):
    top.shapes(LI[layer]).insert(pya.Box(nm(min(x1, x2)), nm(min(y1, y2)),
                                         nm(max(x1, x2)), nm(max(y1, y2))))


def cuts(level, x1, y1, x2, y2):
    """An array of cuts between METALS[level] and METALS[level + 1] in the
    region (x1, y1)-(x2, y2), with each metal drawn around it at its
    enclosure. Returns the number of cuts."""
    name, size, space, enc_lo, enc_hi = CUTS[level]
    x1, x2 = min(x1, x2), max(x1, x2)
    y1, y2 = min(y1, y2), max(y1, y2)
    nx = max(1, int((x2 - x1 + space) // (size + space)))
    ny = max(1, int((y2 - y1 + space) // (size + space)))
    wx = nx * size + (nx - 1) * space
    wy = ny * size + (ny - 1) * space
    cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
    ax, ay = cx - wx / 2, cy - wy / 2
    for i in range(nx):
        for j in range(ny):
            x = ax + i * (size + space)
            y = ay + j * (size + space)
            rect(name, x, y, x + size, y + size)
    rect(METALS[level], ax - enc_lo, ay - enc_lo, ax + wx + enc_lo, ay + wy + enc_lo)
    rect(METALS[level + 1], ax - enc_hi, ay - enc_hi, ax + wx + enc_hi, ay + wy + enc_hi)
    return nx * ny


def stack(lo, hi, x1, y1, x2, y2):
    """Cuts from metal lo up to metal hi (names) over one region."""
    for level in range(METALS.index(lo), METALS.index(hi)):
        cuts(level, x1, y1, x2, y2)


def label(layer, text, x1, y1, x2, y2):
    """A port: pin shape and text on the metal's pin purpose, top cell."""
    top.shapes(PIN[layer]).insert(pya.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
    top.shapes(PIN[layer]).insert(pya.Text(text, pya.Trans(nm((x1 + x2) / 2), nm((y1 + y2) / 2))))


def pcell(name, x, y, rot=0, **params):
    cell = ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(rot, False, nm(x), nm(y))))
    return cell


# ------------------------------------------------------------------------------
# MOS device with its own gate strap
# ------------------------------------------------------------------------------

class Mos:
    """One sg13_lv device from the PCell, fingers vertical, drawn at (x, y) =
    the lower left corner of its active area. The PCell leaves the gate
    fingers apart, so each device gets a poly bar with contacts and a Metal1
    bar, above (gate='top') or below its active area."""

    def __init__(self, kind, w, l, ng, x, y, gate="top"):
        self.kind, self.w, self.l, self.ng = kind, w, l, ng
        self.x, self.y = x, y
        self.wf = round(w / ng, 4)                    # finger width
        # strip to strip, as the PCell draws it
        self.pitch = 0.51 if l < 0.5 else round(l + 0.38, 3)
        pcell(kind, x, y, w="%gu" % w, l="%gu" % l, ng=ng)
        self.width = ng * self.pitch + 0.30
        # strip centres: 0.15 from the active edge, one per finger boundary
        self.strips = [x + 0.15 + k * self.pitch for k in range(ng + 1)]
        self.polys = [(x + 0.34 + k * self.pitch, x + 0.34 + k * self.pitch + l)
                      for k in range(ng)]
        self.top = y + self.wf
        # widen each strip to 0.21 so that Via1 fits on it
        for sx in self.strips:
            rect("M1", sx - 0.105, y, sx + 0.105, self.top)
        p0, p1 = self.polys[0][0], self.polys[-1][1]
        if p1 - p0 < 0.4:
            # one narrow finger: the bar is a 0.4 um landing for its contact
            c = (p0 + p1) / 2
            p0, p1 = c - 0.2, c + 0.2
        else:
            # the bar runs 0.1 um past the outer fingers to enclose their contacts
            p0, p1 = p0 - 0.1, p1 + 0.1
        if gate == "top":
            gy = self.top + 0.18
            rect("GatPoly", p0, gy, p1, gy + 0.34)
            self.gate_m1 = (p0, gy + 0.04, p1, gy + 0.30)
            cy = gy + 0.09
        else:
            gy = y - 0.18
            rect("GatPoly", p0, gy - 0.34, p1, gy)
            self.gate_m1 = (p0, gy - 0.30, p1, gy - 0.04)
            cy = gy - 0.25
        # one contact over each narrow finger (0.35 apart at 0.51 pitch), two
        # over each 1 um finger
        for (a, b) in self.polys:
            c = (a + b) / 2
            for xc in ([c - 0.18, c + 0.18] if b - a >= 0.9 else [c]):
                rect("Cont", xc - 0.08, cy, xc + 0.08, cy + 0.16)
        rect("M1", *self.gate_m1)

    def gate_to(self, line_y):
        """Metal1 jog at the device's centre from its gate bar to a 0.3 um
        Metal2 gate line whose lower edge is line_y, with Via1 onto the line."""
        xc = self.centre()
        if line_y > self.gate_m1[1]:
            rect("M1", xc - 0.15, self.gate_m1[1], xc + 0.15, line_y + 0.3)
        else:
            rect("M1", xc - 0.15, line_y, xc + 0.15, self.gate_m1[3])
        cuts(0, xc - 0.095, line_y + 0.055, xc + 0.095, line_y + 0.245)

    def strap(self, strips, y1, y2):
        """Via1 from the listed strips (indices) to Metal2 over y1..y2 (device
        coordinates), and the Metal2 strap across the device."""
        for k in strips:
            sx = self.strips[k]
            cuts(0, sx - 0.095, self.y + y1 + 0.05, sx + 0.095, self.y + y2 - 0.05)
        rect("M2", self.strips[min(strips)] - 0.105, self.y + y1,
             self.strips[max(strips)] + 0.105, self.y + y2)

    def outer(self):
        return list(range(0, self.ng + 1, 2))

    def inner(self):
        return list(range(1, self.ng + 1, 2))

    def centre(self):
        return (self.strips[0] + self.strips[-1]) / 2



# ------------------------------------------------------------------------------
# Tail arrays
# ------------------------------------------------------------------------------

# Each polarity's bias diode (D), main tail (M), 1 mA tail (A) and 2 mA tail
# (B) are 50 uA units in one array, because the diode feeds all three: pairs of
# units placed point-symmetric about the array's centre, the diode nearest the
# centre and the others spread evenly over the distance from it. The N array
# also holds the CMFB trim device (T) at its centre. A ring of dummy units (X,
# every terminal on the supply) keeps every unit's surroundings alike.
#
# Over each row of units run five Metal2 straps, one a net: supply (S), diode
# (D), main (M), 1 mA (A), 2 mA (B); each unit drops vias only onto its own.
# The straps run out to Metal3 columns on both sides, so each tail node is fed
# from both ends. Sources are also tied by a Metal3 mesh over every column of
# units, so no unit's source sits more than a fraction of a mV from the
# diode's: the Kelvin connection of the plan (1 mV of source drop is about
# 2 % of tail current at L = 1 um). A tap line above every row keeps each
# unit within the kit's 20 um latch-up distance.

# Strap heights in each unit row (from the bottom of its active area). The pad
# sees a tail node through the switch that is on, so the tail straps (M, A,
# B) are kept narrow, 0.8 um or more from their neighbours, and run only as
# far as their own columns: at 0.4 um spacing the first drawing gave each tail
# node about 0.7 pF and the pads 12.3 dB of return loss at the fast corner.
# Each strap carries less than 0.45 mA, under 0.4 um of Metal2.
STRAPS = {
    "P": [("S", 0.3, 1.3), ("D", 1.7, 2.0), ("M", 3.0, 3.4), ("A", 4.4, 4.7), ("B", 5.8, 6.2)],
    "N": [("S", 0.3, 1.0), ("D", 1.4, 1.7), ("M", 2.5, 2.9), ("A", 3.7, 4.0), ("B", 4.9, 5.3)],
}
UNIT_PITCH = 6.6


def centroid(rows, cols, counts, centre=None):
    """Point-symmetric placement of unit types on a rows x cols grid. counts
    maps type to number; pairs go out from the centre in order of distance,
    the diode first, the rest interleaved in proportion, and an odd type
    shares the outermost pair with a dummy X."""
    cr, cc = (rows - 1) / 2, (cols - 1) / 2
    grid = {}
    if centre:
        grid[(int(cr), int(cc))] = centre
    pairs, seen = [], set(grid)
    cells = sorted(((r, c) for r in range(rows) for c in range(cols)),
                   key=lambda p: ((p[0] - cr) ** 2 + (p[1] - cc) ** 2, p[0], p[1]))
    for (r, c) in cells:
        if (r, c) in seen:
            continue
        mate = (rows - 1 - r, cols - 1 - c)
        seen.update([(r, c), mate])
        pairs.append(((r, c), mate))
    left = dict(counts)
    order = [("D", "D")] * (left.pop("D") // 2)
    odd = [t for t in left if t != "X" and left[t] % 2]
    spread = {t: n // 2 for t, n in left.items() if t != "X"}
    total = sum(spread.values())
    done = {t: 0 for t in spread}
    for k in range(total):
        # the type furthest behind its share goes next
        t = max(spread, key=lambda t: (spread[t] * (k + 1) / total - done[t], spread[t]))
        done[t] += 1
        order.append((t, t))
    order += [(t, "X") for t in odd]
    order += [("X", "X")] * (len(pairs) - len(order))
    for (a, b), (ta, tb) in zip(pairs, order):
        grid[a], grid[b] = ta, tb
    return grid


def ring_contacts(x1, y1, x2, y2):
    """Contacts along a tap line, 0.36 pitch, centred in it."""
    horizontal = (x2 - x1) >= (y2 - y1)
    length = (x2 - x1) if horizontal else (y2 - y1)
    n = int((length - 0.3 - 0.16) // 0.36) + 1
    start = ((x1 if horizontal else y1) + (x2 if horizontal else y2)) / 2 - ((n - 1) * 0.36 + 0.16) / 2
    for i in range(n):
        if horizontal:
            cx, cy = start + i * 0.36, (y1 + y2) / 2 - 0.08
        else:
            cx, cy = (x1 + x2) / 2 - 0.08, start + i * 0.36
        rect("Cont", cx, cy, cx + 0.16, cy + 0.16)


def tap(kind, x1, y1, x2, y2):
    """A tap line: Activ, contacts and Metal1; p+ on the substrate (kind 'p',
    in pSD) or n+ in a well (kind 'n')."""
    rect("Activ", x1, y1, x2, y2)
    rect("M1", x1, y1, x2, y2)
    if kind == "p":
        rect("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    ring_contacts(x1, y1, x2, y2)


class TailArray:
    """columns: [(net, width, gap before it)] from the array outward, the same
    on both sides."""

    def __init__(self, side, x0, y0, columns):
        self.side = side
        if side == "P":
            kind, wf, rows, cols = "pmos", 8.0, 7, 18
            counts = {"D": 2, "M": 60, "A": 21, "B": 42, "X": 1}
            self.nets = {"S": "vdd", "D": "ibp_tx", "M": "tail_mp", "A": "tail_ep0", "B": "tail_ep1"}
            self.gates = ["ibp_tx", "bias_ep0", "bias_ep1"]
            grid, wmax = centroid(rows, cols, counts), 8.0
        else:
            kind, wf, rows, cols = "nmos", 6.0, 7, 17
            counts = {"D": 2, "M": 50, "A": 21, "B": 42, "X": 3}
            self.nets = {"S": "vss", "D": "ibn_tx", "M": "tail_mn", "A": "tail_en0", "B": "tail_en1"}
            self.gates = ["ibn_tx", "bias_en0", "bias_en1", "vcmfb"]
            grid, wmax = centroid(rows, cols, counts, centre="T"), 6.7
        self.grid = grid
        straps = STRAPS[side]
        gate_of = {"D": 0, "M": 0, "A": 1, "B": 2, "T": 3}
        strap_of = {"D": "D", "M": "M", "A": "A", "B": "B", "T": "M"}
        self.rows, self.cols = rows + 2, cols + 2       # with the dummy ring
        self.line_y = [wmax + 0.9 + 0.7 * k for k in range(len(self.gates))]
        self.tap_y = wmax + 0.9 + 0.7 * len(self.gates) + 0.1
        self.pitch_y = self.tap_y + 0.4 + 0.9
        self.x0, self.y0 = x0, y0
        self.x1 = x0 + (self.cols - 1) * UNIT_PITCH + 5.82
        self.y1 = y0 + (self.rows - 1) * self.pitch_y + self.tap_y + 0.4
        self.mesh = [x0 + c * UNIT_PITCH + 2.91 for c in range(self.cols)]

        # columns on both sides
        self.col = {}
        xl, xr = x0 - 1.2, self.x1 + 1.2
        for net, width, gap in columns:
            xl -= gap
            xr += gap
            self.col[net] = [(xl - width, xl), (xr, xr + width)]
            xl -= width
            xr += width
        self.xl, self.xr = xl, xr

        for r in range(self.rows):
            yb = y0 + r * self.pitch_y
            for c in range(self.cols):
                xb = x0 + c * UNIT_PITCH
                inner = 0 < r < self.rows - 1 and 0 < c < self.cols - 1
                t = grid[(r - 1, c - 1)] if inner else "X"
                m = Mos(kind, 26.8 if t == "T" else 4 * wf, 1, 4, xb, yb)
                s_y = straps[0][1:]
                if t == "X":
                    m.strap(range(5), *s_y)
                    s0 = m.strips[0]
                    rect("M1", s0 - 0.105, m.top - 0.3, m.polys[0][0] + 0.06, m.gate_m1[3])
                    continue
                m.strap(m.outer(), *s_y)
                m.strap(m.inner(), *dict((k, (a, b)) for k, a, b in straps)[strap_of[t]])
                # gate: Metal1 jog from the bar up to the unit's gate line
                m.gate_to(yb + self.line_y[gate_of[t]])
            # straps and gate lines out to the columns, vias onto own column
            lines = [(self.nets[k], yb + a, yb + b) for k, a, b in straps]
            lines += [(g, yb + self.line_y[i], yb + self.line_y[i] + 0.3)
                      for i, g in enumerate(self.gates)]
            for net, a, b in lines:
                (l1, l2), (r1, r2) = self.col[net]
                rect("M2", l1, a, r2, b)
                for (c1, c2) in self.col[net]:
                    cuts(1, c1 + 0.05, a + 0.05, c2 - 0.05, b - 0.05)
            # supply mesh onto the S strap
            for xc in self.mesh:
                cuts(1, xc - 0.4, yb + straps[0][1] + 0.05, xc + 0.4, yb + straps[0][2] - 0.05)
            # tap line above the row, tied to the mesh and to the guard ring
            ty = yb + self.tap_y
            tap("p" if side == "N" else "n", x0 - 1.0, ty, self.x1 + 1.0, ty + 0.4)
            for xc in self.mesh:
                cuts(0, xc - 0.4, ty + 0.105, xc + 0.4, ty + 0.295)
                cuts(1, xc - 0.4, ty + 0.105, xc + 0.4, ty + 0.295)
        for xc in self.mesh:
            rect("M3", xc - 0.5, y0, xc + 0.5, self.y1)
        # guard ring round the array, tied to the supply where each row's S
        # strap crosses its sides
        kind = "p" if side == "N" else "n"
        r1, r2 = y0 - 1.6, self.y1 + 1.2
        tap(kind, x0 - 1.6, r1, self.x1 + 1.6, r1 + 0.6)
        tap(kind, x0 - 1.6, r2 - 0.6, self.x1 + 1.6, r2)
        tap(kind, x0 - 1.6, r1 + 0.6, x0 - 1.0, r2 - 0.6)
        tap(kind, self.x1 + 1.0, r1 + 0.6, self.x1 + 1.6, r2 - 0.6)
        for r in range(self.rows):
            yb = y0 + r * self.pitch_y
            a, b = straps[0][1:]
            for xa in (x0 - 1.6, self.x1 + 1.0):
                cuts(0, xa + 0.05, yb + a + 0.05, xa + 0.55, yb + b - 0.05)
        if side == "P":
            rect("NWell", x0 - 2.0, y0 - 2.0, self.x1 + 2.0, self.y1 + 1.6)

    def column(self, net, ylo, yhi, sides=(0, 1)):
        """Draw a net's Metal3 column from ylo to yhi on the given sides."""
        for s in sides:
            c1, c2 = self.col[net][s]
            rect("M3", c1, ylo, c2, yhi)


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# P tail array above the P channel; its columns from the array outward
pa = TailArray("P", -65.61, 28.5, [
    ("tail_mp", 2.0, 0.6), ("tail_ep1", 1.5, 0.6), ("tail_ep0", 1.0, 0.6),
    ("ibp_tx", 0.6, 0.6), ("bias_ep0", 0.6, 0.6), ("bias_ep1", 0.6, 0.6),
    ("vdd", 3.0, 0.6)])
# N tail array below the N channel; the gate columns that run up to the band
# sit beyond the P array's, so the two sets never meet
na = TailArray("N", -62.31, -134.9, [
    ("tail_mn", 2.0, 0.6), ("tail_en1", 1.5, 0.6), ("tail_en0", 1.0, 0.6),
    ("vcmfb", 0.6, 0.6), ("ibn_tx", 0.6, 10.8), ("bias_en0", 0.6, 0.6),
    ("bias_en1", 0.6, 0.6), ("vss", 3.0, 0.6)])


# Left columns that run on from the P array down to the band's logic, and
# from the N array up to it
P_TO_BAND = ["ibp_tx", "bias_ep0", "bias_ep1"]
N_TO_BAND = ["ibn_tx", "bias_en0", "bias_en1"]
for net in ["tail_mp", "tail_ep1", "tail_ep0"]:
    pa.column(net, 19.0, pa.y1)
for net in P_TO_BAND:
    pa.column(net, pa.y0, pa.y1, (1,))
    pa.column(net, -14.7, pa.y1, (0,))
pa.column("vdd", 1.2, 141.6)
for net in ["tail_mn", "tail_en1", "tail_en0"]:
    na.column(net, na.y0, -20.4)
na.column("vcmfb", na.y0, na.y1)
for net in N_TO_BAND:
    na.column(net, na.y0, na.y1, (1,))
    na.column(net, na.y0, 5.8, (0,))
na.column("vss", -138.0, 7.6)

# supply buses: Metal3 joining mesh and columns, up to TopMetal1 for the port
rect("M3", pa.xl, 139.6, pa.xr, 141.6)
for xc in pa.mesh:
    rect("M3", xc - 0.5, pa.y1, xc + 0.5, 139.6)
rect("TM1", pa.xl, 139.2, pa.xr, 146.0)
rect("M3", na.xl, -138.0, na.xr, -136.0)
rect("M5", na.xl, -138.0, na.xr, -136.0)
for xc in na.mesh:
    rect("M3", xc - 0.5, -136.0, xc + 0.5, na.y0)
rect("TM1", na.xl, -142.5, na.xr, -135.7)
for k in range(16):
    x = pa.xl + 1.0 + k * 10.0
    if x + 4.0 < pa.xr:
        stack("M3", "TM1", x, 139.8, x + 4.0, 141.4)
for k in range(18):
    x = na.xl + 1.0 + k * 10.0
    if x + 4.0 < na.xr:
        stack("M3", "TM1", x, -137.8, x + 4.0, -136.2)

# ------------------------------------------------------------------------------
# Switch rows and their channels
# ------------------------------------------------------------------------------

# The P switches sit above the pads' bus with their gates on top, the N
# switches below it with their gates underneath; tail node above (P) or below
# (N) each row, drain straps on the side of the bus. txp's switches lie left
# of the axis, txn's right, each bridge in the same order outward from the
# axis, so the two pads see the same wiring. The steering dummies and the hold
# switches sit at the row ends, away from the pads.

P_ROW_Y = 8.8            # bottom of the P switches' active area
N_ROW_TOP = -8.8         # top of the N switches' active area
P_LINES = ["gpp", "gpn", "g_pp", "g_pn", "steer_p"]
N_LINES = ["gnp", "gnn", "g_np", "g_nn", "steer_n", "pe0", "pe1"]
P_LINE_Y = {n: 15.0 + 0.7 * k for k, n in enumerate(P_LINES)}            # bottom edges
N_LINE_Y = {n: -15.3 - 0.7 * k for k, n in enumerate(N_LINES)}
P_BUS = {"tail_mp": (19.0, 22.0), "tail_ep1": (22.6, 24.6), "tail_ep0": (25.2, 26.4)}
N_BUS = {"tail_mn": (-23.4, -20.4), "tail_en1": (-26.0, -24.0), "tail_en0": (-27.8, -26.6)}
for net, (a, b) in P_BUS.items():
    rect("M4", pa.col["tail_ep0"][0][0], a, pa.col["tail_ep0"][1][1], b)
    for (c1, c2) in pa.col[net]:
        cuts(2, c1 + 0.05, a + 0.05, c2 - 0.05, b - 0.05)
for net, (a, b) in N_BUS.items():
    rect("M4", na.col["tail_en0"][0][0], a, na.col["tail_en0"][1][1], b)
    for (c1, c2) in na.col[net]:
        cuts(2, c1 + 0.05, a + 0.05, c2 - 0.05, b - 0.05)
for net, y in P_LINE_Y.items():
    rect("M2", -40.0, y, 56.0, y + 0.3)
    label("M2", net, -40.0, y, -39.0, y + 0.3)
for net, y in N_LINE_Y.items():
    rect("M2", -45.0, y, 46.0, y + 0.3)
    if net not in ("pe0", "pe1"):          # labelled where the logic joins them
        label("M2", net, -45.0, y, -44.0, y + 0.3)

# name, kind, width, fingers, left edge, gate, outer strips (tail), inner strips
P_ROW = [
    ("emph1_pp", 80, 16, -29.78, "g_pp", "tail_ep1", "txp"),
    ("emph0_pp", 40, 8, -20.12, "g_pp", "tail_ep0", "txp"),
    ("main_pp", 126, 24, -14.54, "gpp", "tail_mp", "txp"),
    ("main_pn", 126, 24, 2.0, "gpn", "tail_mp", "txn"),
    ("emph0_pn", 40, 8, 15.74, "g_pn", "tail_ep0", "txn"),
    ("emph1_pn", 80, 16, 21.32, "g_pn", "tail_ep1", "txn"),
    ("dummy0_p", 40, 8, 40.0, "steer_p", "tail_ep0", "steer_mp"),
    ("dummy1_p", 80, 16, 45.58, "steer_p", "tail_ep1", "steer_mp"),
]
N_ROW = [
    ("hold1_sw", 40, 8, -27.0, "pe1", "tail_en1", "hold1"),
    ("hold0_sw", 20, 4, -21.4, "pe0", "tail_en0", "hold0"),
    ("emph1_np", 20, 4, -11.42, "g_np", "tail_en1", "txp"),
    ("emph0_np", 10, 2, -7.88, "g_np", "tail_en0", "txp"),
    ("main_np", 28, 6, -5.36, "gnp", "tail_mn", "txp"),
    ("main_nn", 28, 6, 2.0, "gnn", "tail_mn", "txn"),
    ("emph0_nn", 10, 2, 6.56, "g_nn", "tail_en0", "txn"),
    ("emph1_nn", 20, 4, 9.08, "g_nn", "tail_en1", "txn"),
    ("dummy0_n", 10, 2, 40.0, "steer_n", "tail_en0", "steer_mn"),
    ("dummy1_n", 20, 4, 42.52, "steer_n", "tail_en1", "steer_mn"),
]
DEV = {}


def source_stubs(m, y1, y2, bus):
    """One Metal3 stub over the whole device, from its source strap (y1..y2)
    to its Metal4 tail bus: at least 1.1 um of Metal3 for the 1.05 mA of the
    smallest tail, and the widest 12.3 um for the main tail's 3.5 mA."""
    b1, b2 = bus
    x1, x2 = m.x + 0.1, m.x + m.width - 0.1
    cuts(1, x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)
    rect("M3", x1, min(y1, b1), x2, max(y2, b2))
    cuts(2, x1 + 0.05, b1 + 0.05, x2 - 0.05, b2 - 0.05)


for name, w, ng, x, gate, outer, inner in P_ROW:
    wf = w / ng
    m = Mos("pmos", w, 0.13, ng, x, P_ROW_Y)
    DEV[name] = m
    m.strap(m.inner(), 0.3, 2.2)
    m.strap(m.outer(), wf - 2.2, wf - 0.3)
    source_stubs(m, P_ROW_Y + wf - 2.2, P_ROW_Y + wf - 0.3, P_BUS[outer])
    m.gate_to(P_LINE_Y[gate])
    if inner in ("txp", "txn"):
        # drain strap down into the pads' bus
        rect("M2", x, 5.8, x + m.width, P_ROW_Y + 2.2)
for name, w, ng, x, gate, outer, inner in N_ROW:
    wf = w / ng
    y = N_ROW_TOP - wf
    m = Mos("nmos", w, 0.13, ng, x, y, gate="bottom")
    DEV[name] = m
    m.strap(m.outer(), 0.3, 2.2)
    m.strap(m.inner(), wf - 2.2, wf - 0.3)
    source_stubs(m, y + 0.3, y + 2.2, N_BUS[outer])
    m.gate_to(N_LINE_Y[gate])
    if inner in ("txp", "txn"):
        rect("M2", x, y + wf - 2.2, x + m.width, -5.8)

# Each pad's switches share one Metal2 drain region on each side of the bus,
# taken up to TopMetal1 over its whole length: 7.5 mA through 28 to 60 cuts of
# each via against 0.2 mA a cut (TopVia1 0.7 mA).
for row, y1, y2 in ((P_ROW, 6.22, 7.58), (N_ROW, -7.58, -6.22)):
    for pad in ("txp", "txn"):
        devs = [DEV[r[0]] for r in row if r[6] == pad]
        a = min(m.x for m in devs)
        b = max(m.x + m.width for m in devs)
        rect("M2", a, min(y1, y2) - 0.42, b, max(y1, y2) + 0.42)
        stack("M2", "TM1", a + 0.42, y1, b - 0.42, y2)

# NWell of the P row and its tap line below it; tap line of the N row above it
rect("NWell", -32.4, 7.3, 56.4, 15.0)
tap("n", -31.0, 7.9, 55.2, 8.3)
tap("p", -31.0, -8.3, 46.0, -7.9)

# ------------------------------------------------------------------------------
# Pads' bus, back-termination and sense resistors
# ------------------------------------------------------------------------------

# TopMetal1 carries the pad current (7.5 mA against 15 mA/um at 105 C) with
# the least capacitance to the substrate of any layer.
rect("TM1", -30.0, -8.0, -1.5, 8.0)
rect("TM1", 1.5, -8.0, 30.0, 8.0)
label("TM1", "txp", -30.0, -8.0, -28.0, 8.0)
label("TM1", "txn", 28.0, -8.0, 30.0, 8.0)

# 100 ohm between the pads, across the axis. 6 um wide: a boosted bit puts
# 3.6 mA through it, 0.6 mA/um against rppd's 1.2 mA/um at 105 C, and the
# current reverses at every transition. Its heads take 4 mA through 60 cuts.
pcell("rppd", 1.02, -3.0, 1, w="6u", l="2.04u")
rect("M1", -4.3, -2.98, -1.15, 2.98)
stack("M1", "TM1", -4.2, -2.9, -2.0, 2.9)
rect("M1", 1.15, -2.98, 4.3, 2.98)
stack("M1", "TM1", 2.0, -2.9, 4.2, 2.9)

# sense resistors from each pad to the tap at the axis, mirror images
YS = -5.5
pcell("rppd", -1.0, YS, 1, w="0.5u", l="11u")
pcell("rppd", 1.0, YS + 0.5, 3, w="0.5u", l="11u")
rect("M1", -0.87, YS + 0.02, 0.87, YS + 0.48)
cuts(0, -0.6, YS + 0.05, 0.6, YS + 0.45)
rect("M2", -0.6, YS, 0.6, YS + 0.5)
label("M2", "vcm_sense", -0.6, YS, 0.6, YS + 0.5)
for sgn in (-1, 1):
    a, b = sorted((sgn * 12.13, sgn * 14.3))
    rect("M1", a, YS + 0.02, b, YS + 0.48)
    a, b = sorted((sgn * 12.6, sgn * 13.9))
    stack("M1", "TM1", a, YS - 0.6, b, YS + 1.1)

# ------------------------------------------------------------------------------
# Steering replica and its divider, right end of the band
# ------------------------------------------------------------------------------

# 50 ohm each side of the tap, 12 um wide for the 3 mA of steered current
# (0.25 mA/um); the divider holds the tap near VDD/2. The P dummies' drains
# come down onto the top head, the N dummies' up onto the bottom head.
pcell("rppd", 40.0, 2.5, w="12u", l="2u")          # steer_mp above, steer_mid below
pcell("rppd", 40.0, -4.5, w="12u", l="2u")         # steer_mid above, steer_mn below
rect("M1", 40.02, -2.37, 51.98, 2.37)
pcell("rppd", 57.0, 2.5, w="2u", l="4.4u")         # vdd above, steer_mid below
pcell("rppd", 57.0, -6.9, w="2u", l="4.4u")        # steer_mid above, vss below
rect("M1", 57.02, -2.37, 58.98, 2.37)
rect("M1", 51.98, -0.5, 63.7, 0.5)
for name in ("dummy0_p", "dummy1_p"):
    m = DEV[name]
    a = max(m.x, 40.1)
    b = min(m.x + m.width, 51.9)
    rect("M2", m.x, 4.6, m.x + m.width, P_ROW_Y + 2.2)
    cuts(0, a, 4.66, b, 4.9)
for name in ("dummy0_n", "dummy1_n"):
    m = DEV[name]
    a = max(m.x, 40.1)
    b = min(m.x + m.width, 51.9)
    rect("M2", m.x, m.y + m.wf - 2.2, m.x + m.width, -4.6)
    cuts(0, a, -4.9, b, -4.66)
# divider heads onto the supply feeds
rect("M1", 57.02, 7.0, 58.98, 7.65)
stack("M1", "M4", 57.1, 7.05, 58.9, 7.6)
rect("M1", 57.02, -7.65, 58.98, -7.0)
stack("M1", "M5", 57.1, -7.6, 58.9, -7.05)

# ------------------------------------------------------------------------------
# Supply feeds of the band: switch rows' taps, logic and divider
# ------------------------------------------------------------------------------

rect("M4", pa.col["vdd"][0][0], 5.8, -30.2, 7.6)
rect("M4", 55.0, 5.8, pa.col["vdd"][1][1], 7.6)
for (c1, c2) in pa.col["vdd"]:
    cuts(2, c1 + 0.05, 5.85, c2 - 0.05, 7.55)
rect("M4", na.col["vss"][0][0], -7.6, -30.2, -5.8)
rect("M4", 55.0, -7.6, na.col["vss"][1][1], -5.8)
for (c1, c2) in na.col["vss"]:
    cuts(2, c1 + 0.05, -7.55, c2 - 0.05, -5.85)
pa.column("vdd", 1.2, 141.6, (1,))
na.column("vss", -138.0, 7.6, (1,))
# the rows' tap lines, at both ends
rect("M1", -31.8, 6.9, -30.2, 8.3)
stack("M1", "M4", -31.7, 7.0, -30.3, 7.5)
rect("M1", 55.0, 6.9, 56.6, 8.3)
stack("M1", "M4", 55.1, 7.0, 56.5, 7.5)
rect("M1", -31.8, -8.3, -30.2, -6.9)
stack("M1", "M4", -31.7, -7.5, -30.3, -7.0)
rect("M1", 45.8, -8.3, 47.4, -6.9)
rect("M4", 45.8, -7.6, 55.0, -5.8)
stack("M1", "M4", 45.9, -7.5, 47.3, -7.0)

# ------------------------------------------------------------------------------
# Gate feedthrough cancellation capacitors, both ends of the pads' bus
# ------------------------------------------------------------------------------

# Each MIM's bottom plate is its pad (onto the bus with TopVia1), its top
# plate its gate, taken down to the gate line of the channel above or below.

def neutral(x, y, size, gate, sgn, up):
    """x: the MIM's edge nearer the axis; sgn -1 left, +1 right."""
    xa = x if sgn > 0 else x - size
    pcell("cmim", xa, y, w="%gu" % size, l="%gu" % size)
    xm = xa + size / 2
    # bottom plate to the bus
    near = xa - 0.6 if sgn > 0 else xa + size + 0.6
    a, b = sorted((near, sgn * 27.0))
    yc = y + size / 2
    rect("M5", a, yc - 0.75, b, yc + 0.75)
    a, b = sorted((sgn * 29.5, sgn * 27.5))
    cuts(4, a, yc - 0.65, b, yc + 0.65)
    # top plate out to a stack and a Metal3 line to the gate
    t1, t2 = xa + 0.55, xa + size - 0.55
    if up:
        rect("TM1", t1, y + size - 0.55, t2, 11.62)
        stack("M3", "TM1", xm - 0.65, 9.6, xm + 0.65, 11.2)
        rect("M3", xm - 0.5, 9.6, xm + 0.5, P_LINE_Y[gate] + 0.3)
        cuts(1, xm - 0.45, P_LINE_Y[gate] + 0.05, xm + 0.45, P_LINE_Y[gate] + 0.25)
    else:
        rect("TM1", t1, -11.62, t2, y + 0.55)
        stack("M3", "TM1", xm - 0.65, -11.2, xm + 0.65, -9.6)
        rect("M3", xm - 0.5, N_LINE_Y[gate], xm + 0.5, -9.6)
        cuts(1, xm - 0.45, N_LINE_Y[gate] + 0.05, xm + 0.45, N_LINE_Y[gate] + 0.25)


neutral(-31.33, 1.0, 5.77, "g_pn", -1, True)
neutral(-33.83, -4.5, 3.27, "g_nn", -1, False)
neutral(31.33, 1.0, 5.77, "g_pp", 1, True)
neutral(33.83, -4.5, 3.27, "g_np", 1, False)

# ------------------------------------------------------------------------------
# Hold switches to their capacitors
# ------------------------------------------------------------------------------

# Each hold switch's drain goes up to Metal5 and along the left flank to the
# bottom plate of its capacitor over the P array; the top plates sit on the
# emphasis tail buses.
m = DEV["hold1_sw"]
rect("M2", m.x, m.y + m.wf - 2.2, m.x + m.width, -6.95)
stack("M2", "M5", m.x + 0.4, -7.55, m.x + m.width - 0.4, -7.05)
rect("M5", -45.6, -7.6, m.x + m.width - 0.35, -7.0)
rect("M5", -45.6, -7.6, -44.1, 31.0)
m = DEV["hold0_sw"]
rect("M2", m.x, m.y + m.wf - 2.2, m.x + m.width, -5.85)
stack("M2", "M5", m.x + 0.4, -6.45, m.x + m.width - 0.4, -5.95)
rect("M5", -40.2, -6.5, m.x + m.width - 0.35, -5.9)
rect("M5", -40.2, -6.5, -38.7, 28.0)
rect("M5", -40.2, 27.0, -2.0, 28.0)
rect("M5", -3.0, 27.0, -2.0, 31.0)

# ------------------------------------------------------------------------------
# Capacitors over the tail arrays
# ------------------------------------------------------------------------------

def mim(x, y, size):
    pcell("cmim", x, y, w="%gu" % size, l="%gu" % size)
    return (x + 0.55, y + 0.55, x + size - 0.55, y + size - 0.55)   # its TopMetal1


def plate_to_column(col, y, x_plate):
    """Metal5 from a bottom plate's edge out to a Metal3 column, 2 um wide."""
    c1, c2 = col
    rect("M5", min(c1 - 0.3, x_plate), y, max(c2 + 0.3, x_plate), y + 2.0)
    stack("M3", "M5", c1 + 0.05, y + 0.2, c2 - 0.05, y + 1.8)


def top_to_column(col, y, x_top):
    """TopMetal1 from a top plate out to a Metal3 column, 3 um wide."""
    c1, c2 = col
    rect("TM1", min(c1 - 0.8, x_top), y, max(c2 + 0.8, x_top), y + 3.0)
    stack("M3", "TM1", c1 + 0.05, y + 0.4, c2 - 0.05, y + 2.6)


# hold capacitors: 2.9 pF and 1.4 pF between each emphasis bridge's tails
t = mim(-62.0, 31.0, 44)                                  # hold1: tail_ep1 / hold1
rect("TM1", -30.0, 22.2, -26.0, t[1] + 0.1)
stack("M4", "TM1", -29.6, 22.8, -26.4, 24.4)
t = mim(-14.0, 31.0, 31)                                  # hold0: tail_ep0 / hold0
rect("TM1", 5.0, 24.8, 9.0, t[1] + 0.1)
stack("M4", "TM1", 5.4, 25.3, 8.6, 26.3)
# mirror gate decoupling of the P side: top plates on vdd, up to the bus
t = mim(-62.0, 80.0, 26)                                  # decap_p: vdd / ibp_tx
rect("TM1", t[0], t[3] - 0.1, -50.0, 139.7)
plate_to_column(pa.col["ibp_tx"][0], 90.0, -62.6)
t = mim(-62.0, 110.0, 20)                                 # decap0_p: vdd / bias_ep0
plate_to_column(pa.col["bias_ep0"][0], 119.0, -62.6)
t = mim(42.0, 80.0, 20)                                   # decap1_p: vdd / bias_ep1
rect("TM1", 50.0, t[3] - 0.1, t[2], 139.7)
plate_to_column(pa.col["bias_ep1"][1], 89.0, 62.6)
# N side: bottom plates on vss, down to the bus; top plates out to columns
t = mim(-60.0, -62.0, 26)                                 # decap_n: ibn_tx / vss
top_to_column(na.col["ibn_tx"][0], -50.0, t[0] + 0.1)
rect("M5", -60.6, -137.9, -56.0, -62.0)
t = mim(-60.0, -92.0, 20)                                 # decap0_n: bias_en0 / vss
top_to_column(na.col["bias_en0"][0], -83.5, t[0] + 0.1)
t = mim(40.0, -62.0, 20)                                  # decap1_n: bias_en1 / vss
top_to_column(na.col["bias_en1"][1], -53.5, t[2] - 0.1)
rect("M5", 56.0, -137.9, 60.6, -62.0)
# steering tap decoupling over the replica: top plate on steer_mid
t = mim(40.6, -10.0, 20)                                  # decap_mid: steer_mid / vss
rect("TM1", t[2] - 0.1, -1.5, 64.5, 1.5)
stack("M1", "TM1", 62.2, -0.7, 63.6, 0.7)

# ------------------------------------------------------------------------------
# Emphasis enables: inverters and the pass gates of the emphasis tail mirrors
# ------------------------------------------------------------------------------

# Eight columns, a P device above an N device, between three sets of Metal2
# tracks: sources and drains of the P row above it, gates between the rows,
# sources and drains of the N row below it. Left end of the band.
# column: (P device, N device); device: (name, w, ng, gate, outer net, inner net)
LOGIC = [
    (("inv0_p", 1, 1, "pe0", "vdd", "pe0_b"), ("inv0_n", 0.5, 1, "pe0", "vss", "pe0_b")),
    (("inv1_p", 1, 1, "pe1", "vdd", "pe1_b"), ("inv1_n", 0.5, 1, "pe1", "vss", "pe1_b")),
    (("pass0_np", 8, 2, "pe0_b", "ibn_tx", "bias_en0"), ("pass0_nn", 4, 2, "pe0", "ibn_tx", "bias_en0")),
    (("pass0_pp", 8, 2, "pe0_b", "ibp_tx", "bias_ep0"), ("pass0_pn", 4, 2, "pe0", "ibp_tx", "bias_ep0")),
    (("off0_p", 2, 1, "pe0", "vdd", "bias_ep0"), ("off0_n", 1, 1, "pe0_b", "vss", "bias_en0")),
    (("pass1_np", 8, 2, "pe1_b", "ibn_tx", "bias_en1"), ("pass1_nn", 4, 2, "pe1", "ibn_tx", "bias_en1")),
    (("pass1_pp", 8, 2, "pe1_b", "ibp_tx", "bias_ep1"), ("pass1_pn", 4, 2, "pe1", "ibp_tx", "bias_ep1")),
    (("off1_p", 2, 1, "pe1", "vdd", "bias_ep1"), ("off1_n", 1, 1, "pe1_b", "vss", "bias_en1")),
]
TRACK_A = ["vdd", "pe0_b", "pe1_b", "bias_en0", "bias_en1", "bias_ep0", "bias_ep1", "ibn_tx", "ibp_tx"]
TRACK_G = ["pe0", "pe1", "pe0_b", "pe1_b"]
TRACK_B = ["vss", "pe0_b", "pe1_b", "bias_en0", "bias_en1", "bias_ep0", "bias_ep1", "ibn_tx", "ibp_tx"]
YA = {n: 1.2 + 0.6 * i for i, n in enumerate(TRACK_A)}
YG = {n: -4.5 - 0.6 * i for i, n in enumerate(TRACK_G)}
YB = {n: -9.8 - 0.6 * i for i, n in enumerate(TRACK_B)}
LX = -67.0
P_TOP, N_TOP = 0.6, -7.2
for k, (pdev, ndev) in enumerate(LOGIC):
    for (name, w, ng, gate, outer, inner), kind in ((pdev, "pmos"), (ndev, "nmos")):
        wf = w / ng
        if kind == "pmos":
            m = Mos(kind, w, 0.13, ng, LX + 2.4 * k, P_TOP - wf, gate="bottom")
        else:
            m = Mos(kind, w, 0.13, ng, LX + 2.4 * k + 1.2, N_TOP - wf, gate="top")
        for i, sx in enumerate(m.strips):
            net = outer if i % 2 == 0 else inner
            if kind == "pmos":
                ty = YA[net]
                rect("M1", sx - 0.105, m.top, sx + 0.105, ty + 0.3)
            else:
                ty = YB[net]
                rect("M1", sx - 0.105, ty, sx + 0.105, m.y)
            cuts(0, sx - 0.095, ty + 0.055, sx + 0.095, ty + 0.245)
        m.gate_to(YG[gate])
# taps at both ends of each row
XR = LX + 2.4 * len(LOGIC)
for x in (LX - 1.0, XR - 0.9):
    tap("n", x, P_TOP - 4.0, x + 0.4, P_TOP)
    rect("M1", x, P_TOP, x + 0.4, YA["vdd"] + 0.3)
    cuts(0, x + 0.105, YA["vdd"] + 0.055, x + 0.295, YA["vdd"] + 0.245)
for x in (LX - 1.0, XR + 0.3):
    tap("p", x, N_TOP - 2.0, x + 0.4, N_TOP)
    rect("M1", x, YB["vss"], x + 0.4, N_TOP - 2.0)
    cuts(0, x + 0.105, YB["vss"] + 0.055, x + 0.295, YB["vss"] + 0.245)
rect("NWell", LX - 1.4, P_TOP - 4.6, XR - 0.1, P_TOP + 0.4)
# tracks out to the columns; local nets joined at the right end by Metal3
JOIN = {"pe0_b": -46.4, "pe1_b": -45.5, "pe0": -44.6, "pe1": -43.7}
COLX = {}
for net in ["ibp_tx", "bias_ep0", "bias_ep1", "vdd"]:
    COLX[net] = pa.col[net][0]
for net in ["ibn_tx", "bias_en0", "bias_en1", "vss"]:
    COLX[net] = na.col[net][0]
for tracks, ys in ((TRACK_A, YA), (TRACK_G, YG), (TRACK_B, YB)):
    for net in tracks:
        y = ys[net]
        x1 = COLX[net][0] if net in COLX else LX - 0.5
        x2 = JOIN[net] + 0.3 if net in JOIN else XR + 1.0
        rect("M2", x1, y, x2, y + 0.3)
        if net in COLX:
            c1, c2 = COLX[net]
            cuts(1, c1 + 0.05, y + 0.05, c2 - 0.05, y + 0.25)
        if net in JOIN:
            xj = JOIN[net]
            cuts(1, xj - 0.25, y + 0.05, xj + 0.25, y + 0.25)
for net in ("pe0_b", "pe1_b"):
    xj = JOIN[net]
    rect("M3", xj - 0.3, YB[net], xj + 0.3, YA[net] + 0.3)
for net in ("pe0", "pe1"):
    xj = JOIN[net]
    y = N_LINE_Y[net]
    rect("M3", xj - 0.3, y, xj + 0.3, YG[net] + 0.3)
    cuts(1, xj - 0.25, y + 0.05, xj + 0.25, y + 0.25)
    label("M2", net, -45.0, y, -44.75, y + 0.3)

# ------------------------------------------------------------------------------
# Ports on the columns
# ------------------------------------------------------------------------------

for net, arr in (("ibp_tx", pa), ("ibn_tx", na), ("vcmfb", na)):
    c1, c2 = arr.col[net][0]
    ym = (arr.y0 + arr.y1) / 2
    label("M3", net, c1, ym, c2, ym + 2.0)
label("TM1", "vdd", pa.xl, 140.0, pa.xl + 10.0, 146.0)
label("TM1", "vss", na.xl, -142.5, na.xl + 10.0, -136.5)

ly.write(OUT)
