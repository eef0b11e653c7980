import numpy as np
import pytest

from measure import LSB_V, SINE_START_PHASE, MeasureError, coverage, sine_samples


def test_sample_values():
    values = sine_samples(0.0)
    assert values.size == 64
    assert values[0] == 0.0
    assert values[1] == pytest.approx(0.2 * np.sin(2 * np.pi * 55.3 / 125))
    assert sine_samples(np.pi / 2)[0] == pytest.approx(0.2)
    assert np.max(np.abs(sine_samples(0.3))) == pytest.approx(0.2, rel=0.01)


@pytest.mark.parametrize("shift_degrees", [0.0, -0.9, 0.9])
def test_sine_covers_the_range(shift_degrees):
    distinct, gap_lsb = coverage(sine_samples(SINE_START_PHASE + np.radians(shift_degrees)))
    assert distinct == 64
    assert gap_lsb <= 0.8


@pytest.mark.parametrize("phase", [SINE_START_PHASE, 0.0, 0.3, 1.0, 2.1, 4.4])
def test_55_mhz_repeats_every_25_samples(phase):
    distinct, gap_lsb = coverage(sine_samples(phase, frequency_hz=55e6))
    assert distinct == 25
    assert gap_lsb > 0.8


@pytest.mark.parametrize("values, distinct, gap_lsb", [
    ([0.03, 0.0, 0.01, 0.01], 3, 0.8),
    ([0.04, 0.0, 0.03, 0.03], 3, 1.2),
    ([0.02, -0.005, 0.025, 0.0, 0.02], 4, 0.8),
    ([-0.05, 0.0], 2, 2.0),
])
def test_coverage_takes_the_widest_gap_wherever_it_lies(values, distinct, gap_lsb):
    assert coverage(values) == (distinct, pytest.approx(gap_lsb))
    assert coverage(values[::-1]) == (distinct, pytest.approx(gap_lsb))


@pytest.mark.parametrize("values, message", [([0.1], "two held values"), ([0.1, 0.1], "the same"),
                                             ([0.0, np.nan], "NaN"), ([], "empty")])
def test_bad_coverage_input_fails(values, message):
    with pytest.raises(MeasureError, match=message):
        coverage(values)
