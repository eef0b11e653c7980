import numpy as np
import pytest

from measure import MeasureError, WrData
from measure.waveform import values_at, word

WAVE = WrData(("b0", "b1"), np.array([0.0, 1e-9, 2e-9]), np.array([[0.0, 1.8, 1.8], [1.8, 1.8, 0.0]]))


def test_reads_inside_the_record_and_at_its_ends():
    assert values_at(WAVE, "b0", np.array([0.0, 0.25e-9, 2e-9])) == pytest.approx([0.0, 0.45, 1.8])
    assert word(WAVE, ["b0", "b1"], np.array([0.0, 1e-9, 2e-9]), 0.9).tolist() == [2, 3, 1]


@pytest.mark.parametrize("time, where", [(2.1e-9, "2.100 ns"), (-0.1e-9, "-0.100 ns")])
def test_reads_outside_the_record_fail(time, where):
    with pytest.raises(MeasureError, match=f"b1 is read at {where}, outside the record"):
        values_at(WAVE, "b1", time)
    with pytest.raises(MeasureError, match="outside the record"):
        word(WAVE, ["b0", "b1"], np.array([1e-9, time]), 0.9)
