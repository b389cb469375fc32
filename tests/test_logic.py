# ==============================================================================
# test_logic.py  Logic judges, port list and the duty search on Icarus
# ==============================================================================

import re
import shutil
from pathlib import Path

import pytest

from aalspur import logic
from aalspur.detector import Detector, read_table

CASES = Path(__file__).parent / "cases" / "logic"


@pytest.fixture(scope="module")
def plan():
    return read_table(CASES / "dcc_plan.txt")


def _words(count):
    return [(index + 1) | ((0xC000 | (index + 1)) << 16) for index in range(count)]


def _halves(words):
    return [half for word in words for half in (word & 0xFFFF, word >> 16)]


# ------------------------------------------------------------------------------
# Gearbox order
# ------------------------------------------------------------------------------

def test_halves_in_order_pass():
    words = _words(10)
    assert logic.word_order_errors([0, 0, 0] + _halves(words[2:]), words) == []


def test_swapped_halves_fail():
    words = _words(10)
    halves = [half for word in words for half in (word >> 16, word & 0xFFFF)]
    assert logic.word_order_errors(halves, words)


def test_mixed_word_fails():
    words = _words(10)
    halves = _halves(words)
    halves[5] = words[3] >> 16
    assert logic.word_order_errors(halves, words) == [5]


def test_no_word_at_the_output_fails():
    with pytest.raises(ValueError):
        logic.word_order_errors([0] * 20, _words(10))


def test_serial_order_is_bit_0_first():
    assert logic.halves_to_bits([0x0001, 0x8000]) == [1] + [0] * 30 + [1]


# ------------------------------------------------------------------------------
# Reset test counting
# ------------------------------------------------------------------------------

def test_unknown_bits_are_a_union_over_samples():
    early = {"dcc": ["10000", "1x000"], "pd": ["1", "0"]}
    late = {"dcc": ["1x000", "10000"], "pd": ["0", "z"]}
    assert logic.unknown_bits(early) == {"dcc": 1, "pd": 0}
    assert logic.unknown_bits(late) == {"dcc": 1, "pd": 1}
    assert logic.unknown_bits({"d": ["x1z0", "0x10"]}) == {"d": 3}


def test_unknown_bits_bad_input_fails():
    with pytest.raises(ValueError):
        logic.unknown_bits({"dcc": []})
    with pytest.raises(ValueError):
        logic.unknown_bits({"dcc": ["10000", "100"]})


def test_output_ports_of_the_top():
    ports = logic.output_ports()
    assert ports["dcc"] == 5
    assert ports["d"] == 16
    assert ports["swap"] == 1
    assert "cmp_out" not in ports


def test_top_without_outputs_fails(tmp_path):
    top = tmp_path / "top.sv"
    top.write_text("module top (input logic a);\nendmodule\n")
    with pytest.raises(logic.LogicError):
        logic.output_ports(top)


def test_presets_package(tmp_path):
    found = logic.presets()
    assert set(found) == {"PE_CUR_24", "EARLY_24", "LATE_24", "PE_CUR_8", "EARLY_8", "LATE_8"}
    broken = tmp_path / "presets_pkg.sv"
    broken.write_text("package presets_pkg;\n  localparam logic [1:0] PE_CUR_24 = 2'd3;\nendpackage\n")
    with pytest.raises(logic.LogicError, match="EARLY_24"):
        logic.presets(broken)


# ------------------------------------------------------------------------------
# Duty judge
# ------------------------------------------------------------------------------

def _raw(code, straight, swapped, timeout=0, found=(1, 1)):
    return {"name": "case", "reached_send": True, "code": code, "straight": straight,
            "swapped": swapped, "timeout": timeout, "straight_found": found[0],
            "swapped_found": found[1], "dcc_out": code}


def test_judge_duty_passes_the_model_answer(plan):
    case = logic.duty_case("case", plan, 11.0, 0.462)
    assert logic.judge(case, _raw(25, 23, 26)) == []


def test_judge_duty_catches_a_truncated_mean(plan):
    case = logic.duty_case("case", plan, 11.0, 0.462)
    assert any("more than one step" in reason for reason in logic.judge(case, _raw(24, 23, 26)))


def test_judge_duty_catches_a_skipped_swapped_pass(plan):
    case = logic.duty_case("case", plan, 11.0, 0.462)
    assert any("swapped flip" in reason for reason in logic.judge(case, _raw(23, 23, 23)))


def test_judge_duty_timeouts(plan):
    reachable = logic.duty_case("case", plan, 0.0, 0.46)
    assert logic.judge(reachable, _raw(25, 25, 25, timeout=1))
    unreachable = logic.duty_case("case", plan, 0.0, 0.35)
    assert logic.judge(unreachable, _raw(31, 31, 31, timeout=1, found=(0, 0))) == []
    assert logic.judge(unreachable, _raw(31, 31, 31, timeout=0, found=(0, 0)))
    assert logic.judge(unreachable, _raw(16, 31, 31, timeout=1, found=(0, 0)))


def test_tie_case_puts_the_threshold_on_the_code(plan):
    straight = logic.tie_case("case", plan, 0.5, 14, swap=False)
    detector = Detector(straight["table"], straight["offset_mv"], 0.5, straight["tau_ns"])
    assert straight["offset_mv"] == pytest.approx(-7.5)
    assert detector.flip_code(False) == (14, True)
    assert detector.flip_codes(False, 0.1) == [13, 14]

    swapped = logic.tie_case("case", plan, 0.5, 14, swap=True)
    detector = Detector(swapped["table"], swapped["offset_mv"], 0.5, swapped["tau_ns"])
    assert swapped["offset_mv"] == pytest.approx(7.5)
    assert detector.flip_codes(True, 0.1) == [13, 14]


def test_judge_duty_tie_accepts_either_neighbour_but_no_time_out(plan):
    case = logic.tie_case("case", plan, 0.5, 14, swap=False)
    assert logic.judge(case, _raw(13, 14, 12)) == []
    assert logic.judge(case, _raw(13, 13, 12)) == []
    assert any("straight flip" in reason for reason in logic.judge(case, _raw(14, 15, 12)))
    assert any("time-out" in reason
               for reason in logic.judge(case, _raw(13, 14, 12, timeout=1, found=(0, 0))))


def test_judge_duty_needs_send_and_the_code_at_the_output(plan):
    case = logic.duty_case("case", plan, 0.0, 0.46)
    assert logic.judge(case, dict(_raw(25, 25, 25), reached_send=False, state_name="DUTY"))
    assert logic.judge(case, dict(_raw(25, 25, 25), dcc_out=16))
    with pytest.raises(logic.LogicError):
        logic.judge(case, dict(_raw(25, 25, 25), name="other"))


# ------------------------------------------------------------------------------
# Checker judge
# ------------------------------------------------------------------------------

def test_judge_checker_dead_streams():
    case = {"kind": "checker", "name": "dead", "stream": "stuck0", "words": 200}
    assert logic.judge(case, {"name": "dead", "locked": 0, "errors": 3, "lock_lost": 0}) == []
    assert logic.judge(case, {"name": "dead", "locked": 0, "errors": 0, "lock_lost": 0})
    assert logic.judge(case, {"name": "dead", "locked": 1, "errors": 3, "lock_lost": 0})


def test_judge_checker_clean_stream():
    case = {"kind": "checker", "name": "clean", "stream": "prbs7", "words": 200, "injected": 3}
    assert logic.judge(case, {"name": "clean", "locked": 1, "errors": 3, "lock_lost": 0}) == []
    assert logic.judge(case, {"name": "clean", "locked": 1, "errors": 6, "lock_lost": 0})
    assert logic.judge(case, {"name": "clean", "locked": 0, "errors": 3, "lock_lost": 0})


# ------------------------------------------------------------------------------
# Duty search on Icarus
# ------------------------------------------------------------------------------

def test_search_with_offset(plan, tmp_path):
    result = logic.search_code(plan, 10.0, 0.46, 150.0, tmp_path)
    assert (result["straight"], result["swapped"], result["code"]) == (24, 27, 26)
    assert result["timeout"] == 0
    decisions = [event for event in result["trace"] if event[0] == "decide"]
    assert len(decisions) == 12
    assert [event[3] for event in decisions] == [0] * 6 + [1] * 6


def test_search_at_35_percent_times_out(plan, tmp_path):
    result = logic.search_code(plan, 0.0, 0.35, 150.0, tmp_path)
    assert result["timeout"] == 1
    assert result["code"] == 31
    assert not result["straight_found"] and not result["swapped_found"]


@pytest.mark.parametrize("swap", [False, True])
def test_search_keeps_a_pass_that_disagrees_on_a_tie(plan, tmp_path, swap):
    case = logic.tie_case("tie", plan, 0.5, 14, swap)
    raw = logic.simulate(tmp_path, "run_cases", {"cases": [case]})["cases"][0]
    assert logic.judge(case, raw) == []
    assert raw["timeout"] == 0
    assert (raw["straight"], raw["swapped"], raw["code"]) == ((12, 14, 13) if swap else (14, 12, 13))

    # The search decided code 14 below and the check at 14 above
    name = "swapped" if swap else "straight"
    at_tie = [event[4] ^ event[3] for event in raw["trace"]
              if event[0] == "decide" and event[2] == 14 and event[3] == int(swap)]
    assert at_tie == [0, 1], f"{name} pass decisions at code 14: {at_tie}"


def test_settle_default_covers_five_slow_time_constants():
    text = (logic.RTL / "registers.sv").read_text()
    match = re.search(r"SETTLE_CYCLES\s*=\s*16'd(\d+)", text)
    assert match is not None
    assert int(match.group(1)) == logic.SETTLE_CYCLES
    # Slow-corner filter tau of the duty bench, 228 ns
    assert logic.SETTLE_CYCLES * logic.WORD_NS >= 5 * 228.0


def test_search_without_icarus_fails(plan, tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(logic.LogicError, match="Icarus"):
        logic.search_code(plan, 0.0, 0.46, 150.0, tmp_path)


def test_search_with_a_garbled_table_fails(plan, tmp_path):
    with pytest.raises(ValueError):
        logic.search_code(list(plan)[:20], 0.0, 0.46, 150.0, tmp_path)
