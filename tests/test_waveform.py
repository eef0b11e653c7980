"""Edge and word readers."""

import numpy as np
import pytest

from measure.waveform import rising_edges, word
from measure.wrdata import WrData


def test_rising_edges_are_interpolated_and_ignore_falling_ones():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 0.0, 2.0])
    assert rising_edges(time, values, 0.5) == pytest.approx([0.5, 3.25])


def test_falling_edges_by_negation():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([1.0, 0.0, 1.0])
    assert rising_edges(time, -values, -0.25) == pytest.approx([0.75])


def test_word_is_least_significant_bit_first():
    scale = np.array([0.0, 1.0])
    wave = WrData(("b0", "b1", "b2"), scale, np.array([[0.0, 1.8], [1.8, 1.8], [0.0, 0.0]]))
    assert word(wave, ["b0", "b1", "b2"], np.array([0.0, 1.0]), 0.9).tolist() == [2, 3]
    assert word(wave, ["b2", "b1", "b0"], np.array([1.0]), 0.9).tolist() == [6]


def test_word_of_a_missing_vector_fails():
    wave = WrData(("b0",), np.array([0.0, 1.0]), np.array([[0.0, 1.8]]))
    with pytest.raises(Exception):
        word(wave, ["b0", "b1"], np.array([0.5]), 0.9)
