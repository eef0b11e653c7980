#!/usr/bin/env python3
"""Figures of the calibration run, from the wave.txt that benches/cal.sp writes in $SIGNOFF_DIR."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.clocked import code_bracket  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.quantizer import FULL_SCALE_TOP_V, LSB_V  # noqa: E402
from measure.waveform import rising_edges, values_at, word  # noqa: E402
from measure.wrdata import read_record as read_named  # noqa: E402

VECTORS = ["held", "v(xadc.clk_latch)", *(f"v(code{b})" for b in range(4)), "v(cal_done)", "v(cal_error)",
           *(f"v(off{b})" for b in range(6)), *(f"v(tail{b})" for b in range(5)), "v(rst_n)", "supply", "v(diff)",
           "v(xadc.in_on)"]
SIGNALS = [name.removeprefix("v(").removesuffix(")").removeprefix("xadc.") for name in VECTORS]
OFFSET_BITS = [f"off{b}" for b in range(6)]
TAIL_BITS = [f"tail{b}" for b in range(5)]
CODE_BITS = [f"code{b}" for b in range(4)]
LATENCY_CYCLES = 2


def read_record(path):
    return read_named(path, VECTORS, SIGNALS, "the decks write")


def transition(inputs, codes, boundary):
    return float(np.mean(code_bracket(inputs, codes, boundary)))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--kind", choices=["cal"], required=True)
    parser.add_argument("--period", type=float, required=True)
    parser.add_argument("--first", type=int, required=True, help="first strobe of the record, in periods")
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--split", type=int, required=True, help="strobes in the ramp near zero")
    args = parser.parse_args()
    if args.period <= 0 or args.first < 0 or args.count < 2:
        raise MeasureError("the period must be positive and the record must hold two strobes or more")
    if not 0 < args.split < args.count:
        raise MeasureError(f"split {args.split} must leave samples in both cal ramps")

    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = read_record(Path(os.environ.get("SIGNOFF_DIR", ".")) / "wave.txt")
    level = vdd / 2
    period = args.period
    figures = []

    # calibration
    release = rising_edges(wave.scale, wave["rst_n"], level)
    done = rising_edges(wave.scale, wave["cal_done"], level)
    if release.size != 1 or done.size != 1:
        raise MeasureError(f"reset released {release.size} times, cal_done rose {done.size} times")
    end = wave.scale[-1]
    figures += [("cal_cycles", int(np.ceil((done[0] - release[0]) / period))),
                ("offset_trim", int(word(wave, OFFSET_BITS, end, level))),
                ("tail_trim", int(word(wave, TAIL_BITS, end, level))),
                ("cal_error", int(values_at(wave, "cal_error", end) > level))]

    # samples: held input at each strobe, code two cycles later
    strobes = rising_edges(wave.scale, wave["clk_latch"], level)
    picked = []
    for time in np.arange(args.first, args.first + args.count) * period:
        near = strobes[np.abs(strobes - time) < period / 4]
        if near.size != 1:
            raise MeasureError(f"no single strobe near {time * 1e9:.2f} ns (the record ends at {end * 1e9:.2f} ns)")
        picked.append(near[0])
    picked = np.array(picked)
    if picked[0] < done[0]:
        raise MeasureError("the record starts before cal_done")
    held = values_at(wave, "held", picked)
    codes = word(wave, CODE_BITS, picked + LATENCY_CYCLES * period, level)

    # bench input at the end of each sample's own track phase, for input-referred figures
    track_ends = rising_edges(wave.scale, -wave["in_on"], -level)
    ends = []
    for time in picked:
        before = track_ends[(track_ends < time) & (track_ends > time - period)]
        if before.size != 1:
            raise MeasureError(f"{before.size} track phases end in the period before the strobe at {time * 1e9:.2f} ns")
        ends.append(before[0])
    sampled = values_at(wave, "diff", np.array(ends))

    # offset and full scale are referred to the bench input, as the reference was applied there
    split = args.split
    near_zero = transition(sampled[:split], codes[:split], 8)
    near_top = transition(sampled[split:], codes[split:], 15)
    figures += [("offset_mv", f"{near_zero * 1e3:.3f}"), ("t14_mv", f"{near_top * 1e3:.3f}"),
                ("fs_error_lsb", f"{(near_top - FULL_SCALE_TOP_V) / LSB_V:.4f}"),
                ("offset_held_mv", f"{transition(held[:split], codes[:split], 8) * 1e3:.3f}"),
                ("t14_held_mv", f"{transition(held[split:], codes[split:], 15) * 1e3:.3f}")]

    # nothing is printed until every figure is known, so a failed run leaves no figures behind
    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        print(f"convert_post: {error}", file=sys.stderr)
        sys.exit(1)
