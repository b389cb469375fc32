# ==============================================================================
# test_lines.py  Delay-line currents and fit
# ==============================================================================

import pytest

from aalspur import lines

NETLIST = """
* two lines
.subckt line_a d code1 code0 ibn out vdd vss
xdiode ibn ibn vss vss sg13_lv_nmos w=1u l=1u m=32 as=0.34p  ; takes the 20 uA
xleg0 leg0 ibn vss vss sg13_lv_nmos w=1u l=1u m=48 as=0.34p  ; code 0
xleg1 leg1 ibn vss vss sg13_lv_nmos w=1u l=1u m=32
xleg2 leg2 ibn vss vss sg13_lv_nmos w=1u l=1u m=16
xleg3 leg3 ibn vss vss sg13_lv_nmos w=1u l=1u m=8
xsrc1 s1 bp vdd vdd sg13_lv_pmos w=2u l=0.26u m=10
.ends line_a
.subckt line_b d ibn out vdd vss
xdiode ibn ibn vss vss sg13_lv_nmos w=1u l=1u m=4
xleg0 leg0 ibn vss vss sg13_lv_nmos w=1u l=1u m=4
.ends line_b
"""


# Code currents
def test_leg_currents_mirror_the_reference():
    currents = lines.leg_currents(NETLIST, "line_a", 20e-6)
    assert currents == pytest.approx([30e-6, 20e-6, 10e-6, 5e-6], rel=1e-12)


def test_leg_currents_of_the_committed_lines():
    from pathlib import Path
    root = Path(__file__).resolve().parent.parent
    early = lines.leg_currents((root / "circuits" / "dly_early.spice").read_text(), "dly_early", 20e-6)
    late = lines.leg_currents((root / "circuits" / "dly_late.spice").read_text(), "dly_late", 20e-6)
    assert early == pytest.approx([30e-6, 21.25e-6, 16.25e-6, 13.125e-6], rel=1e-12)
    assert late == pytest.approx([75e-6, 40e-6, 27.5e-6, 21.875e-6], rel=1e-12)


def test_leg_currents_refuse_a_missing_leg_or_line():
    with pytest.raises(lines.LineError, match="xleg1"):
        lines.leg_currents(NETLIST, "line_b", 20e-6)
    with pytest.raises(lines.LineError, match="no subcircuit"):
        lines.leg_currents(NETLIST, "line_c", 20e-6)


# Fit
def test_fit_returns_the_parts_of_an_exact_line():
    currents = [30e-6, 20e-6, 10e-6, 5e-6]
    delays = [50e-12 + 3e-15 / current for current in currents]
    result = lines.fit(delays, currents)
    assert result.fixed == pytest.approx(50e-12, rel=1e-9)
    assert result.term == pytest.approx(3e-15, rel=1e-9)
    assert result.rms < 1e-18 and result.worst < 1e-18


def test_fit_follows_a_doubled_term_and_a_shifted_fixed_part():
    currents = [30e-6, 20e-6, 10e-6, 5e-6]
    base = lines.fit([50e-12 + 3e-15 / current for current in currents], currents)
    doubled = lines.fit([50e-12 + 6e-15 / current for current in currents], currents)
    shifted = lines.fit([70e-12 + 3e-15 / current for current in currents], currents)
    assert doubled.term == pytest.approx(2 * base.term, rel=1e-9)
    assert doubled.fixed == pytest.approx(base.fixed, rel=1e-9)
    assert shifted.fixed == pytest.approx(base.fixed + 20e-12, rel=1e-9)


def test_fit_reports_the_residual_of_a_bent_line():
    currents = [30e-6, 20e-6, 10e-6, 5e-6]
    delays = [50e-12 + 3e-15 / current for current in currents]
    delays[2] += 4e-12
    result = lines.fit(delays, currents)
    assert result.worst > 1e-12
    assert result.rms > 0.5e-12


def test_fit_refuses_swapped_or_garbled_inputs():
    with pytest.raises(lines.LineError):
        lines.fit([1e-12, 2e-12, 3e-12], [1e-6, 2e-6, 3e-6, 4e-6])
    with pytest.raises(lines.LineError):
        lines.fit([1e-12, 2e-12, float("nan"), 3e-12], [1e-6, 2e-6, 3e-6, 4e-6])
    with pytest.raises(lines.LineError):
        lines.fit([1e-12, 2e-12, 3e-12, 4e-12], [1e-6, -2e-6, 3e-6, 4e-6])
    with pytest.raises(lines.LineError, match="same current"):
        lines.fit([1e-12, 2e-12, 3e-12, 4e-12], [2e-6] * 4)
