# ==============================================================================
# test_benchlib_controls.py  Known answers of the transmitter's control bits
# ==============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import benchlib  # noqa: E402


def test_codes_split_into_high_and_low_bits():
    bits = benchlib.transmitter_controls({"pe_cur": 1, "early": 2, "late": 3})
    assert bits == {"pe1": 0, "pe0": 1, "e1": 1, "e0": 0, "l1": 1, "l0": 1}


def test_lane_levels_hold_the_same_transmitter_bits():
    preset = {"dcc": 22, "pe_cur": 3, "early": 0, "late": 2}
    text = benchlib.control_levels(preset)
    expected = {"pe1": 1, "pe0": 1, "e1": 0, "e0": 0, "l1": 1, "l0": 0,
                "dcc4": 1, "dcc3": 0, "dcc2": 1, "dcc1": 1, "dcc0": 0}
    for name, bit in expected.items():
        assert benchlib.static_levels([(name, bit)]) in text
