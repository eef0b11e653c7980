"""Edges and digital words read from analog waveforms."""

import numpy as np

from .errors import MeasureError


def rising_edges(time, values, level):
    """Times at which values rise through level, interpolated; pass -values and -level for falling edges."""
    above = values > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def values_at(wave, name, time):
    """A vector interpolated at the given times, which must lie inside the record.

    np.interp would hold the end values, so a record cut short would still give numbers.
    """
    times = np.atleast_1d(np.asarray(time, dtype=float))
    start, end = wave.scale[0], wave.scale[-1]
    outside = times[(times < start) | (times > end)]
    if outside.size:
        raise MeasureError(f"{name} is read at {outside[0] * 1e9:.3f} ns, outside the record "
                           f"({start * 1e9:.3f} to {end * 1e9:.3f} ns)")
    return np.interp(time, wave.scale, wave[name])


def word(wave, names, time, level):
    """Integer word from bit waveforms at the given times, least significant bit first."""
    bits = [values_at(wave, name, time) > level for name in names]
    return sum(np.asarray(bit).astype(int) << position for position, bit in enumerate(bits))
