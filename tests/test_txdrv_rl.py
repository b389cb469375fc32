# ==============================================================================
# test_txdrv_rl.py  Output stage return-loss bench on known stand-ins
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from aalspur import pad

ROOT    = Path(__file__).resolve().parent.parent
CASES   = Path(__file__).resolve().parent / "cases" / "txdrv_rl"
DECK    = ROOT / "benches" / "txdrv_rl.sp"
SCRIPT  = ROOT / "benches" / "txdrv_rl.py"
MODELS  = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
TOP     = 1.25e9
PAD_CAP = 200e-15

sys.path.insert(0, str(ROOT / "benches"))
import benchlib
import txdrv_rl


def hand_return_loss(resistance, pad_cap, frequency=TOP, reference=100.0):
    """Return loss of a resistor across two pads, each with its capacitance to ground."""
    impedance = resistance / (1 + 2j * np.pi * frequency * resistance * pad_cap / 2)
    return -20 * np.log10(abs((impedance - reference) / (impedance + reference)))


def read_figures(lines):
    figures = {}
    for line in lines:
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# ------------------------------------------------------------------------------
# Bench deck on a stand-in, typical models as signoff supplies them
# ------------------------------------------------------------------------------

def run_deck(folder, stand_in):
    """Runs the bench deck with a stand-in in place of the output stage."""
    header = [f".lib {MODELS / 'cornerMOSlv.lib'} mos_tt",
              f".lib {MODELS / 'cornerRES.lib'} res_typ",
              f".lib {MODELS / 'cornerCAP.lib'} cap_typ",
              ".temp 27",
              ".param vdd=1.2",
              f".include {stand_in}"]
    title, body = DECK.read_text().split("\n", 1)
    deck = Path(folder) / "run.sp"
    deck.write_text("\n".join([title] + header + [body]))
    benchlib.run_ngspice(deck, folder)
    return read_figures(txdrv_rl.figures(folder))


@pytest.mark.parametrize("stand_in, pad_cap", [("ideal_termination.spice", PAD_CAP),
                                               ("loaded_pads.spice", 2 * PAD_CAP)])
def test_stand_in_reads_its_hand_computed_loss(tmp_path, stand_in, pad_cap):
    figures = run_deck(tmp_path, CASES / stand_in)
    expected = hand_return_loss(100.0, pad_cap)
    print(f"{stand_in}: return_loss_db = {figures['return_loss_db']:.3f}, hand {expected:.3f}")
    assert figures["return_loss_db"] == pytest.approx(expected, abs=0.02)
    assert figures["return_loss_worst_ghz"] == pytest.approx(1.25, abs=1e-3)
    assert figures["return_loss_one_db"] == pytest.approx(figures["return_loss_zero_db"], abs=1e-6)
    assert figures["zdiff_low_one_ohm"] == pytest.approx(100.0, abs=0.1)


def test_hand_values_are_far_apart():
    ideal = hand_return_loss(100.0, PAD_CAP)
    assert ideal == pytest.approx(28.13, abs=0.01)
    assert ideal - hand_return_loss(100.0, 2 * PAD_CAP) > 5.0
    assert ideal - hand_return_loss(50.0, PAD_CAP) > 15.0


# ------------------------------------------------------------------------------
# Worst of the two steady bits
# ------------------------------------------------------------------------------

def write_port(path, resistance, pad_cap=PAD_CAP):
    frequency = np.logspace(7, np.log10(TOP), 81)
    impedance = resistance / (1 + 1j * np.pi * frequency * resistance * pad_cap)
    voltage = impedance / (impedance + 100.0)
    with open(path, "w") as handle:
        for f, v in zip(frequency, voltage):
            handle.write(f" {f:.8e}  {v.real:.8e}  {f:.8e}  {v.imag:.8e}\n")


@pytest.mark.parametrize("one, zero", [(90.0, 120.0), (120.0, 90.0)])
def test_weaker_bit_is_taken_in_both_orders(tmp_path, one, zero):
    write_port(tmp_path / "port_one.txt", one)
    write_port(tmp_path / "port_zero.txt", zero)
    figures = read_figures(txdrv_rl.figures(tmp_path))
    weaker = min(hand_return_loss(one, PAD_CAP), hand_return_loss(zero, PAD_CAP))
    assert figures["return_loss_db"] == pytest.approx(weaker, abs=0.006)
    assert figures["return_loss_one_db"] == pytest.approx(hand_return_loss(one, PAD_CAP), abs=0.01)
    assert figures["return_loss_zero_db"] == pytest.approx(hand_return_loss(zero, PAD_CAP), abs=0.01)


# ------------------------------------------------------------------------------
# Missing and garbled runs
# ------------------------------------------------------------------------------

def test_missing_state_fails(tmp_path):
    write_port(tmp_path / "port_one.txt", 100.0)
    with pytest.raises(pad.PadError, match="missing"):
        txdrv_rl.figures(tmp_path)


def test_garbled_port_fails(tmp_path):
    (tmp_path / "port_one.txt").write_text((CASES / "garbled_port.txt").read_text())
    write_port(tmp_path / "port_zero.txt", 100.0)
    with pytest.raises(pad.PadError, match="garbled"):
        txdrv_rl.figures(tmp_path)


def test_open_port_fails(tmp_path):
    frequency = np.logspace(7, np.log10(TOP), 11)
    rows = "".join(f" {f:.8e}  1.0  {f:.8e}  0.0\n" for f in frequency)
    (tmp_path / "port_one.txt").write_text(rows)
    write_port(tmp_path / "port_zero.txt", 100.0)
    with pytest.raises(pad.PadError, match="open port"):
        txdrv_rl.figures(tmp_path)


def test_script_without_a_run_exits_non_zero(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert "return_loss_db" not in result.stdout
    assert "missing" in result.stderr
