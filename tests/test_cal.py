"""The calibration bench's deck, its reading of the calibration run, and its ramp figures."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cal  # noqa: E402
import convert  # noqa: E402
from measure import THRESHOLDS_V  # noqa: E402
from measure.errors import MeasureError  # noqa: E402

PERIOD = 8e-9
VDD = 1.8
STEP = PERIOD / 20
NAMES = [f"v({name})" for name in cal.CALIBRATION_SIGNALS]


def calibration_record(path, release=2.25, done=77.5, offset=41, tail=13, error=0, twice=False,
                       header=True, stop=80):
    """Calibration run with rst_n rising at release periods and cal_done at done, trims inverted before."""
    time = np.arange(0, stop * PERIOD + STEP / 2, STEP)
    rst_n = time >= release * PERIOD
    cal_done = time >= done * PERIOD
    if twice:
        cal_done = cal_done | ((time >= 40 * PERIOD) & (time < 41 * PERIOD))
    columns = [rst_n, cal_done, cal_done & bool(error)]
    columns += [np.where(cal_done, (offset >> b) & 1, (~offset >> b) & 1) for b in range(6)]
    columns += [np.where(cal_done, (tail >> b) & 1, (~tail >> b) & 1) for b in range(5)]
    table = np.column_stack([time] + [np.asarray(column, dtype=float) * VDD for column in columns])
    lines = [" ".join(["time", *NAMES])] if header else []
    lines += [" ".join(f"{value:.10e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("done, offset, tail, error, cycles", [(77.5, 41, 13, 0, 76), (52.5, 63, 0, 1, 51)])
def test_calibration_figures(tmp_path, done, offset, tail, error, cycles):
    path = calibration_record(tmp_path / "calibration.txt", done=done, offset=offset, tail=tail, error=error)
    found = cal.calibration(path, VDD, PERIOD)
    assert found == {"cal_cycles": cycles, "offset_trim": offset, "tail_trim": tail, "cal_error": error}


@pytest.mark.parametrize("change, message", [
    (dict(done=81), "cal_done rose 0 times"),
    (dict(twice=True), "cal_done rose 2 times"),
    (dict(release=-1), "reset released 0 times"),
    (dict(header=False), "no header"),
])
def test_calibration_that_fails(tmp_path, change, message):
    path = calibration_record(tmp_path / "calibration.txt", **change)
    with pytest.raises(MeasureError, match=message):
        cal.calibration(path, VDD, PERIOD)


def test_calibration_record_with_other_vectors_fails(tmp_path):
    path = calibration_record(tmp_path / "calibration.txt")
    text = path.read_text().replace("v(off4) v(off5)", "v(off5) v(off4)", 1)
    path.write_text(text)
    with pytest.raises(MeasureError, match=r"holds v\(off5\) in column 9, where the calibration deck writes"):
        cal.calibration(path, VDD, PERIOD)


def test_calibration_deck(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a\n.ends\n" for cell in ["comtaf_core"]))
    text = cal.calibration_deck(header, netlist, PERIOD)
    lines = text.splitlines()
    assert lines[1:3] == [f".include {header}", f".include {netlist}"]
    includes = [line.split()[1] for line in lines if line.startswith(".include ")]
    assert all(Path(name).is_absolute() for name in includes)
    assert str(ROOT / "circuits" / "comtaf_adc.spice") in includes
    assert str(ROOT / "benches" / "logic_xspice.inc") in includes
    assert str(ROOT / "circuits" / "comtaf_core.spice") not in includes
    assert f'simulation="{cal.COSIM_LIBRARY}"' in text
    stop = float(next(line for line in lines if line.startswith("tran ")).split()[2])
    assert (convert.FIRST_SAMPLE + 0.5) * PERIOD < stop < (convert.FIRST_SAMPLE + 2) * PERIOD
    assert ".option xtrtol=7" in lines and "unset ng_nomodcheck" in lines


def test_ramps_bracket_the_middle_and_top_transitions():
    assert cal.OFFSET_INPUTS.size == 16 and cal.TOP_INPUTS.size == 16
    assert np.all(np.diff(cal.OFFSET_INPUTS) == pytest.approx(1e-3))
    assert np.all(np.diff(cal.TOP_INPUTS) == pytest.approx(1.5e-3))
    assert cal.OFFSET_INPUTS[0] < THRESHOLDS_V[7] - 6e-3 and cal.OFFSET_INPUTS[-1] > THRESHOLDS_V[7] + 6e-3
    assert cal.TOP_INPUTS[0] < THRESHOLDS_V[14] - 10e-3 and cal.TOP_INPUTS[-1] > THRESHOLDS_V[14] + 10e-3


@pytest.mark.parametrize("middle_mv, top_mv", [(1.2, 178.8), (-2.2, 171.1)])
def test_ramp_figures(middle_mv, top_mv):
    inputs = np.concatenate([cal.OFFSET_INPUTS, cal.TOP_INPUTS])
    thresholds = THRESHOLDS_V.copy()
    thresholds[7], thresholds[14] = middle_mv * 1e-3, top_mv * 1e-3
    codes = np.searchsorted(thresholds, inputs, side="left")
    found = cal.ramp_figures(1.04 * inputs, inputs, codes)
    middle = np.mean(cal.OFFSET_INPUTS[np.searchsorted(cal.OFFSET_INPUTS, middle_mv * 1e-3) + np.array([-1, 0])])
    top = np.mean(cal.TOP_INPUTS[np.searchsorted(cal.TOP_INPUTS, top_mv * 1e-3) + np.array([-1, 0])])
    assert float(found["offset_mv"]) == pytest.approx(middle * 1e3, abs=1e-3)
    assert float(found["t14_mv"]) == pytest.approx(top * 1e3, abs=1e-3)
    assert float(found["fs_error_lsb"]) == pytest.approx((top - 0.175) / 0.025, abs=1e-4)
    assert float(found["offset_held_mv"]) == pytest.approx(1.04 * middle * 1e3, abs=1e-3)
    assert float(found["t14_held_mv"]) == pytest.approx(1.04 * top * 1e3, abs=1e-3)


def test_ramp_that_never_reaches_the_top_code_fails():
    inputs = np.concatenate([cal.OFFSET_INPUTS, cal.TOP_INPUTS])
    codes = np.minimum(np.searchsorted(THRESHOLDS_V, inputs, side="left"), 14)
    with pytest.raises(MeasureError, match="code 15 is never reached"):
        cal.ramp_figures(inputs, inputs, codes)
