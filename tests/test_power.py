import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, average_power, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_constant_current_on_uneven_steps():
    time = np.array([0.0, 1e-9, 1.1e-9, 4e-9, 10e-9])
    assert average_power(time, np.full(5, 1e-3), 1.8, 0.0, 10e-9) == pytest.approx(1.8e-3)


def test_ramp_with_window_inside_steps():
    time = np.array([0.0, 0.3, 0.35, 2.0, 3.7, 5.0])
    assert average_power(time, 2 * time, 1.0, 0.5, 4.5) == pytest.approx(5.0)


def test_step_counts_only_the_window():
    time = np.array([0.0, 1.0, 1.0, 2.2, 3.0])
    current = np.array([0.0, 0.0, 2e-3, 2e-3, 2e-3])
    assert average_power(time, current, 1.5, 0.5, 2.5) == pytest.approx(1.5 * 1.5e-3)
    assert average_power(time, current, 1.5, 1.5, 2.5) == pytest.approx(1.5 * 2e-3)


def test_pulsed_load_from_ngspice(tmp_path):
    subprocess.run(["ngspice", "-b", str(CASES / "wrdata_formats.sp")], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)
    supply = read_wrdata(tmp_path / "tran_supply.txt", 1)
    drawn = -supply.values[0]
    assert average_power(supply.scale, drawn, 1.8, 0.0, 100e-9) == pytest.approx(1.8 * 1.84e-3, rel=1e-3)
    assert average_power(supply.scale, drawn, 1.8, 20e-9, 30e-9) == pytest.approx(1.8 * 3e-3, rel=1e-3)
    with pytest.raises(MeasureError, match="sign"):
        average_power(supply.scale, supply.values[0], 1.8, 0.0, 100e-9)


@pytest.mark.parametrize("time, current, supply, start, stop, message", [
    ([0.0, 1.0], [-1e-3, -1e-3], 1.8, 0.0, 1.0, "negative"),
    ([0.0, 1.0], [1e-3, 1e-3], 1.8, 0.0, 2.0, "not inside"),
    ([0.0, 1.0], [1e-3, 1e-3], 1.8, 0.6, 0.4, "not inside"),
    ([0.0, 1.0, 2.0], [1e-3, 1e-3], 1.8, 0.0, 1.0, "3 time points but 2"),
    ([0.0, 2.0, 1.0], [1e-3] * 3, 1.8, 0.0, 1.0, "backwards"),
    ([0.0, 1.0], [1e-3, np.nan], 1.8, 0.0, 1.0, "NaN"),
    ([0.0, 1.0], [1e-3, 1e-3], -1.8, 0.0, 1.0, "supply voltage"),
    ([], [], 1.8, 0.0, 1.0, "empty"),
])
def test_bad_input_fails(time, current, supply, start, stop, message):
    with pytest.raises(MeasureError, match=message):
        average_power(time, current, supply, start, stop)
