# ==============================================================================
# test_netlist.py  Known answers of the finger merge of extracted netlists
# ==============================================================================

from aalspur.netlist import merge_parallel

EXTRACTED = """\
* two fingers of one device, written each way round, and a third with other sizes
.subckt cell a b g vdd vss
X0 a g b vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=6u l=1u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=3p pd=4u as=1p ps=2u w=6u l=1u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=2p pd=3u as=2p ps=3u w=6u l=1u pre_layout=0
X3 vdd vdd vdd vdd sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=8u l=1u
X4 a g vdd vdd sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=8u l=1u m=2
+ 
X5 a g vdd vdd sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=8u l=1u
C0 a vss 1.5f
X6 a b vss rppd w=1u l=2u
.ends
"""


def devices(text):
    return [l.split() for l in text.splitlines() if l.startswith("X")]


def test_fingers_merge_either_way_round():
    out = devices(merge_parallel(EXTRACTED))
    nmos = [d for d in out if "sg13_lv_nmos" in d]
    assert len(nmos) == 2
    assert nmos[0][:5] == ["X0", "a", "g", "b", "vss"]
    assert "m=2" in nmos[0]
    assert "m=1" in nmos[1] and "ad=2p" in nmos[1]


def test_swapped_finger_takes_the_first_ones_areas():
    first = devices(merge_parallel(EXTRACTED))[0]
    assert "ad=1p" in first and "as=3p" in first and "pd=2u" in first and "ps=4u" in first


def test_multipliers_add_and_shorted_dummy_goes():
    out = devices(merge_parallel(EXTRACTED))
    pmos = [d for d in out if "sg13_lv_pmos" in d]
    assert len(pmos) == 1
    assert pmos[0][1:5] == ["a", "g", "vdd", "vdd"]
    assert "m=3" in pmos[0]


def test_other_lines_kept_in_place():
    text = merge_parallel(EXTRACTED)
    assert "C0 a vss 1.5f" in text
    assert "X6 a b vss rppd w=1u l=2u" in text
    assert text.index("C0") < text.index("X6") < text.index(".ends")


# Views named in a bench netlist
BENCH_NETLIST = """* The cells of bench lane
* txdrv, extracted by the project
* txdrv
.subckt txdrv a b vdd vss
.ends txdrv
* predrv
.subckt predrv a b vdd vss
.ends predrv
"""


def test_cell_view_reads_the_extraction_mark():
    from aalspur.netlist import cell_view, views_label
    assert cell_view(BENCH_NETLIST, "txdrv") == "extracted"
    assert cell_view(BENCH_NETLIST, "predrv") == "schematic"
    assert views_label(BENCH_NETLIST) == "schematic, output stage extracted"
    plain = BENCH_NETLIST.replace("* txdrv, extracted by the project\n", "")
    assert views_label(plain) == "schematic"


def test_cell_view_refuses_a_missing_cell():
    import pytest
    from aalspur.netlist import cell_view
    with pytest.raises(ValueError, match="txdrv2"):
        cell_view(BENCH_NETLIST, "txdrv2")
