"""Error raised by every measurement on input it cannot judge."""

import numpy as np


class MeasureError(ValueError):
    pass


def finite_array(values, name, dimensions=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != dimensions:
        raise MeasureError(f"{name} must have {dimensions} dimension(s), not {array.ndim}")
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a NaN or an infinity")
    return array


def code_array(codes, name="codes", top=15):
    array = finite_array(codes, name)
    if np.any(array != np.round(array)) or array.min() < 0 or array.max() > top:
        raise MeasureError(f"{name} must be integers 0 to {top}")
    return array.astype(int)
