# ==============================================================================
# test_supply.py  Group ammeters and the energy of each group
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

from aalspur import pad, supply

ROOT    = Path(__file__).resolve().parent.parent
CASES   = Path(__file__).resolve().parent / "cases" / "pad"
UI      = pad.UI
VDD     = 1.2
WINDOW  = (4e-9, 52e-9)

sys.path.insert(0, str(ROOT / "benches"))
import benchlib
import power

# ------------------------------------------------------------------------------
# Small two-level netlist
# ------------------------------------------------------------------------------

# Each load draws vdd / (r1 + r2) from its supply pin, and chip adds its core.
NETLIST = """\
.subckt load a vdd vss r1=1k r2=1k
ra vdd a {r1}
rb a vss {r2}
.ends load

.subckt core vdd vss
xfast  f vdd vss  load r1=100 r2=200
xslow  s vdd vss  load r1=1k r2=2k
cw_f   f vss 1f
.ends core

.subckt chip vdd
+ vss
xclk   c  vdd vss load r1=500 r2=700
xin    vdd vss core
xdiv   d  vdd vss load r1=2k r2=4k
.ends chip
"""

GROUPS = {
    "clock": ["xclk", "xdiv"],
    "fast":  ["xin.xfast"],
    "slow":  ["xin.xslow"],
}

# Expected currents into each group, in A
EXPECTED = {"clock": VDD / 1200 + VDD / 6000, "fast": VDD / 300, "slow": VDD / 3000}


def test_each_group_gets_its_own_supply_net():
    text, vectors = supply.ammeter_netlist(NETLIST, GROUPS, "chip", "xtop")
    assert "xclk   c  vdd_clock vss load r1=500 r2=700" in text
    assert "xdiv   d  vdd_clock vss load r1=2k r2=4k" in text
    assert "xfast  f vdd_fast vss  load r1=100 r2=200" in text
    assert "xslow  s vdd_slow vss  load r1=1k r2=2k" in text
    assert "xin    vdd vss core" in text
    assert vectors == {"clock": "i(v.xtop.vsupply_clock)", "fast": "i(v.xtop.xin.vsupply_fast)",
                       "slow": "i(v.xtop.xin.vsupply_slow)"}


def test_ammeters_sit_in_the_subcircuit_of_their_group():
    text, _ = supply.ammeter_netlist(NETLIST, GROUPS, "chip", "xtop")
    core = text[text.index(".subckt core"):text.index(".ends core")]
    chip = text[text.index(".subckt chip"):]
    assert "vsupply_fast vdd vdd_fast 0" in core and "vsupply_slow vdd vdd_slow 0" in core
    assert "vsupply_clock vdd vdd_clock 0" in chip and "vsupply_clock" not in core
    assert text.index("vsupply_slow") < text.index(".ends core")
    assert text.index("vsupply_clock") < text.index(".ends chip")


def test_netlist_is_not_changed_in_place():
    before = str(NETLIST)
    supply.ammeter_netlist(NETLIST, GROUPS, "chip", "xtop")
    assert NETLIST == before


@pytest.mark.parametrize("groups, message", [
    ({**GROUPS, "clock": ["xclk"]}, "xdiv in chip draws from vdd outside every group"),
    ({"clock": ["xclk", "xdiv"], "fast": ["xin.xfast"]}, "xslow in core draws from vdd"),
    ({"clock": ["xclk", "xdiv"]}, "xin in chip draws from vdd"),
    ({**GROUPS, "again": ["xclk"]}, "in groups clock and again"),
    ({**GROUPS, "clock": ["xclk", "xdiv", "xmissing"]}, "xmissing is not in subcircuit chip"),
    ({**GROUPS, "clock": ["xclk", "xdiv", "xnone.xfast"]}, "xnone of xnone.xfast is not in"),
    ({"clock": ["xclk", "xdiv", "xin.xfast", "xin.xslow"]}, "spans subcircuits chip, core"),
    ({**GROUPS, "empty": []}, "at least one instance"),
    ({}, "no block groups"),
])
def test_bad_groups_fail(groups, message):
    with pytest.raises(supply.SupplyError, match=message):
        supply.ammeter_netlist(NETLIST, groups, "chip", "xtop")


@pytest.mark.parametrize("old, new, message", [
    ("cw_f   f vss 1f", "cw_f   f vdd 1f", "cw_f in core draws from vdd outside every group"),
    ("xdiv   d  vdd vss", "xdiv   d  vdd vdd", "xdiv in chip has 2 vdd pins"),
    ("xin    vdd vss core", "xin    vdd vss load", "instance xin.xfast is not in subcircuit load"),
    (".ends core", "", "opens inside core"),
    ("xdiv   d  vdd vss load r1=2k r2=4k", "xdiv   vdd vss core", "core holds groups and is placed 2 times"),
])
def test_bad_netlists_fail(old, new, message):
    text = NETLIST.replace(old, new)
    with pytest.raises(supply.SupplyError, match=message):
        supply.ammeter_netlist(text, GROUPS, "chip", "xtop")


def test_unknown_top_fails():
    with pytest.raises(supply.SupplyError, match="top subcircuit nokit"):
        supply.ammeter_netlist(NETLIST, GROUPS, "nokit", "xtop")


def ammeter_run(folder):
    text, vectors = supply.ammeter_netlist(NETLIST, GROUPS, "chip", "xtop")
    (folder / "chip.spice").write_text(text)
    names = list(vectors)
    currents = " ".join(vectors[name] for name in names)
    deck = folder / "chip_run.sp"
    deck.write_text(f"""* group ammeters on resistive loads
.include {folder / 'chip.spice'}
vdd  vdd 0 {VDD}
xtop vdd 0 chip
.save i(vdd) {currents}
.control
tran 10p 1n
wrdata groups.txt i(vdd) {currents}
.endc
.end
""")
    benchlib.run_ngspice(deck, folder)
    return names, pad.read_columns(folder / "groups.txt", 2 * (len(names) + 1))


def test_ammeters_read_each_group_in_ngspice(tmp_path):
    names, data = ammeter_run(tmp_path)
    for index, name in enumerate(names, start=2):
        assert np.allclose(data[:, index], EXPECTED[name], rtol=1e-6), name
    assert np.allclose(data[:, 1], -sum(EXPECTED.values()), rtol=1e-6)

    result = supply.group_energy(data[:, 0], data[:, 1], dict(zip(names, data[:, 2:].T)), VDD, (0.2e-9, 0.8e-9))
    assert result.groups["fast"].power == pytest.approx(VDD ** 2 / 300, rel=1e-6)
    assert abs(result.rest.power) < 1e-9 * result.total.power


# ------------------------------------------------------------------------------
# The lane's own groups
# ------------------------------------------------------------------------------

def lane_text():
    return (ROOT / "circuits" / "lane.spice").read_text()


def test_lane_groups_cover_every_block():
    text, vectors = supply.ammeter_netlist(lane_text(), power.GROUPS, "lane", "xlane")
    assert list(vectors) == list(power.GROUPS)
    assert vectors["output"] == "i(v.xlane.xtx.vsupply_output)"
    assert vectors["serialiser"] == "i(v.xlane.vsupply_serialiser)"
    instances = [line.split() for line in text.splitlines() if line.startswith("x")]
    on_supply = [fields[0] for fields in instances if "vdd" in fields[1:]]
    assert on_supply == ["xtx"]
    assert sum(1 for fields in instances if "vdd_serialiser" in fields) == 15
    assert sum(1 for fields in instances if fields[-1] == "latch_mux") == 15


def test_lane_missing_a_latch_fails():
    groups = dict(power.GROUPS, serialiser=power.GROUPS["serialiser"][:-1])
    with pytest.raises(supply.SupplyError, match="xm2 in lane draws from vdd"):
        supply.ammeter_netlist(lane_text(), groups, "lane", "xlane")


def test_lane_deck_takes_the_copy_and_writes_the_groups(tmp_path):
    import lanedeck
    env = {"root": ROOT, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice",
           "corner": "typical", "vdd": VDD}
    bits = [0, 1] * 600
    plain = lanedeck.deck(env, tmp_path / "ch24.spice", bits, power.STOP, lanedeck.PRESET)
    probed = power.ammeter_deck(env, plain, tmp_path)
    assert str(ROOT / "circuits" / "lane.spice") not in probed
    assert f".include {tmp_path / 'lane_ammeters.spice'}" in probed
    assert "wrdata supply.txt i(vdd)\n" in probed
    assert "wrdata groups.txt i(vdd) i(v.xlane.vsupply_clock) " in probed

    # Every other line of the lane deck is kept
    removed = set(plain.splitlines()) - set(probed.splitlines())
    assert removed == {f".include {ROOT / 'circuits' / 'lane.spice'}"}
    assert (tmp_path / "lane_ammeters.spice").read_text().count("vsupply_") == len(power.GROUPS)


# ------------------------------------------------------------------------------
# Energy of each group
# ------------------------------------------------------------------------------

def steady(currents, total=None):
    t = np.linspace(0, 100e-9, 1001)
    groups = {name: np.full(t.size, value) for name, value in currents.items()}
    total = -sum(currents.values()) if total is None else total
    return t, np.full(t.size, total), groups


def test_energy_of_steady_groups():
    t, total, groups = steady({"clock": 1e-3, "output": 4e-3, "bias": 0.5e-3})
    result = supply.group_energy(t, total, groups, VDD, (10e-9, 60.8e-9))
    assert result.total.power == pytest.approx(6.6e-3, rel=1e-9)
    assert result.groups["clock"].power == pytest.approx(1.2e-3, rel=1e-9)
    assert result.groups["output"].energy == pytest.approx(1.92e-12, rel=1e-9)
    assert result.groups["bias"].energy == pytest.approx(0.24e-12, rel=1e-9)
    assert list(result.groups) == ["clock", "output", "bias"]
    assert result.rest.power == pytest.approx(0.0, abs=1e-15)


def test_groups_add_up_to_the_file_total():
    data = pad.read_columns(CASES / "supply_groups.txt", 8)
    names = ["steady", "half", "quarter"]
    result = supply.group_energy(data[:, 0], data[:, 1], dict(zip(names, data[:, 2:].T)), VDD, WINDOW)
    assert result.total.power == pytest.approx(12e-3, rel=1e-3)
    assert [result.groups[name].energy for name in names] == pytest.approx([0.96e-12, 1.44e-12, 2.4e-12], rel=1e-3)
    assert sum(share.power for share in result.groups.values()) + result.rest.power == pytest.approx(
        result.total.power, rel=1e-12)
    assert abs(result.rest.power) < 1e-6 * result.total.power


def test_a_missing_group_column_fails():
    with pytest.raises(pad.PadError, match="columns"):
        pad.read_columns(CASES / "supply_groups_missing.txt", 8)


def test_a_group_left_out_fails():
    t, total, groups = steady({"clock": 1e-3, "output": 4e-3}, total=-5.5e-3)
    with pytest.raises(supply.SupplyError, match="leave 0.6000 mW of 6.6000 mW"):
        supply.group_energy(t, total, groups, VDD, (10e-9, 60e-9))


def test_a_small_rest_is_kept():
    t, total, groups = steady({"clock": 1e-3, "output": 4e-3}, total=-5.004e-3)
    result = supply.group_energy(t, total, groups, VDD, (10e-9, 60e-9))
    assert result.rest.power == pytest.approx(4.8e-6, rel=1e-6)
    assert result.rest.energy == pytest.approx(4.8e-6 * UI, rel=1e-6)


def test_a_reversed_ammeter_fails():
    t, total, groups = steady({"clock": 1e-3, "output": -4e-3}, total=-5e-3)
    with pytest.raises(supply.SupplyError, match="output .* wrong sign"):
        supply.group_energy(t, total, groups, VDD, (10e-9, 60e-9))


def test_a_reversed_supply_fails():
    t, total, groups = steady({"clock": 1e-3}, total=1e-3)
    with pytest.raises(pad.PadError, match="wrong sign"):
        supply.group_energy(t, total, groups, VDD, (10e-9, 60e-9))


@pytest.mark.parametrize("groups", [{}, {"clock": np.full(5, 1e-3)}, {"clock": np.full(1001, np.nan)}])
def test_bad_group_currents_fail(groups):
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(pad.PadError):
        supply.group_energy(t, np.full(t.size, -1e-3), groups, VDD, (10e-9, 60e-9))
