import numpy as np
import pytest

from measure import LSB_V, THRESHOLDS_V, MeasureError, clocked_transitions, code_bracket
from measure.clocked import out_of_order

# samples on half millivolts, so every ideal threshold lies midway between two of them
RAMP = (np.arange(-190, 191) + 0.5) * 1e-3


def coded(inputs, thresholds=THRESHOLDS_V):
    return np.searchsorted(thresholds, inputs, side="left")


def test_ideal_ramp():
    result = clocked_transitions(RAMP, coded(RAMP))
    assert result.transitions_v == pytest.approx(THRESHOLDS_V, abs=1e-12)
    assert result.errors_lsb == pytest.approx(np.zeros(15), abs=1e-9)
    assert result.brackets_v == pytest.approx(np.full(15, 1e-3))
    assert result.resolution_lsb == pytest.approx(0.04)
    assert result.inversions == 0


@pytest.mark.parametrize("shift_mv", [6.0, -9.0])
def test_moved_transition_keeps_its_sign(shift_mv):
    moved = THRESHOLDS_V.copy()
    moved[4] += shift_mv * 1e-3
    result = clocked_transitions(RAMP, coded(RAMP, moved))
    assert result.transitions_v == pytest.approx(moved, abs=1e-12)
    assert result.errors_lsb[4] == pytest.approx(shift_mv / 25)
    assert np.delete(result.errors_lsb, 4) == pytest.approx(np.zeros(14), abs=1e-9)


@pytest.mark.parametrize("order", ["descending", "shuffled"])
def test_samples_are_sorted_by_input(order):
    moved = THRESHOLDS_V + 0.002
    inputs = RAMP[::-1] if order == "descending" else np.random.default_rng(3).permutation(RAMP)
    result = clocked_transitions(inputs, coded(inputs, moved))
    assert result.transitions_v == pytest.approx(moved, abs=1e-12)
    assert result.inversions == 0


@pytest.mark.parametrize("narrow, wide", [(2, 11), (11, 2)])
def test_widest_bracket_in_either_order(narrow, wide):
    inputs = RAMP
    for k, gap in ((narrow, 1), (wide, 2)):
        inputs = inputs[np.abs(inputs - THRESHOLDS_V[k]) > gap * 1e-3]
    result = clocked_transitions(inputs, coded(inputs))
    assert result.transitions_v == pytest.approx(THRESHOLDS_V, abs=1e-12)
    assert result.brackets_v[narrow] == pytest.approx(3e-3)
    assert result.brackets_v[wide] == pytest.approx(5e-3)
    assert result.resolution_lsb == pytest.approx(0.2)


def test_spiked_code_is_counted_and_the_first_crossing_kept():
    codes = coded(RAMP)
    spike = np.flatnonzero(np.isclose(RAMP, 0.0105))[0]
    assert codes[spike] == 8
    codes[spike] = 10
    result = clocked_transitions(RAMP, codes)
    assert result.inversions == 1
    assert result.transitions_v[8] == pytest.approx(0.010)
    assert result.transitions_v[9] == pytest.approx(0.010)
    assert result.brackets_v[9] == pytest.approx(1e-3)


def test_swapped_pair_at_a_transition():
    codes = coded(RAMP)
    step = np.flatnonzero(np.diff(codes))[3]
    codes[[step, step + 1]] = codes[[step + 1, step]]
    result = clocked_transitions(RAMP, codes)
    assert result.inversions == 1
    assert result.transitions_v[3] == pytest.approx(THRESHOLDS_V[3] - 1e-3)


@pytest.mark.parametrize("codes, count", [([0, 1, 2, 3], 0), ([0, 2, 1, 3], 1), ([3, 2, 1, 0], 3),
                                          ([0, 5, 1, 2, 3], 1), ([1, 1, 0, 0], 2), ([4, 4, 4], 0)])
def test_out_of_order_counts(codes, count):
    assert out_of_order(codes) == count


def test_equal_inputs_do_not_count_as_inverted():
    inputs = np.repeat(RAMP, 2)
    codes = np.repeat(coded(RAMP), 2)
    tie = np.flatnonzero(np.isclose(inputs, 0.0005))[1]
    codes[tie] = 7
    result = clocked_transitions(inputs, codes)
    assert result.inversions == 0
    assert result.transitions_v[7] == pytest.approx(0.0005)
    assert result.brackets_v[7] == pytest.approx(0.0, abs=1e-12)


def test_bracket_of_one_boundary():
    inputs = np.arange(-8, 8.5, 0.5) * 1e-3
    codes = np.where(inputs > 0.00125, 8, 7)
    assert code_bracket(inputs, codes, 8) == pytest.approx((0.001, 0.0015))
    assert code_bracket(inputs[::-1], codes[::-1], 8) == pytest.approx((0.001, 0.0015))


@pytest.mark.parametrize("inputs, codes, message", [
    (RAMP, np.minimum(coded(RAMP), 14), "code 15 is never reached"),
    (RAMP, np.minimum(coded(RAMP), 7), "code 8 is never reached"),
    (RAMP, np.maximum(coded(RAMP), 1), "already coded 1"),
    (RAMP[1:], coded(RAMP), "381 codes but 380 inputs"),
    (np.append(RAMP[1:], np.nan), coded(RAMP), "NaN"),
    (RAMP, np.append(coded(RAMP)[1:], 16), "integers 0 to 15"),
    ([], [], "empty"),
])
def test_unbracketed_or_garbled_ramp_fails(inputs, codes, message):
    with pytest.raises(MeasureError, match=message):
        clocked_transitions(inputs, codes)


@pytest.mark.parametrize("boundary", [0, 16])
def test_bracket_boundary_must_exist(boundary):
    with pytest.raises(MeasureError, match="from 1 to 15"):
        code_bracket(RAMP, coded(RAMP), boundary)
