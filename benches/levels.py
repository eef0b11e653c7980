#!/usr/bin/env python3
"""Thermometer word at the centre of every code, after the converter's own calibration by its logic."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import convert  # noqa: E402
from linearity import BenchError  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.quantizer import LSB_V  # noqa: E402

PERIOD = 8e-9
# code k's centre, -187.5 + 25 k mV, held for one sample each from the first sample after cal_done
CENTRES = (np.arange(16) - 7.5) * LSB_V


def wrong_bits(words):
    """Bits of each word that differ from the thermometer word of its code, as (code, bit) pairs."""
    want = np.arange(15)[None, :] < np.arange(16)[:, None]
    return [(code, bit) for code, bit in zip(*np.nonzero(np.asarray(words, dtype=bool) != want))]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    if not convert.COSIM_LIBRARY.is_file():
        raise BenchError(f"{convert.COSIM_LIBRARY} is missing, run make cosim")

    title = "comtaf levels: the converter with its logic, calibration and then the centre of every code"
    convert.run(folder, "record", convert.calibrated_deck(title, header, netlist, PERIOD,
                                                          convert.held_inputs(CENTRES, PERIOD), CENTRES.size))
    found, _, (held, _, words, _) = convert.calibrated_samples(folder, vdd, PERIOD, CENTRES.size)
    wrong = wrong_bits(words)

    # nothing is printed until every figure is known, so a failed run leaves no figures behind
    print(f"wrong_bits = {len(wrong)}")
    print(f"calibration_errors = {found['cal_error']}")
    for name in ("cal_cycles", "offset_trim", "tail_trim"):
        print(f"{name} = {found[name]}")
    for code, bit in wrong:
        print(f"# code {code} (held {held[code] * 1e3:+.2f} mV): bit {bit} wrong")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"levels: {error}", file=sys.stderr)
        sys.exit(1)
