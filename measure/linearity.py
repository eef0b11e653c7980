"""Code transitions from DC sweeps, and the static figures taken from them."""

from dataclasses import dataclass

import numpy as np

from .errors import MeasureError, finite_array
from .quantizer import CODES, FULL_SCALE_TOP_V, LSB_V

TRANSITIONS = CODES - 1


def crossing(sweep_v, signal, level=0.0, name="the signal"):
    """Input at which one signal rises through level, interpolated; exactly one crossing is allowed."""
    sweep = finite_array(sweep_v, "sweep")
    row = finite_array(signal, name)
    if row.shape != sweep.shape:
        raise MeasureError(f"{name} holds {row.size} points for a sweep of {sweep.size}")
    if sweep.size < 2 or np.any(np.diff(sweep) <= 0):
        raise MeasureError("sweep must rise strictly and hold two points or more")
    high = row > level
    changes = np.flatnonzero(high[1:] != high[:-1])
    if changes.size == 0:
        raise MeasureError(f"{name} never crosses {level:g} in the sweep")
    if changes.size > 1:
        where = ", ".join(f"{sweep[i] * 1e3:.2f}" for i in changes[:4])
        raise MeasureError(f"{name} crosses {changes.size} times (near {where} mV)")
    i = changes[0]
    if not high[i + 1]:
        raise MeasureError(f"{name} falls through {level:g} at {sweep[i] * 1e3:.2f} mV, so its sign is swapped")
    return sweep[i] + (level - row[i]) * (sweep[i + 1] - sweep[i]) / (row[i + 1] - row[i])


def transitions(sweep_v, signals, level=0.0):
    """Input at which each comparator's signal rises through level.

    signals has one row per comparator, positive (above level) where its
    thermometer bit is 1. Exactly one rising crossing is allowed a row.
    """
    sweep = finite_array(sweep_v, "sweep")
    rows = finite_array(signals, "comparator signals", dimensions=2)
    if rows.shape != (TRANSITIONS, sweep.size):
        raise MeasureError(f"signals must be {TRANSITIONS} x {sweep.size}, not {rows.shape[0]} x {rows.shape[1]}")
    return np.array([crossing(sweep, row, level, f"comparator {k}") for k, row in enumerate(rows)])


def transitions_from_decisions(sweep_v, decisions):
    """Transitions from 0/1 comparator decisions, placed midway between the last 0 and the first 1."""
    rows = finite_array(decisions, "decisions", dimensions=2)
    if np.any((rows != 0) & (rows != 1)):
        raise MeasureError("decisions must be 0 or 1")
    return transitions(sweep_v, rows, level=0.5)


@dataclass(frozen=True)
class Linearity:
    lsb_v: float
    dnl: np.ndarray
    inl: np.ndarray
    worst_dnl: float
    worst_inl: float


def _fifteen(transitions_v):
    values = finite_array(transitions_v, "transitions")
    if values.size != TRANSITIONS:
        raise MeasureError(f"need {TRANSITIONS} transitions, got {values.size}")
    return values


def linearity(transitions_v):
    """DNL of codes 1 to 14 and INL of transitions 0 to 14, against the endpoint line."""
    t = _fifteen(transitions_v)
    lsb = (t[-1] - t[0]) / (TRANSITIONS - 1)
    if lsb <= 0:
        raise MeasureError(f"top transition {t[-1] * 1e3:.2f} mV is not above the bottom one {t[0] * 1e3:.2f} mV")

    dnl = np.diff(t) / lsb - 1
    inl = (t - t[0] - np.arange(TRANSITIONS) * lsb) / lsb
    return Linearity(lsb, dnl, inl, float(np.max(np.abs(dnl))), float(np.max(np.abs(inl))))


def offset_and_full_scale(transitions_v):
    """Offset (the 7-to-8 transition, mV) and full-scale error (LSB) of the top transition."""
    t = _fifteen(transitions_v)
    return t[7] * 1e3, (t[-1] - FULL_SCALE_TOP_V) / LSB_V
