"""Held sample values of the sine stimulus, and how well they cover the input range."""

import numpy as np

from .errors import MeasureError, finite_array
from .quantizer import LSB_V

SINE_FREQUENCY_HZ = 55.3e6
SAMPLE_RATE_HZ = 125e6
SINE_SAMPLES = 64
FULL_SCALE_AMPLITUDE_V = 0.2

# With only 64 samples the held values cover the range evenly in narrow
# windows of start phase (about 2.4 degrees wide here, 50 ps at 55.3 MHz).
# Elsewhere rising and falling samples collide and leave gaps near 0.9 LSB.
SINE_START_PHASE = np.radians(90.8)


def sine_samples(start_phase=SINE_START_PHASE, count=SINE_SAMPLES, frequency_hz=SINE_FREQUENCY_HZ,
                 sample_rate_hz=SAMPLE_RATE_HZ, amplitude_v=FULL_SCALE_AMPLITUDE_V):
    """Differential input held at each sample, start_phase in radians at sample 0."""
    n = np.arange(count)
    return amplitude_v * np.sin(2 * np.pi * frequency_hz / sample_rate_hz * n + start_phase)


def coverage(held_v, resolution_v=1e-9):
    """Count of distinct held values and the largest gap between sorted neighbours, in LSB."""
    values = np.sort(finite_array(held_v, "held values"))
    if values.size < 2:
        raise MeasureError("need two held values or more")
    steps = np.diff(values)
    distinct = values[np.concatenate([[True], steps > resolution_v])]
    if distinct.size < 2:
        raise MeasureError("every held value is the same")
    return distinct.size, float(np.max(np.diff(distinct)) / LSB_V)
