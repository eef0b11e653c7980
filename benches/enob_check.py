#!/usr/bin/env python3
"""ENOB of a coherent sine through the transistors after their own calibration, and the model's on it."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import convert  # noqa: E402
import model  # noqa: E402
from linearity import BenchError  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.spectrum import enob_fft, enob_full_scale  # noqa: E402

# 113 cycles in 256 samples, 55.17 MHz at 125 MS/s, 195 mV
CYCLES = 113
SAMPLES = 256
AMPLITUDE = 0.195


def transistor_codes(folder, header, netlist, vdd, period):
    """The calibration with the logic and the sine in one run, the sine starting at zero phase at the first
    figure sample's hold instant."""
    frequency = CYCLES / SAMPLES / period
    phase = -360 * frequency * convert.sample_time(convert.FIRST_SAMPLE, period)
    source = f"sin(0 {AMPLITUDE} {frequency:.6e} 0 0 {phase:.6f})"
    title = "comtaf enob_check: the converter with its logic, calibration and then a coherent sine"
    convert.run(folder, "record", convert.calibrated_deck(title, header, netlist, period, source, SAMPLES))
    calibrated, _, (_, _, words, _) = convert.calibrated_samples(folder, vdd, period, SAMPLES)
    return calibrated, convert.replay(folder, words)


def model_codes(folder, header, netlist, vdd, period):
    """The model on this corner's block runs, calibrating itself and then converting the same sine."""
    blocks, _, _ = model.block_parameters(folder, header, netlist, vdd, period)
    parameters = folder / "parameters.txt"
    parameters.write_text(model.parameter_lines(model.parameter_values(blocks)))
    binary = model.build_model(folder)
    found, codes, _ = model.run_model(folder, binary, "coherent", parameters, period, True,
                                      [f"+sine_cycles={CYCLES}", f"+samples={SAMPLES}", f"+amplitude={AMPLITUDE}"])
    return found, codes


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = model.PERIOD
    if not convert.COSIM_LIBRARY.is_file():
        raise BenchError(f"{convert.COSIM_LIBRARY} is missing, run make cosim")

    calibrated, transistors = transistor_codes(folder, header, netlist, vdd, period)
    model_calibration, modelled = model_codes(folder, header, netlist, vdd, period)
    found = []
    for name, codes in (("transistors", transistors), ("model", modelled)):
        found += [(f"enob_{name}", enob_fft(codes, CYCLES).enob),
                  (f"enob_full_scale_{name}", enob_full_scale(codes, CYCLES / SAMPLES).enob)]
    figures = dict(found)
    found.append(("enob_difference_bits", figures["enob_model"] - figures["enob_transistors"]))
    wrong = int(np.count_nonzero(np.abs(np.sort(transistors) - np.sort(modelled)) > 0))

    # nothing is printed until every figure is known, so a failed run leaves no figures behind
    for name, value in found:
        print(f"{name} = {value:.4f}")
    print(f"transistor_offset_trim = {calibrated['offset_trim']}")
    print(f"transistor_tail_trim = {calibrated['tail_trim']}")
    print(f"model_offset_trim = {model_calibration['offset_trim']}")
    print(f"model_tail_trim = {model_calibration['tail_trim']}")
    print(f"# code histograms differ at {wrong} of {SAMPLES} sorted places")
    print("# transistor codes " + " ".join(str(code) for code in transistors))
    print("# model codes " + " ".join(str(code) for code in modelled))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"enob_check: {error}", file=sys.stderr)
        sys.exit(1)
