#!/usr/bin/env python3
"""Calibration by the converter's own logic in ngspice, then its offset and top transition in the same run."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import convert  # noqa: E402
from linearity import BenchError, trim_search  # noqa: E402
from measure.clocked import code_bracket  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.quantizer import FULL_SCALE_TOP_V, LSB_V  # noqa: E402

COSIM_LIBRARY = convert.COSIM_LIBRARY
CALIBRATION_SIGNALS = convert.CALIBRATION_SIGNALS

# -7.5 to +7.5 mV in 1 mV steps across the middle transition, then 163.5 to 186 mV in 1.5 mV steps across
# the top one
OFFSET_INPUTS = np.arange(-7.5, 8.0, 1.0) * 1e-3
TOP_INPUTS = np.arange(163.5, 187.0, 1.5) * 1e-3


def calibration_deck(header, netlist, period):
    """The whole converter with its logic from reset to a period and a half after cal_done, shorted input."""
    return convert.calibrated_deck("comtaf cal: the whole converter with its logic through d_cosim, from reset "
                                   "to cal_done", header, netlist, period, "0", 0)


def calibration(path, vdd, period):
    """Cycles from reset release to cal_done, and the trims and cal_error at the end of the run."""
    return convert.calibration(path, vdd, period)[0]


def transition(inputs, codes, boundary):
    return float(np.mean(code_bracket(inputs, codes, boundary)))


def ramp_figures(held, inputs, codes):
    """Middle and top transitions, referred to the bench input, where the reference is applied, and held."""
    split = OFFSET_INPUTS.size
    middle = transition(inputs[:split], codes[:split], 8)
    top = transition(inputs[split:], codes[split:], 15)
    return {"offset_mv": f"{middle * 1e3:.3f}", "t14_mv": f"{top * 1e3:.3f}",
            "fs_error_lsb": f"{(top - FULL_SCALE_TOP_V) / LSB_V:.4f}",
            "offset_held_mv": f"{transition(held[:split], codes[:split], 8) * 1e3:.3f}",
            "t14_held_mv": f"{transition(held[split:], codes[split:], 15) * 1e3:.3f}"}


def code_differences(calibrated, search):
    """The calibration's codes less the trim search's."""
    return {"search_offset_trim": search.offset_code, "search_tail_trim": search.tail_code,
            "offset_code_difference": calibrated["offset_trim"] - search.offset_code,
            "tail_code_difference": calibrated["tail_trim"] - search.tail_code}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--period", type=float, required=True)
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # d_cosim only warns about a missing library and runs on with its outputs at 0
    if not COSIM_LIBRARY.is_file():
        raise BenchError(f"{COSIM_LIBRARY} is missing, run make cosim")

    # the calibration, then slow ramps across the middle and the top transition after cal_done
    inputs = np.concatenate([OFFSET_INPUTS, TOP_INPUTS])
    title = "comtaf cal: the converter with its logic, calibration and then slow ramps across the middle and top"
    convert.run(folder, "record", convert.calibrated_deck(title, header, netlist, args.period,
                                                          convert.held_inputs(inputs, args.period), inputs.size))
    found, _, (held, sampled, words, _) = convert.calibrated_samples(folder, vdd, args.period, inputs.size)
    found.update(ramp_figures(held, sampled, convert.replay(folder, words)))

    # the linearity bench's trim search at the bench's clock, which stands in for the calibration there
    found.update(code_differences(found, trim_search(folder, header, netlist, vdd, args.period, sweeps=False)))

    # nothing is printed until every figure is known, so a failed run leaves no figures behind
    for name, value in found.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"cal: {error}", file=sys.stderr)
        sys.exit(1)
