import numpy as np
import pytest

from measure import LSB_V, MeasureError, enob_fft, enob_sine_fit, ideal_codes, sine_samples
from measure.spectrum import enob_full_scale, level_dbfs

PHASES = [0.0, 0.4, 1.3, 2.2, 3.7, 5.1]
INDEX = np.arange(4096)


def coherent_sine(phase, amplitude=0.2, cycles=1801):
    return amplitude * np.sin(2 * np.pi * cycles / 4096 * INDEX + phase)


def three_bit_codes(differential):
    return 2 * np.clip(np.floor(differential / (2 * LSB_V)) + 4, 0, 7).astype(int) + 1


@pytest.mark.parametrize("phase", PHASES)
def test_ideal_quantizer_fft(phase):
    result = enob_fft(ideal_codes(coherent_sine(phase)))
    assert 3.9 < result.enob < 4.05
    assert result.amplitude_v == pytest.approx(0.2, rel=0.03)


def test_three_bit_quantizer_fft():
    result = enob_fft(three_bit_codes(coherent_sine(0.4)))
    assert 2.85 < result.enob < 3.1


def test_half_scale_sine_loses_one_bit():
    result = enob_fft(ideal_codes(coherent_sine(0.4, amplitude=0.1)))
    assert 2.85 < result.enob < 3.15
    assert result.amplitude_v == pytest.approx(0.1, rel=0.05)


@pytest.mark.parametrize("phase", PHASES)
def test_ideal_quantizer_sine_fit(phase):
    result = enob_sine_fit(ideal_codes(sine_samples(phase)), 55.3 / 125)
    assert 3.75 < result.enob < 4.15
    assert result.amplitude_v == pytest.approx(0.2, rel=0.03)


def test_sine_fit_agrees_with_fft_on_a_coherent_record():
    codes = ideal_codes(coherent_sine(1.3))
    assert enob_sine_fit(codes, 1801 / 4096).enob == pytest.approx(enob_fft(codes).enob, abs=0.01)


def test_sine_fit_finds_an_offset_frequency():
    codes = ideal_codes(sine_samples(0.4, frequency_hz=55.5e6))
    assert enob_sine_fit(codes, 55.3 / 125).enob > 3.75


def test_three_bit_quantizer_sine_fit():
    codes = three_bit_codes(0.2 * np.sin(2 * np.pi * 55.3 / 125 * np.arange(256) + 0.4))
    assert 2.8 < enob_sine_fit(codes, 55.3 / 125).enob < 3.15


@pytest.mark.parametrize("codes, cycles, message", [
    (ideal_codes(coherent_sine(0.4, cycles=1800)), 1801, "largest bin is 1800"),
    (ideal_codes(coherent_sine(0.4, cycles=1024)), 1024, "not coherent"),
    (ideal_codes(coherent_sine(0.4))[:4095], 1801, "must be even"),
    (np.full(4096, 7), 1801, "largest bin"),
    (np.append(ideal_codes(coherent_sine(0.4))[:4095], 16), 1801, "integers 0 to 15"),
    ([], 1801, "empty"),
])
def test_bad_fft_record_fails(codes, cycles, message):
    with pytest.raises(MeasureError, match=message):
        enob_fft(codes, cycles)


@pytest.mark.parametrize("codes, ratio, message", [
    (ideal_codes(sine_samples(0.4))[:10], 55.3 / 125, "too short"),
    (ideal_codes(sine_samples(0.4)), 0.6, "between 0 and 0.5"),
    (ideal_codes(sine_samples(0.4)), 0.25, "drifted|converge"),
    (np.full(64, 7), 55.3 / 125, "under one LSB"),
])
def test_bad_fit_record_fails(codes, ratio, message):
    with pytest.raises(MeasureError, match=message):
        enob_sine_fit(codes, ratio)


# Full-scale ENOB of a sine fit (IEEE 1241)

def spread_codes(quantize, amplitude):
    """1801 cycles in 4096 samples visit 4096 evenly spread phases, so the quantization error is close to
    uniform and its rms is a step over the square root of 12."""
    return quantize(amplitude * np.sin(2 * np.pi * 1801 / 4096 * INDEX + 0.4))


def test_full_scale_enob_of_an_ideal_quantizer_is_four_bits():
    result = enob_full_scale(spread_codes(ideal_codes, 0.19), 1801 / 4096)
    assert result.enob == pytest.approx(4.0, abs=0.12)
    assert result.noise_v == pytest.approx(LSB_V / np.sqrt(12), rel=0.08)


def test_full_scale_enob_of_a_three_bit_quantizer_is_three_bits():
    # a factor of 2 in the noise or a sign swapped in the formula moves this by a bit or two
    assert enob_full_scale(spread_codes(three_bit_codes, 0.19), 1801 / 4096).enob == pytest.approx(3.0, abs=0.12)


def test_half_amplitude_keeps_the_full_scale_enob_where_the_fft_loses_a_bit():
    codes = spread_codes(ideal_codes, 0.095)
    assert enob_full_scale(codes, 1801 / 4096).enob == pytest.approx(4.0, abs=0.15)
    assert enob_fft(codes).enob == pytest.approx(3.0, abs=0.2)


@pytest.mark.parametrize("amplitude, level", [(0.2, 0.0), (0.1, -6.0206), (0.4, 6.0206), (0.199, -0.0435)])
def test_level_against_full_scale(amplitude, level):
    assert level_dbfs(amplitude) == pytest.approx(level, abs=1e-3)


def test_full_scale_level_is_the_fitted_amplitude():
    result = enob_full_scale(ideal_codes(coherent_sine(0.4, amplitude=0.1)), 1801 / 4096)
    assert result.amplitude_v == pytest.approx(0.1, rel=0.05)
    assert result.level_dbfs == pytest.approx(-6.0, abs=0.5)


@pytest.mark.parametrize("codes, ratio, message", [
    (np.random.default_rng(3).integers(0, 16, 4096), 1801 / 4096, "under one LSB|drifted|converge"),
    (np.full(4096, 7), 1801 / 4096, "under one LSB"),
    (np.append(ideal_codes(coherent_sine(0.4))[:4095], 16), 1801 / 4096, "integers 0 to 15"),
    (ideal_codes(coherent_sine(0.4))[:12], 1801 / 4096, "too short"),
    (ideal_codes(coherent_sine(0.4)), 0.55, "between 0 and 0.5"),
])
def test_garbled_full_scale_record_fails(codes, ratio, message):
    with pytest.raises(MeasureError, match=message):
        enob_full_scale(codes, ratio)


@pytest.mark.parametrize("amplitude", [0.0, -0.1, float("nan")])
def test_level_of_no_sine_fails(amplitude):
    with pytest.raises(MeasureError, match="no level"):
        level_dbfs(amplitude)
