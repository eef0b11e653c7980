"""Ideal 4-bit quantizer and the per-sample code error against it."""

from dataclasses import dataclass

import numpy as np

from .errors import MeasureError, code_array, finite_array

BITS = 4
CODES = 2 ** BITS
LSB_V = 0.025
THRESHOLDS_V = (np.arange(CODES - 1) - 7) * LSB_V
FULL_SCALE_TOP_V = THRESHOLDS_V[-1]


def ideal_codes(differential_v):
    """Number of thresholds strictly below each differential input."""
    values = finite_array(np.atleast_1d(differential_v), "differential input")
    return np.searchsorted(THRESHOLDS_V, values, side="left")


@dataclass(frozen=True)
class CodeError:
    worst_lsb: int
    worst_index: int
    missing_codes: int


def code_error(codes, held_v):
    codes = code_array(codes)
    held = finite_array(held_v, "held input")
    if codes.size != held.size:
        raise MeasureError(f"{codes.size} codes but {held.size} held inputs")

    error = np.abs(codes - ideal_codes(held))
    worst = int(np.argmax(error))
    missing = CODES - np.unique(codes).size
    return CodeError(int(error[worst]), worst, int(missing))
