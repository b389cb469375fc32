# ==============================================================================
# test_duty_deck.py  Held tree of the duty bench's pattern decks
# ==============================================================================

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import duty  # noqa: E402
from benchlib import BenchError  # noqa: E402

CELLS = ROOT / "tests" / "cases" / "duty" / "held_cells.spice"
TOP   = ROOT / "circuits" / "lane.spice"
HELD  = (["xdiv2", "xdiv3", "xdiv4"] + [f"xm16_{k}" for k in range(8)]
         + [f"xm8_{k}" for k in range(4)] + ["xm4_0", "xm4_1"])


def env(vdd=1.2):
    return {"root": ROOT, "netlist": CELLS, "vdd": vdd}


def instances(text, cell):
    body = re.search(rf"^\.subckt {cell}\b.*?^\.ends {cell}", text, flags=re.M | re.S).group(0)
    return [line.split()[0] for line in body.splitlines()[1:-1] if line.startswith("x")]


# ------------------------------------------------------------------------------
# Levels behind the held tree
# ------------------------------------------------------------------------------

def test_serial_inputs_of_both_words():
    assert duty.serial_inputs(0x5555) == (1, 0)
    assert duty.serial_inputs(0xAAAA) == (0, 1)


def test_word_that_moves_the_tree_fails():
    with pytest.raises(BenchError, match="static"):
        duty.serial_inputs(0x0001)


def test_last_stage_starts_at_the_word():
    nodes = duty.tree_levels(0xAAAA)[0]
    assert nodes == {"xm2.a_hold": 0, "xm2.a_n": 1, "xm2.b_hold": 1, "xm2.b_n": 0,
                     "xm2.b_late": 1, "xm2.c_n": 0}
    assert duty.free_nodes(0x5555) == {"xm2.a_n": 0, "xm2.b_n": 1, "xm2.c_n": 1}


# ------------------------------------------------------------------------------
# Held lane
# ------------------------------------------------------------------------------

def test_transistor_counts_go_through_nested_cells():
    counts = duty.mos_counts(duty.subcircuits(CELLS.read_text()))
    assert counts["latch_mux"] == 2
    assert counts["div2"] == 3
    assert counts["ckin"] == 2


def test_held_cells_become_draw_sinks_in_the_same_place():
    text = duty.held_lane(env(), 0x5555)
    order = instances(text, "lane_held")
    whole = instances(TOP.read_text(), "lane")
    assert order == [f"{name}_draws" if name in HELD else name for name in whole]


def test_sinks_draw_as_often_as_the_cells_they_hold():
    text = duty.held_lane(env(), 0x5555)
    assert instances(text, "draws_latch_mux") == ["xdraw0", "xdraw1"]
    assert instances(text, "draws_div2") == ["xdraw0", "xdraw1", "xdraw2"]
    sink = re.search(r"^rdraw .*$", text, flags=re.M).group(0)
    assert sink.count("agauss(") == 24


def test_held_nets_lose_their_wires_and_s2_holds_the_word():
    text = duty.held_lane(env(1.14), 0xAAAA)
    for wire in ("cw_s8_0", "cw_s4_3", "cw_ck4", "cw_ck4b", "cw_ckpar", "cw_ckparb", "cw_ckword"):
        assert not re.search(rf"^{wire}\s", text, flags=re.M)
    for wire in ("cw_ck2", "cw_s2_0", "cw_serial", "cw_ck"):
        assert re.search(rf"^{wire}\s", text, flags=re.M)
    assert re.search(r"^vheld_0\s+s2_0 vss 0\.0000$", text, flags=re.M)
    assert re.search(r"^vheld_1\s+s2_1 vss 1\.1400$", text, flags=re.M)


def test_kept_transistors_skip_the_held_cells():
    kept = duty.lane_devices(CELLS, TOP)
    assert "xckin.xi.xn.nsg13_lv_nmos" in kept
    assert "xdiv1.xn.nsg13_lv_nmos" in kept
    assert not any(path.startswith(("xdiv2.", "xm16_", "xm8_", "xm4_")) for path in kept)
    assert sum(path.startswith("xm2.") for path in kept) == 2


def test_cell_without_transistors_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS.read_text().replace("xa y a vss vss sg13_lv_nmos w=1u l=0.13u\n", "")
                     .replace("xb y b vdd vdd sg13_lv_pmos w=2u l=0.13u\n", ""))
    with pytest.raises(BenchError, match="no transistors"):
        duty.held_lane({"root": ROOT, "netlist": cells, "vdd": 1.2}, 0x5555)
