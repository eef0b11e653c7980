"""Edges and digital words read from analog waveforms."""

import numpy as np


def rising_edges(time, values, level):
    """Times at which values rise through level, interpolated; pass -values and -level for falling edges."""
    above = values > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def word(wave, names, time, level):
    """Integer word from bit waveforms at the given times, least significant bit first."""
    bits = [np.interp(time, wave.scale, wave[name]) > level for name in names]
    return sum(np.asarray(bit).astype(int) << position for position, bit in enumerate(bits))
