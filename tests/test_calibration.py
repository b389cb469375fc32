# ==============================================================================
# test_calibration.py  Detector model parameter tests
# ==============================================================================

import numpy as np
import pytest

from aalspur import calibration


# ------------------------------------------------------------------------------
# Detector errors
# ------------------------------------------------------------------------------

def test_half_the_ckgen_sum_comes_off():
    errors = calibration.detector_errors({5: (3e-12, 4e-12)}, 0.0, 1.2)
    assert errors == {5: pytest.approx(1.0)}


@pytest.mark.parametrize("common_mv, shift_ps", [(3.0, -1.0), (-3.0, 1.0)])
def test_common_part_of_the_offset_moves_the_balance(common_mv, shift_ps):
    # 3 mV a ps at 1.2 V and an 800 ps period
    errors = calibration.detector_errors({5: (2e-12, 0.0)}, common_mv, 1.2)
    assert errors[5] == pytest.approx(2.0 + shift_ps)


def test_supply_sets_the_scale():
    errors = calibration.detector_errors({5: (0.0, 0.0)}, 2.85, 1.14)
    assert errors[5] == pytest.approx(-1.0)


@pytest.mark.parametrize("measured", [{}, {32: (0.0, 0.0)}, {-1: (0.0, 0.0)},
                                      {3: (np.nan, 0.0)}, {3: (0.0,)}])
def test_bad_measurements_fail(measured):
    with pytest.raises((calibration.CalibrationError, ValueError)):
        calibration.detector_errors(measured, 0.0, 1.2)


# ------------------------------------------------------------------------------
# Model table
# ------------------------------------------------------------------------------

def test_measured_codes_keep_their_values_less_the_input_error():
    table = calibration.model_table({10: -12.0, 12: -8.0}, 0.46, 5.0)
    assert table[10] == pytest.approx(20.0)
    assert table[12] == pytest.approx(24.0)
    assert table[11] == pytest.approx(22.0)


def test_codes_beyond_are_extended_at_the_fill_step():
    table = calibration.model_table({16: -32.0}, 0.46, 5.0)
    assert table.shape == (32,)
    assert table[16] == pytest.approx(0.0)
    assert table[0] == pytest.approx(-80.0)
    assert table[31] == pytest.approx(75.0)


@pytest.mark.parametrize("errors", [{}, {3: np.inf}])
def test_bad_table_input_fails(errors):
    with pytest.raises(calibration.CalibrationError):
        calibration.model_table(errors, 0.46, 5.0)


# ------------------------------------------------------------------------------
# Codes set by a search
# ------------------------------------------------------------------------------

def test_codes_set_include_brackets_and_kept_code():
    result = {"trace": [["code", 0.0, 16], ["decide", 1.0, 16, 0, 1], ["code", 2.0, 8]],
              "straight": 9, "swapped": 12, "code": 11}
    assert calibration.set_codes(result) == {16, 8, 9, 10, 12, 13, 11}


def test_top_code_has_no_code_above():
    result = {"trace": [["code", 0.0, 31]], "straight": 31, "swapped": 31, "code": 31}
    assert calibration.set_codes(result) == {31}


@pytest.mark.parametrize("result", [{}, {"trace": [["code"]], "straight": 1, "swapped": 1, "code": 1},
                                    {"trace": [], "straight": None, "swapped": 1, "code": 1}])
def test_garbled_search_result_fails(result):
    with pytest.raises(calibration.CalibrationError):
        calibration.set_codes(result)
