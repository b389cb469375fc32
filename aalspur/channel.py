# ==============================================================================
# channel.py  RLGC ladder channels with crosstalk aggressors
# ==============================================================================

import argparse
import functools
import math
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, nnls


# ==============================================================================
# Line and board constants
# ==============================================================================

INCH_PER_SECOND   = 299792458.0 / 0.0254
SEGMENT_LENGTH    = 0.25          # inch
LINE_IMPEDANCE    = 50.0          # ohm, single-ended, uncoupled pair
EPSILON_REFERENCE = 4.2
TAN_DELTA         = 0.02
F_MATERIAL        = 1.0e9         # Hz, where er and tan d are quoted
R_DC_PER_INCH     = 0.2           # ohm per inch per line
VIA_CAPACITANCE   = 0.3e-12       # F per line
VIA_INDUCTANCE    = 0.5e-9        # H per line
F_SPEC            = 1.25e9
SDD21_TARGET      = -14.0         # dB, 24-inch channel with vias
FEXT_TARGET       = -30.0         # dB, differential aggressor to victim far end
INDUCTIVE_SHARE   = 0.5           # Lm/L as a fraction of Cm/C
FIT_LENGTH        = 24.0
LENGTHS           = (24.0, 8.0)

# Pole sets of the two rational fits, in Hz.
SKIN_POLES        = (2.8e7, 5.5e8, 1.1e10)
DEBYE_POLES       = (6.0e7, 5.5e8, 5.0e9)
FIT_LOW           = 5.0e7
FIT_HIGH          = 6.0e9

# Djordjevic-Sarkar band edges, in Hz.
DS_LOW            = 1.0e4
DS_HIGH           = 1.0e12

LINES = ("vp", "vn", "a1p", "a1n", "a2p", "a2n")
COUPLED_PAIRS = ((0, 3), (1, 4))
PORTS = ("vip", "vin", "vop", "von", "a1ip", "a1in", "a1op", "a1on",
         "a2ip", "a2in", "a2op", "a2on")
PORT_LINES = ("vp", "vn", "vp", "vn", "a1p", "a1n", "a1p", "a1n", "a2p", "a2n", "a2p", "a2n")
NEAR_PORTS = dict(zip(LINES, ("vip", "vin", "a1ip", "a1in", "a2ip", "a2in")))
FAR_PORTS = dict(zip(LINES, ("vop", "von", "a1op", "a1on", "a2op", "a2on")))

# Index of each port in the near-then-far order of the line model.
PORT_INDEX = (0, 1, 6, 7, 2, 3, 8, 9, 4, 5, 10, 11)

# The outer aggressor lines (a1p, a2n) couple to no other line, so the SPICE
# ladder leaves them out. The line model and its Touchstone file keep all six.
LADDER_LINES = tuple(ln for index, ln in enumerate(LINES)
                     if index < 2 or any(index in pair for pair in COUPLED_PAIRS))

PULSE_WIDTH       = 400e-12
PULSE_EDGE        = 20e-12
PULSE_DELAY       = 100e-12
FFT_STEP          = 1e-12
FFT_POINTS        = 2 ** 15
FFT_BAND          = 30e9


class ChannelError(Exception):
    pass


# ==============================================================================
# Dielectric and skin-effect fits
# ==============================================================================

def permittivity_wideband(f):
    omega = 2 * np.pi * np.asarray(f, dtype=float)
    w1, w2 = 2 * np.pi * DS_LOW, 2 * np.pi * DS_HIGH
    w_ref = 2 * np.pi * F_MATERIAL
    log_ref = np.log10((w2 + 1j * w_ref) / (w1 + 1j * w_ref))
    slope = -EPSILON_REFERENCE * TAN_DELTA / log_ref.imag
    eps_inf = EPSILON_REFERENCE - slope * log_ref.real
    return eps_inf + slope * np.log10((w2 + 1j * omega) / (w1 + 1j * omega))


@functools.lru_cache(maxsize=None)
def debye_fit():
    f = np.logspace(math.log10(FIT_LOW), math.log10(FIT_HIGH), 200)
    target = permittivity_wideband(f)
    columns = [np.ones_like(f, dtype=complex)]
    columns += [1 / (1 + 1j * f / fp) for fp in DEBYE_POLES]
    basis = np.array(columns).T / np.abs(target)[:, None]
    rhs = target / np.abs(target)
    weights, _ = nnls(np.vstack([basis.real, basis.imag]), np.concatenate([rhs.real, rhs.imag]))
    return weights[0], tuple(weights[1:])


def permittivity_debye(f):
    eps_inf, steps = debye_fit()
    f = np.asarray(f, dtype=float)
    return eps_inf + sum(d / (1 + 1j * f / fp) for d, fp in zip(steps, DEBYE_POLES))


@functools.lru_cache(maxsize=None)
def skin_fit():
    """Unit skin impedance (1+j)*sqrt(f/1 GHz) as a sum of parallel R-L cells."""
    f = np.logspace(math.log10(FIT_LOW), math.log10(FIT_HIGH), 200)
    target = (1 + 1j) * np.sqrt(f / 1e9)
    basis = np.array([1j * f / (1j * f + fp) for fp in SKIN_POLES]).T / np.abs(target)[:, None]
    rhs = target / np.abs(target)
    weights, _ = nnls(np.vstack([basis.real, basis.imag]), np.concatenate([rhs.real, rhs.imag]))
    return tuple(weights)


def skin_unit(f):
    f = np.asarray(f, dtype=float)
    return sum(r * 1j * f / (1j * f + fp) for r, fp in zip(skin_fit(), SKIN_POLES))


# ==============================================================================
# Per-segment element values
# ==============================================================================

@dataclass(frozen=True)
class Line:
    length: float
    skin_scale: float        # ohm per inch at 1 GHz
    coupling: float          # Cm/C

    @property
    def segments(self):
        return int(round(self.length / SEGMENT_LENGTH))

    @property
    def delay_per_inch(self):
        return math.sqrt(EPSILON_REFERENCE) / INCH_PER_SECOND

    @property
    def capacitance(self):
        return self.delay_per_inch / LINE_IMPEDANCE * SEGMENT_LENGTH

    @property
    def inductance(self):
        # The skin cells add internal inductance, so the external part is trimmed to hold 50 ohm at 1.25 GHz.
        internal = self.skin_scale * skin_unit(F_SPEC).imag / (2 * np.pi * F_SPEC)
        return (LINE_IMPEDANCE * self.delay_per_inch - internal) * SEGMENT_LENGTH

    @property
    def resistance(self):
        return R_DC_PER_INCH * SEGMENT_LENGTH

    @property
    def skin_cells(self):
        cells = []
        for r, fp in zip(skin_fit(), SKIN_POLES):
            resistance = self.skin_scale * r * SEGMENT_LENGTH
            cells.append((resistance, resistance / (2 * np.pi * fp)))
        return cells

    @property
    def debye_branches(self):
        eps_inf, steps = debye_fit()
        c_inf = self.capacitance * eps_inf / EPSILON_REFERENCE
        branches = []
        for d, fp in zip(steps, DEBYE_POLES):
            c = self.capacitance * d / EPSILON_REFERENCE
            branches.append((1 / (2 * np.pi * fp * c), c))
        return c_inf, branches

    @property
    def mutual_capacitance(self):
        return self.coupling * self.capacitance

    @property
    def inductive_coupling(self):
        return INDUCTIVE_SHARE * self.coupling

    @property
    def dc_resistance(self):
        return R_DC_PER_INCH * self.length


def line_rlgc(length, f):
    """R, L, G and C per metre of one line, from the ladder's own element values."""
    line = design(length)
    omega = 2 * np.pi * np.asarray(f, dtype=float)
    metres = SEGMENT_LENGTH * 0.0254
    z = line.resistance + 1j * omega * line.inductance
    for resistance, inductance in line.skin_cells:
        z = z + resistance * 1j * omega * inductance / (resistance + 1j * omega * inductance)
    c_inf, branches = line.debye_branches
    y = 1j * omega * c_inf
    for resistance, capacitance in branches:
        y = y + 1j * omega * capacitance / (1 + 1j * omega * resistance * capacitance)
    z, y = z / metres, y / metres
    return z.real, z.imag / omega, y.real, y.imag / omega


def line_coupling(length):
    """Mutual inductance and capacitance per metre between a victim line and its aggressor."""
    line = design(length)
    metres = SEGMENT_LENGTH * 0.0254
    return line.inductive_coupling * line.inductance / metres, line.mutual_capacitance / metres


# ==============================================================================
# Multiconductor ABCD model
# ==============================================================================

def segment_matrices(line, f):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    n = len(LINES)
    z = line.resistance + s * line.inductance + line.skin_scale * SEGMENT_LENGTH * skin_unit(f)
    c_inf, branches = line.debye_branches
    y_loss = sum(s * c / (1 + s * r * c) for r, c in branches)

    series = np.zeros((len(s), n, n), dtype=complex)
    shunt = np.zeros((len(s), n, n), dtype=complex)
    for k in range(n):
        series[:, k, k] = z
        shunt[:, k, k] = s * c_inf + y_loss

    mutual = line.inductive_coupling * line.inductance
    for i, j in COUPLED_PAIRS:
        series[:, i, j] = series[:, j, i] = s * mutual
        # The coupling capacitor is taken out of the ground capacitance, so each line keeps its total C.
        shunt[:, i, j] = shunt[:, j, i] = -s * line.mutual_capacitance
    return series, shunt


def chain(series=None, shunt=None):
    count = (series if series is not None else shunt).shape[0]
    n = (series if series is not None else shunt).shape[1]
    eye = np.broadcast_to(np.eye(n), (count, n, n))
    t = np.zeros((count, 2 * n, 2 * n), dtype=complex)
    t[:, :n, :n] = eye
    t[:, n:, n:] = eye
    if series is not None:
        t[:, :n, n:] = series
    if shunt is not None:
        t[:, n:, :n] = shunt
    return t


def transfer_matrix(line, f):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    n = len(LINES)
    eye = np.eye(n)
    via_shunt = chain(shunt=s[:, None, None] * VIA_CAPACITANCE * eye)
    via_series = chain(series=s[:, None, None] * VIA_INDUCTANCE * eye)
    series, shunt = segment_matrices(line, f)
    segment = chain(series=series) @ chain(shunt=shunt)
    body = np.linalg.matrix_power(segment, line.segments)
    return via_shunt @ via_series @ body @ via_series @ via_shunt


def s_matrix(line, f):
    t = transfer_matrix(line, f)
    n = len(LINES)
    a, b, c, d = t[:, :n, :n], t[:, :n, n:], t[:, n:, :n], t[:, n:, n:]
    c_inv = np.linalg.inv(c)
    z = np.empty_like(t)
    z[:, :n, :n] = a @ c_inv
    z[:, :n, n:] = a @ c_inv @ d - b
    z[:, n:, :n] = c_inv
    z[:, n:, n:] = c_inv @ d
    eye = np.eye(2 * n)
    s = (z - LINE_IMPEDANCE * eye) @ np.linalg.inv(z + LINE_IMPEDANCE * eye)
    order = np.array(PORT_INDEX)
    return s[:, order][:, :, order]


def differential(s, out_pair, in_pair):
    """Mixed-mode SDD from pair index to pair index, both 100 ohm differential."""
    p_out, n_out = 2 * out_pair, 2 * out_pair + 1
    p_in, n_in = 2 * in_pair, 2 * in_pair + 1
    return 0.5 * (s[:, p_out, p_in] - s[:, p_out, n_in] - s[:, n_out, p_in] + s[:, n_out, n_in])


# Differential pairs in port order: 0 victim near, 1 victim far, 2 and 3 aggressor 1, 4 and 5 aggressor 2.
def sdd21(s):
    return differential(s, 1, 0)


def fext(s, aggressor):
    return differential(s, 1, 2 if aggressor == 1 else 4)


def db(x):
    return 20 * np.log10(np.abs(x))


# ==============================================================================
# Loss and coupling fit
# ==============================================================================

@functools.lru_cache(maxsize=None)
def fitted_constants():
    f = np.array([F_SPEC])
    skin, coupling = 5.0, 0.04
    for _ in range(3):
        skin = brentq(lambda k: db(sdd21(s_matrix(Line(FIT_LENGTH, k, coupling), f)))[0] - SDD21_TARGET,
                      0.1, 50.0, xtol=1e-6)
        coupling = brentq(lambda k: db(fext(s_matrix(Line(FIT_LENGTH, skin, k), f), 1))[0] - FEXT_TARGET,
                          1e-4, 0.3, xtol=1e-8)
    return skin, coupling


def design(length):
    if not isinstance(length, (int, float)) or not math.isfinite(length):
        raise ChannelError(f"length {length!r} is not a number")
    if length <= 0:
        raise ChannelError(f"length {length:g} inch must be positive")
    if not any(abs(length - known) < 1e-9 for known in LENGTHS):
        raise ChannelError(f"length {length:g} inch is not one of the channels "
                           f"({', '.join(f'{x:g}' for x in LENGTHS)} inch)")
    skin, coupling = fitted_constants()
    return Line(float(length), skin, coupling)


def network(length, f):
    import skrf

    line = design(length)
    f = np.asarray(f, dtype=float)
    frequency = skrf.Frequency.from_f(f, unit="Hz")
    net = skrf.Network(frequency=frequency, s=s_matrix(line, f), z0=LINE_IMPEDANCE, name=f"ch{length:g}")
    net.port_names = list(PORTS)
    return net


# ==============================================================================
# SPICE subcircuit writer
# ==============================================================================

def subcircuit_name(length):
    return f"ch{length:g}"


def ports(lines=LADDER_LINES):
    """Subcircuit ports of a ladder holding lines, in the line model's order."""
    return tuple(port for port, line in zip(PORTS, PORT_LINES) if line in lines)


def netlist(length, lines=LADDER_LINES):
    line = design(length)
    name = subcircuit_name(length)
    n = line.segments
    c_inf, branches = line.debye_branches
    cells = line.skin_cells
    unknown = [ln for ln in lines if ln not in LINES]
    if unknown:
        raise ChannelError(f"no line {', '.join(unknown)} in the channel")
    coupled = [(LINES[victim], LINES[aggressor]) for victim, aggressor in COUPLED_PAIRS]
    if any(v not in lines or g not in lines for v, g in coupled):
        raise ChannelError("a ladder must hold both lines of every coupled pair")
    lines = [ln for ln in LINES if ln in lines]
    out = []
    emit = out.append

    emit(f"* {name}  {length:g}-inch FR4 differential stripline, {' '.join(lines)}")
    emit(f"* {n} segments of {SEGMENT_LENGTH:g} inch, skin scale {line.skin_scale:.6g} ohm/inch at 1 GHz, "
         f"Cm/C {line.coupling:.6g}, Lm/L {line.inductive_coupling:.6g}")
    emit(f".subckt {name} {' '.join(ports(lines))}")

    near, far = NEAR_PORTS, FAR_PORTS

    emit("* via transitions")
    for ln in lines:
        emit(f"cvn_{ln} {near[ln]} 0 {VIA_CAPACITANCE:.6g}")
        emit(f"lvn_{ln} {near[ln]} {ln}_0 {VIA_INDUCTANCE:.6g}")
        emit(f"lvf_{ln} {ln}_{n} {far[ln]} {VIA_INDUCTANCE:.6g}")
        emit(f"cvf_{ln} {far[ln]} 0 {VIA_CAPACITANCE:.6g}")

    emit("* ladder segments")
    for i in range(n):
        for ln in lines:
            a, b = f"{ln}_{i}", f"{ln}_{i + 1}"
            emit(f"r_{ln}_{i} {a} {ln}_{i}_r {line.resistance:.6g}")
            emit(f"l_{ln}_{i} {ln}_{i}_r {ln}_{i}_s0 {line.inductance:.6g}")
            for k, (r, l) in enumerate(cells):
                tail = b if k == len(cells) - 1 else f"{ln}_{i}_s{k + 1}"
                emit(f"rs{k}_{ln}_{i} {ln}_{i}_s{k} {tail} {r:.6g}")
                emit(f"ls{k}_{ln}_{i} {ln}_{i}_s{k} {tail} {l:.6g}")
            ground = c_inf - (line.mutual_capacitance if any(ln in pair for pair in coupled) else 0.0)
            emit(f"c_{ln}_{i} {b} 0 {ground:.6g}")
            for k, (r, c) in enumerate(branches):
                emit(f"rd{k}_{ln}_{i} {b} {ln}_{i}_d{k} {r:.6g}")
                emit(f"cd{k}_{ln}_{i} {ln}_{i}_d{k} 0 {c:.6g}")
        for v, g in coupled:
            emit(f"cm_{v}_{i} {v}_{i + 1} {g}_{i + 1} {line.mutual_capacitance:.6g}")
            emit(f"k_{v}_{i} l_{v}_{i} l_{g}_{i} {line.inductive_coupling:.6g}")

    emit(f".ends {name}")
    return "\n".join(out) + "\n"


def element_count(text):
    return sum(1 for row in text.splitlines() if row[:1].lower() in "rlck" and row.strip())


def write_netlist(length, path, lines=LADDER_LINES):
    text = netlist(length, lines)
    path = Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    except OSError as error:
        raise ChannelError(f"cannot write {path}: {error.strerror or error}") from error
    return path


# ==============================================================================
# ngspice measurements
# ==============================================================================

def run_ngspice(deck, workdir, stem):
    if shutil.which("ngspice") is None:
        raise ChannelError("ngspice is not on PATH")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    deck_path = workdir / f"{stem}.cir"
    log_path = workdir / f"{stem}.log"
    deck_path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", "-o", str(log_path), str(deck_path)],
                            cwd=workdir, capture_output=True, text=True)
    log = log_path.read_text() if log_path.exists() else ""
    if result.returncode != 0 or "error" in log.lower():
        raise ChannelError(f"ngspice failed on {deck_path} (exit {result.returncode}), see {log_path}")
    return log


def parse_results(log, names):
    values = {}
    for row in log.splitlines():
        key, sep, value = row.partition("=")
        key = key.strip()
        if sep and key in names:
            try:
                values[key] = float(value.split()[0])
            except (ValueError, IndexError) as error:
                raise ChannelError(f"unreadable ngspice result line: {row!r}") from error
    missing = [key for key in names if key not in values or not math.isfinite(values[key])]
    if missing:
        raise ChannelError(f"ngspice gave no value for {', '.join(missing)}")
    return values


def check_netlist(path, subckt):
    path = Path(path)
    if not path.is_file():
        raise ChannelError(f"netlist {path} does not exist")
    if f".subckt {subckt} " not in path.read_text().lower():
        raise ChannelError(f"netlist {path} holds no subcircuit {subckt}")
    return path.resolve()


def terminated(instance, subckt, driven, lines=LADDER_LINES):
    """One channel instance with 50 ohm at every port and 0.5 V ac behind the driven ones."""
    rows = []
    names = ports(lines)
    nodes = [f"{instance}_{p}" for p in names]
    rows.append(f"x{instance} {' '.join(nodes)} {subckt}")
    for port, node in zip(names, nodes):
        if port in driven:
            sign = driven[port]
            rows.append(f"r{instance}_{port} {node} {instance}_{port}_s 50")
            rows.append(f"v{instance}_{port} {instance}_{port}_s 0 dc 0 ac 0.5 {0 if sign > 0 else 180}")
        else:
            rows.append(f"r{instance}_{port} {node} 0 50")
    return rows


def measure_ac(path, subckt, workdir, frequency=F_SPEC, lines=LADDER_LINES):
    """SDD21 and both far-end crosstalk figures in dB, 100 ohm differential.

    Each aggressor pair is driven differentially. The ladder holds only its
    coupled line, which then gets that line's half of the drive.
    """
    path = check_netlist(path, subckt)
    rows = [f"* {subckt} differential ac", f".include {path}"]
    rows += terminated("t", subckt, {"vip": 1, "vin": -1}, lines)
    kept = ports(lines)
    for instance, pair in (("a", {"a1ip": 1, "a1in": -1}), ("b", {"a2ip": 1, "a2in": -1})):
        rows += terminated(instance, subckt, {port: sign for port, sign in pair.items() if port in kept}, lines)
    rows += [".control", "set num_threads=1",
             f"ac lin 1 {frequency:g} {frequency:g}",
             "let sdd21_db = db(2*(v(t_vop)-v(t_von)))",
             "let fext1_db = db(2*(v(a_vop)-v(a_von)))",
             "let fext2_db = db(2*(v(b_vop)-v(b_von)))",
             "echo \"sdd21_db = $&sdd21_db\"",
             "echo \"fext1_db = $&fext1_db\"",
             "echo \"fext2_db = $&fext2_db\"",
             ".endc", ".end"]
    log = run_ngspice("\n".join(rows) + "\n", workdir, f"{subckt}_ac")
    return parse_results(log, ("sdd21_db", "fext1_db", "fext2_db"))


def pulse_source():
    t = np.arange(FFT_POINTS) * FFT_STEP
    return np.interp(t, [0, PULSE_DELAY, PULSE_DELAY + PULSE_EDGE,
                         PULSE_DELAY + PULSE_WIDTH, PULSE_DELAY + PULSE_WIDTH + PULSE_EDGE],
                     [0, 0, 1, 1, 0])


def pulse_response_spice(path, subckt, workdir, stop=10e-9):
    """Far-end differential response to a one-UI pulse of 1 V open-circuit differential."""
    path = check_netlist(path, subckt)
    nodes = " ".join(ports())
    pulse = (f"pulse(0 0.5 {PULSE_DELAY:g} {PULSE_EDGE:g} {PULSE_EDGE:g} "
             f"{PULSE_WIDTH - PULSE_EDGE:g} 1)")
    pulse_neg = pulse.replace("0 0.5", "0 -0.5", 1)
    rows = [f"* {subckt} pulse response", f".include {path}",
            f"x1 {nodes} {subckt}",
            "rsp vip sp 50", f"vsp sp 0 {pulse}",
            "rsn vin sn 50", f"vsn sn 0 {pulse_neg}"]
    rows += [f"r_{p} {p} 0 50" for p in ports() if p not in ("vip", "vin")]
    rows += [".save v(vop) v(von)", ".option klu",
             ".control", "set num_threads=1", "set wr_singlescale",
             f"tran {FFT_STEP:g} {stop:g} 0 {FFT_STEP:g}",
             "wrdata pulse.txt v(vop)-v(von)",
             "let points = length(time)",
             "echo \"points = $&points\"",
             ".endc", ".end"]
    log = run_ngspice("\n".join(rows) + "\n", workdir, f"{subckt}_pulse")
    parse_results(log, ("points",))
    data = np.loadtxt(Path(workdir) / "pulse.txt")
    if data.ndim != 2 or data.shape[0] < 100:
        raise ChannelError("ngspice pulse output is empty or malformed")
    return data[:, 0], data[:, 1]


def fft_frequencies():
    return np.fft.rfftfreq(FFT_POINTS, FFT_STEP)


def fft_pulse_response(response):
    """Far-end response to the one-UI pulse, given SDD21 on the FFT frequency grid."""
    spectrum = np.fft.rfft(pulse_source()) * np.asarray(response) / 2
    t = np.arange(FFT_POINTS) * FFT_STEP
    return t, np.fft.irfft(spectrum, FFT_POINTS)


def pulse_response_fft(length):
    f = fft_frequencies()
    band = f <= FFT_BAND
    # The lowest bin stands in for DC, where the ABCD form is singular.
    f_eval = f[band].copy()
    f_eval[0] = 1e3
    response = np.zeros(len(f), dtype=complex)
    response[band] = sdd21(network(length, f_eval).s)
    return fft_pulse_response(response)


# ==============================================================================
# Loss plot
# ==============================================================================

def plot_loss(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.linspace(10e6, 6e9, 300)
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    for length, style in zip(LENGTHS, ("-", "--")):
        s = network(length, f).s
        axis.plot(f / 1e9, db(sdd21(s)), "C0" + style, label=f"SDD21 {length:g} in")
        axis.plot(f / 1e9, db(fext(s, 1)), "C1" + style, label=f"FEXT aggressor 1, {length:g} in")
        axis.plot(f / 1e9, db(fext(s, 2)), "C3", ls="none", marker="o" if style == "-" else "x",
                  ms=3, markevery=12, label=f"FEXT aggressor 2, {length:g} in")
    axis.axvline(F_SPEC / 1e9, color="0.6", lw=0.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("magnitude (dB)")
    axis.set_ylim(-80, 5)
    axis.set_xlim(0, 6)
    axis.grid(True, lw=0.4)
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    path = Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(path)
    except OSError as error:
        raise ChannelError(f"cannot write {path}: {error.strerror or error}") from error
    finally:
        plt.close(figure)
    return path


# ==============================================================================
# Command line
# ==============================================================================

def length_argument(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"length {text!r} is not a number") from None
    try:
        design(value)
    except ChannelError as error:
        raise argparse.ArgumentTypeError(str(error)) from None
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aalspur.channel")
    commands = parser.add_subparsers(dest="command", required=True)

    write = commands.add_parser("write", help="write a ladder subcircuit")
    write.add_argument("--length", type=length_argument, required=True)
    write.add_argument("--out", required=True)

    touchstone = commands.add_parser("sparams", help="write the line's 12-port Touchstone file")
    touchstone.add_argument("--length", type=length_argument, required=True)
    touchstone.add_argument("--out", required=True)

    plot = commands.add_parser("plot", help="plot SDD21 and FEXT")
    plot.add_argument("--out", required=True)

    measure = commands.add_parser("measure", help="measure a written subcircuit in ngspice")
    measure.add_argument("--netlist", required=True)
    measure.add_argument("--length", type=length_argument, required=True)
    measure.add_argument("--workdir", default="build/channel/measure")

    args = parser.parse_args(argv)
    try:
        if args.command == "write":
            path = write_netlist(args.length, args.out)
            line = design(args.length)
            print(f"wrote {path}")
            print(f"elements          = {element_count(path.read_text())}")
            print(f"dc_resistance_ohm = {line.dc_resistance:.4g}")
        elif args.command == "sparams":
            out = Path(args.out)
            if out.suffix.lower() != ".s12p":
                raise ChannelError(f"{out} must end in .s12p")
            net = network(args.length, np.arange(1, 501) * 20e6)
            try:
                out.parent.mkdir(parents=True, exist_ok=True)
                net.write_touchstone(out.stem, dir=str(out.parent))
            except OSError as error:
                raise ChannelError(f"cannot write {out}: {error.strerror or error}") from error
            print(f"wrote {out}")
        elif args.command == "plot":
            print(f"wrote {plot_loss(args.out)}")
        elif args.command == "measure":
            values = measure_ac(args.netlist, subcircuit_name(args.length), args.workdir)
            for key, value in values.items():
                print(f"{key:<9} = {value:.3f}")
    except ChannelError as error:
        print(f"channel: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
