"""Average supply power from a transient current waveform."""

import numpy as np

from .errors import MeasureError, finite_array


def average_power(time_s, current_a, supply_v, start_s, stop_s):
    """Mean of supply_v times the current drawn, trapezoidal over [start_s, stop_s].

    current_a is the current drawn from the supply, positive. ngspice reports
    i(vdd) with the opposite sign, so benches pass -i(vdd).
    """
    if not np.isfinite(supply_v) or supply_v <= 0:
        raise MeasureError(f"supply voltage {supply_v} must be positive")
    t = finite_array(time_s, "time")
    i = finite_array(current_a, "current")
    if t.size != i.size:
        raise MeasureError(f"{t.size} time points but {i.size} current points")
    if t.size < 2 or np.any(np.diff(t) < 0):
        raise MeasureError("time must not run backwards and needs two points or more")
    if not t[0] <= start_s < stop_s <= t[-1]:
        raise MeasureError(f"window {start_s:g} to {stop_s:g} s is not inside the record {t[0]:g} to {t[-1]:g} s")

    inside = (t > start_s) & (t < stop_s)
    edges = np.interp([start_s, stop_s], t, i)
    window_t = np.concatenate([[start_s], t[inside], [stop_s]])
    window_i = np.concatenate([[edges[0]], i[inside], [edges[1]]])
    charge = np.sum(0.5 * (window_i[1:] + window_i[:-1]) * np.diff(window_t))

    power = supply_v * charge / (stop_s - start_s)
    if power < 0:
        raise MeasureError(f"average power {power * 1e3:.3f} mW is negative; is the current's sign swapped?")
    return float(power)
