import numpy as np
import pytest

from measure import (LSB_V, THRESHOLDS_V, MeasureError, crossing, linearity, offset_and_full_scale, transitions,
                     transitions_from_decisions)

SWEEP = np.linspace(-0.25, 0.25, 501)


def comparator_signals(thresholds, gain=4.0):
    return gain * (SWEEP[None, :] - np.asarray(thresholds)[:, None])


def test_transitions_of_ideal_comparators():
    shifted = THRESHOLDS_V + 0.0003 * np.arange(15)
    found = transitions(SWEEP, comparator_signals(shifted))
    assert found == pytest.approx(shifted, abs=1e-9)


def test_transitions_interpolate_between_points():
    coarse = np.linspace(-0.25, 0.25, 21)
    signals = 10.0 * (coarse[None, :] - (THRESHOLDS_V + 0.004)[:, None])
    assert transitions(coarse, signals) == pytest.approx(THRESHOLDS_V + 0.004, abs=1e-9)


def test_transitions_from_decisions():
    decisions = (SWEEP[None, :] > THRESHOLDS_V[:, None] + 0.0102).astype(int)
    assert transitions_from_decisions(SWEEP, decisions) == pytest.approx(THRESHOLDS_V + 0.0105, abs=1e-9)


def test_swapped_sign_fails():
    signals = comparator_signals(THRESHOLDS_V)
    signals[3] *= -1
    with pytest.raises(MeasureError, match="comparator 3 falls"):
        transitions(SWEEP, signals)


def test_no_crossing_fails():
    signals = comparator_signals(THRESHOLDS_V)
    signals[14] = -1.0
    with pytest.raises(MeasureError, match="comparator 14 never crosses"):
        transitions(SWEEP, signals)


def test_two_crossings_fail():
    signals = comparator_signals(THRESHOLDS_V)
    signals[5, 300:310] = -0.1
    with pytest.raises(MeasureError, match="comparator 5 crosses 3 times"):
        transitions(SWEEP, signals)


@pytest.mark.parametrize("sweep, signals, message", [
    (SWEEP, comparator_signals(THRESHOLDS_V)[:14], "must be 15 x 501"),
    (SWEEP[::-1], comparator_signals(THRESHOLDS_V), "rise strictly"),
    (SWEEP, np.where(np.isfinite(comparator_signals(THRESHOLDS_V)), np.nan, 0), "NaN"),
    (SWEEP, [1, 2, 3], "2 dimension"),
])
def test_garbled_sweep_fails(sweep, signals, message):
    with pytest.raises(MeasureError, match=message):
        transitions(sweep, signals)


def test_decisions_must_be_binary():
    decisions = (SWEEP[None, :] > THRESHOLDS_V[:, None]) * 0.9
    with pytest.raises(MeasureError, match="0 or 1"):
        transitions_from_decisions(SWEEP, decisions)


def test_ideal_transitions_are_linear():
    result = linearity(THRESHOLDS_V)
    assert result.lsb_v == pytest.approx(LSB_V)
    assert result.worst_dnl == pytest.approx(0, abs=1e-12)
    assert result.worst_inl == pytest.approx(0, abs=1e-12)


def test_gain_error_is_not_nonlinearity():
    result = linearity(2 * THRESHOLDS_V + 0.01)
    assert result.lsb_v == pytest.approx(2 * LSB_V)
    assert result.worst_dnl == pytest.approx(0, abs=1e-12)


def test_one_moved_transition():
    moved = THRESHOLDS_V.copy()
    moved[5] += 0.25 * LSB_V
    result = linearity(moved)
    assert result.dnl.size == 14 and result.inl.size == 15
    assert result.dnl[4] == pytest.approx(0.25)
    assert result.dnl[5] == pytest.approx(-0.25)
    assert result.inl[5] == pytest.approx(0.25)
    assert result.worst_inl == pytest.approx(0.25)


@pytest.mark.parametrize("first, second", [(0.3, 0.45), (0.45, 0.3), (-0.45, 0.3)])
def test_worst_dnl_in_either_order(first, second):
    moved = THRESHOLDS_V.copy()
    moved[3] += first * LSB_V
    moved[9] += second * LSB_V
    result = linearity(moved)
    assert result.dnl[2] == pytest.approx(first)
    assert result.dnl[3] == pytest.approx(-first)
    assert result.dnl[8] == pytest.approx(second)
    assert result.worst_dnl == pytest.approx(0.45)


@pytest.mark.parametrize("squeeze, worst", [(0.3, -0.6), (-0.3, 0.6)])
def test_worst_dnl_keeps_either_sign(squeeze, worst):
    moved = THRESHOLDS_V.copy()
    moved[5] += squeeze * LSB_V
    moved[6] -= squeeze * LSB_V
    result = linearity(moved)
    assert result.dnl[4:7] == pytest.approx(np.array([-worst / 2, worst, -worst / 2]))
    assert result.worst_dnl == pytest.approx(0.6)


@pytest.mark.parametrize("first, second", [(0.2, -0.4), (0.4, -0.2)])
def test_worst_inl_in_either_order(first, second):
    moved = THRESHOLDS_V.copy()
    moved[4] += first * LSB_V
    moved[10] += second * LSB_V
    result = linearity(moved)
    assert result.inl[4] == pytest.approx(first)
    assert result.inl[10] == pytest.approx(second)
    assert result.worst_inl == pytest.approx(0.4)


@pytest.mark.parametrize("values, message", [
    (THRESHOLDS_V[:14], "need 15 transitions"),
    (THRESHOLDS_V[::-1], "not above"),
    (np.append(THRESHOLDS_V[:14], np.inf), "infinity"),
])
def test_bad_transitions_fail(values, message):
    with pytest.raises(MeasureError, match=message):
        linearity(values)


def test_offset_and_full_scale():
    moved = THRESHOLDS_V + 0.003
    moved[14] = 0.175 - 0.0125
    offset_mv, fs_error_lsb = offset_and_full_scale(moved)
    assert offset_mv == pytest.approx(3.0)
    assert fs_error_lsb == pytest.approx(-0.5)


def test_offset_sign_and_full_scale_sign():
    moved = THRESHOLDS_V - 0.002
    moved[14] = 0.175 + 0.005
    offset_mv, fs_error_lsb = offset_and_full_scale(moved)
    assert offset_mv == pytest.approx(-2.0)
    assert fs_error_lsb == pytest.approx(0.2)


def test_offset_needs_fifteen():
    with pytest.raises(MeasureError, match="need 15"):
        offset_and_full_scale(THRESHOLDS_V[1:])


def test_single_crossing_known_answer():
    sweep = np.linspace(-0.01, 0.01, 21)
    assert crossing(sweep, sweep - 0.0025) == pytest.approx(0.0025)
    assert crossing(sweep, 2 * (sweep + 0.004), level=0.002) == pytest.approx(-0.003)


@pytest.mark.parametrize("signal, message", [(lambda s: -s, "sign is swapped"), (lambda s: s + 1, "never crosses"),
                                             (lambda s: np.cos(400 * s), "crosses")])
def test_single_crossing_bad_signal_fails(signal, message):
    sweep = np.linspace(-0.01, 0.01, 21)
    with pytest.raises(MeasureError, match=message):
        crossing(sweep, signal(sweep))
