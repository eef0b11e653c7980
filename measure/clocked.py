"""Code transitions of the clocked converter, bracketed by the samples of a slow ramp."""

from bisect import bisect_right
from dataclasses import dataclass

import numpy as np

from .errors import MeasureError, code_array, finite_array
from .linearity import TRANSITIONS
from .quantizer import LSB_V, THRESHOLDS_V


@dataclass(frozen=True)
class ClockedTransitions:
    transitions_v: np.ndarray
    brackets_v: np.ndarray
    inversions: int

    @property
    def errors_lsb(self):
        return (self.transitions_v - THRESHOLDS_V) / LSB_V

    @property
    def resolution_lsb(self):
        return float(np.max(self.brackets_v) / LSB_V)


def _sorted(inputs_v, codes):
    inputs = finite_array(inputs_v, "inputs")
    codes = code_array(codes)
    if codes.size != inputs.size:
        raise MeasureError(f"{codes.size} codes but {inputs.size} inputs")
    order = np.lexsort((codes, inputs))
    return inputs[order], codes[order]


def out_of_order(codes):
    """Fewest samples that must be dropped to leave the codes non-decreasing."""
    tails = []
    for code in codes:
        place = bisect_right(tails, code)
        if place == len(tails):
            tails.append(code)
        else:
            tails[place] = code
    return len(codes) - len(tails)


def _bracket(inputs, codes, boundary):
    above = np.flatnonzero(codes >= boundary)
    if above.size == 0:
        raise MeasureError(f"code {boundary} is never reached, so transition {boundary} has no bracket")
    first = above[0]
    if first == 0:
        raise MeasureError(f"the lowest input is already coded {codes[0]}, so transition {boundary} has no bracket")
    return inputs[first - 1], inputs[first]


def code_bracket(inputs_v, codes, boundary):
    """Inputs either side of the first crossing from below code `boundary` to it or above, sorted by input."""
    if not 1 <= boundary <= TRANSITIONS:
        raise MeasureError(f"boundary {boundary} must lie from 1 to {TRANSITIONS}")
    return _bracket(*_sorted(inputs_v, codes), boundary)


def clocked_transitions(inputs_v, codes):
    """All fifteen transitions, each the midpoint of its bracket, and the samples coded out of order."""
    inputs, codes = _sorted(inputs_v, codes)
    brackets = np.array([_bracket(inputs, codes, k) for k in range(1, TRANSITIONS + 1)])
    return ClockedTransitions(brackets.mean(axis=1), brackets[:, 1] - brackets[:, 0], out_of_order(codes))
