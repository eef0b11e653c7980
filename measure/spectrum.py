"""SINAD and ENOB of a sampled code record."""

from dataclasses import dataclass
from math import gcd

import numpy as np

from .errors import MeasureError, code_array
from .quantizer import BITS, CODES, LSB_V

COHERENT_SAMPLES = 4096
COHERENT_CYCLES = 1801
FULL_SCALE_VPP = CODES * LSB_V


@dataclass(frozen=True)
class Dynamic:
    sinad_db: float
    enob: float
    amplitude_v: float


def _volts(codes):
    return (code_array(codes) - 7.5) * LSB_V


def _result(signal_power, error_power, amplitude):
    if error_power <= 0:
        raise MeasureError("record has no noise or distortion at all, so SINAD is unbounded")
    sinad = 10 * np.log10(signal_power / error_power)
    return Dynamic(float(sinad), float((sinad - 1.76) / 6.02), float(amplitude))


def enob_fft(codes, cycles=COHERENT_CYCLES):
    """ENOB from an unwindowed FFT of a coherent record (cycles and length coprime)."""
    x = _volts(codes)
    n = x.size
    if n % 2 or n < 16:
        raise MeasureError(f"record length {n} must be even and at least 16")
    if not 0 < cycles < n // 2 or gcd(cycles, n) != 1:
        raise MeasureError(f"{cycles} cycles in {n} samples is not coherent with distinct phases")

    spectrum = np.abs(np.fft.rfft(x)) ** 2
    power = 2 * spectrum / n ** 2
    power[-1] /= 2
    power = power[1:]
    signal_bin = cycles - 1
    if np.argmax(power) != signal_bin:
        raise MeasureError(f"largest bin is {np.argmax(power) + 1}, not the signal at {cycles}")

    signal = power[signal_bin]
    return _result(signal, power.sum() - signal, np.sqrt(2 * signal))


def _fit_sine(codes, frequency_ratio, iterations):
    """Four-parameter least-squares sine fit (IEEE 1241): the record in volts, its fit and its amplitude."""
    x = _volts(codes)
    n = x.size
    if n < 16:
        raise MeasureError(f"record of {n} samples is too short to fit")
    if not 0 < frequency_ratio < 0.5:
        raise MeasureError(f"frequency ratio {frequency_ratio} must lie between 0 and 0.5")
    index = np.arange(n)

    # three-parameter start
    omega = 2 * np.pi * frequency_ratio
    basis = np.column_stack([np.cos(omega * index), np.sin(omega * index), np.ones(n)])
    a, b, c = np.linalg.lstsq(basis, x, rcond=None)[0]

    # frequency refinement
    for _ in range(iterations):
        derivative = index * (-a * np.sin(omega * index) + b * np.cos(omega * index))
        basis = np.column_stack([np.cos(omega * index), np.sin(omega * index), np.ones(n), derivative])
        a, b, c, step = np.linalg.lstsq(basis, x, rcond=None)[0]
        omega += step
        if abs(step) < 1e-12:
            break
    else:
        raise MeasureError(f"sine fit did not converge in {iterations} iterations")
    if abs(omega / (2 * np.pi) - frequency_ratio) > 0.5 / n:
        raise MeasureError(f"fit drifted to f/fs = {omega / (2 * np.pi):.5f}, far from {frequency_ratio:.5f}")

    fit = a * np.cos(omega * index) + b * np.sin(omega * index) + c
    amplitude = np.hypot(a, b)
    if amplitude < LSB_V:
        raise MeasureError(f"fitted amplitude {amplitude * 1e3:.2f} mV is under one LSB, so the record holds no sine")
    return x, fit, amplitude


def enob_sine_fit(codes, frequency_ratio, iterations=50):
    """ENOB from a four-parameter sine fit, for short records that need not be coherent.

    frequency_ratio is the expected f_in / fs and seeds the fit. The SINAD is against the fitted sine's
    own power, as an FFT gives it.
    """
    x, fit, amplitude = _fit_sine(codes, frequency_ratio, iterations)
    return _result(amplitude ** 2 / 2, np.mean((x - fit) ** 2), amplitude)


@dataclass(frozen=True)
class FullScale:
    enob: float
    noise_v: float
    amplitude_v: float
    level_dbfs: float


def enob_full_scale(codes, frequency_ratio, iterations=50):
    """ENOB of IEEE 1241: the sine fit's rms residual against an ideal quantizer's over the full scale.

    Unlike the FFT's ENOB, this one does not rise when the record's amplitude falls, because the noise is
    referred to the full scale and not to the signal. level_dbfs is the fitted amplitude's.
    """
    x, fit, amplitude = _fit_sine(codes, frequency_ratio, iterations)
    noise = float(np.sqrt(np.mean((x - fit) ** 2)))
    if noise <= 0:
        raise MeasureError("record matches its fit exactly, so the ENOB is unbounded")
    ideal = FULL_SCALE_VPP / CODES / np.sqrt(12)
    return FullScale(float(BITS - np.log2(noise / ideal)), noise, float(amplitude), level_dbfs(amplitude))


def level_dbfs(amplitude_v):
    """A sine's level against the full-scale sine of FULL_SCALE_VPP."""
    if not amplitude_v > 0:
        raise MeasureError(f"amplitude {amplitude_v} V has no level")
    return float(20 * np.log10(2 * amplitude_v / FULL_SCALE_VPP))
