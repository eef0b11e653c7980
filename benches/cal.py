#!/usr/bin/env python3
"""Calibration by the converter's own logic in ngspice, then its offset and top transition at those trims."""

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
from linearity import MODEL_CHECK, BenchError, leaf_includes  # noqa: E402
from measure.clocked import code_bracket  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.quantizer import FULL_SCALE_TOP_V, LSB_V  # noqa: E402
from measure.waveform import rising_edges, values_at, word  # noqa: E402
from measure.wrdata import read_record  # noqa: E402

CONVERTER = ROOT / "benches" / "converter.inc"
COSIM_LIBRARY = ROOT / "build" / "cosim" / "comtaf_logic.so"
OFFSET_BITS = [f"off{b}" for b in range(6)]
TAIL_BITS = [f"tail{b}" for b in range(5)]
CALIBRATION_SIGNALS = ["rst_n", "cal_done", "cal_error", *OFFSET_BITS, *TAIL_BITS]

# reset is released at 2.25 periods (converter.inc) and cal_done rises 76 falling edges later, at 77.5
# periods; the run stops a period and a half after that, so a late cal_done fails rather than passes
CALIBRATION_STOP_PERIODS = 79

# -7.5 to +7.5 mV in 1 mV steps across the middle transition, then 163.5 to 186 mV in 1.5 mV steps across
# the top one
OFFSET_INPUTS = np.arange(-7.5, 8.0, 1.0) * 1e-3
TOP_INPUTS = np.arange(163.5, 187.0, 1.5) * 1e-3


def calibration_deck(header, netlist, period):
    lines = ["comtaf cal: the whole converter with its logic through d_cosim, from reset to cal_done",
             f".include {header}", f".include {netlist}", *leaf_includes(netlist), f".param per={period}"]
    for line in CONVERTER.read_text().splitlines():
        if line.lower().startswith(".include "):
            line = f".include {ROOT / line.split()[1]}"
        lines.append(line)
    lines += [f'.model comtaf_logic_lib d_cosim simulation="{COSIM_LIBRARY}" delay=10p', "vstim stim 0 0",
              ".control", "set num_threads=1", *MODEL_CHECK,
              "save " + " ".join(f"v({name})" for name in CALIBRATION_SIGNALS),
              f"tran 1n {CALIBRATION_STOP_PERIODS * period:.5e}", "set wr_vecnames", "set wr_singlescale",
              "wrdata calibration.txt " + " ".join(f"v({name})" for name in CALIBRATION_SIGNALS), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def calibration(path, vdd, period):
    """Cycles from reset release to cal_done, and the trims and cal_error at the end of the run."""
    wave = read_record(path, [f"v({name})" for name in CALIBRATION_SIGNALS], CALIBRATION_SIGNALS,
                       "the calibration deck writes")
    level = vdd / 2
    release = rising_edges(wave.scale, wave["rst_n"], level)
    done = rising_edges(wave.scale, wave["cal_done"], level)
    if release.size != 1 or done.size != 1:
        raise MeasureError(f"reset released {release.size} times, cal_done rose {done.size} times")
    end = wave.scale[-1]
    return {"cal_cycles": int(np.ceil((done[0] - release[0]) / period)),
            "offset_trim": int(word(wave, OFFSET_BITS, end, level)),
            "tail_trim": int(word(wave, TAIL_BITS, end, level)),
            "cal_error": int(values_at(wave, "cal_error", end) > level)}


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
    convert.run(folder, "calibration", calibration_deck(header, netlist, args.period))
    found = calibration(folder / "calibration.txt", vdd, args.period)

    # A deck with an XSPICE instance costs about three times as many time points a cycle, so the ramps run
    # without the logic, at the trims it chose and with the half steps on, their words coded by the RTL

    inputs = np.concatenate([OFFSET_INPUTS, TOP_INPUTS])
    title = "comtaf cal: the converter at the calibration's trims, slow ramps across the middle and the top"
    convert.run(folder, "record", convert.trims_record_deck(
        title, header, netlist, vdd, found["offset_trim"], found["tail_trim"],
        convert.held_inputs(inputs, args.period), args.period, inputs.size))
    wave = convert.read_record(folder / "record.txt")
    held, sampled, words, _ = convert.samples(wave, vdd, convert.WARMUP_SAMPLES, inputs.size)
    found.update(ramp_figures(held, sampled, convert.replay(folder, words)))

    # nothing is printed until every figure is known, so a failed run leaves no figures behind
    for name, value in found.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"cal: {error}", file=sys.stderr)
        sys.exit(1)
