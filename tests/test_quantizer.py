import numpy as np
import pytest

from measure import LSB_V, THRESHOLDS_V, MeasureError, code_error, ideal_codes


def test_thresholds():
    assert THRESHOLDS_V.size == 15
    assert THRESHOLDS_V[0] == pytest.approx(-0.175)
    assert THRESHOLDS_V[7] == pytest.approx(0.0)
    assert THRESHOLDS_V[14] == pytest.approx(0.175)


def test_ideal_codes():
    inputs = [-0.5, -0.176, -0.174, -0.001, 0.001, 0.024, 0.026, 0.174, 0.176, 0.5]
    assert list(ideal_codes(inputs)) == [0, 0, 1, 7, 8, 8, 9, 14, 15, 15]


def test_input_on_a_threshold_is_below_it():
    assert list(ideal_codes(THRESHOLDS_V)) == list(range(15))


def test_ideal_codes_mid_code_inputs():
    centres = (np.arange(16) - 7.5) * LSB_V
    assert list(ideal_codes(centres)) == list(range(16))


def test_exact_quantizer_has_no_error():
    held = (np.arange(16) - 7.5) * LSB_V
    result = code_error(np.arange(16), held)
    assert result.worst_lsb == 0
    assert result.missing_codes == 0


@pytest.mark.parametrize("first, second, worst, index", [(1, 3, 3, 6), (3, 1, 3, 2)])
def test_worst_error_in_either_order(first, second, worst, index):
    held = (np.arange(16) - 7.5) * LSB_V
    codes = np.arange(16)
    codes[2] += first
    codes[6] -= second
    result = code_error(codes, held)
    assert result.worst_lsb == worst
    assert result.worst_index == index


def test_sign_of_error_does_not_hide_it():
    held = np.full(4, 0.0125)
    assert code_error([8, 8, 6, 8], held).worst_lsb == 2
    assert code_error([8, 8, 10, 8], held).worst_lsb == 2


def test_missing_codes_counted():
    held = (np.arange(16) - 7.5) * LSB_V
    codes = np.arange(16)
    codes[[4, 11]] = [5, 12]
    assert code_error(codes, held).missing_codes == 2
    assert code_error([7] * 3, [0.0, -0.01, -0.02]).missing_codes == 15


@pytest.mark.parametrize("codes, held, message", [
    ([1, 2], [0.0], "2 codes but 1"),
    ([], [], "empty"),
    ([1, 16], [0.0, 0.0], "integers 0 to 15"),
    ([1, -1], [0.0, 0.0], "integers 0 to 15"),
    ([1.5, 2], [0.0, 0.0], "integers 0 to 15"),
    ([1, 2], [0.0, np.nan], "NaN"),
    (["x", 2], [0.0, 0.0], "not numeric"),
])
def test_bad_input_fails(codes, held, message):
    with pytest.raises(MeasureError, match=message):
        code_error(codes, held)
