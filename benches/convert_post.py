#!/usr/bin/env python3
"""Figures of a whole-converter run, from the wave.txt that its deck writes in $SIGNOFF_DIR."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.errors import MeasureError  # noqa: E402
from measure.power import average_power  # noqa: E402
from measure.quantizer import code_error, ideal_codes  # noqa: E402
from measure.waveform import rising_edges, word  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402

SIGNALS = ["held", "clk_latch", "code0", "code1", "code2", "code3", "cal_done", "cal_error",
           "off0", "off1", "off2", "off3", "off4", "tail0", "tail1", "tail2", "tail3", "tail4",
           "rst_n", "supply", "diff", "in_on"]
LATENCY_CYCLES = 2



def transition(held, codes, code_above):
    """Held input where the codes first reach code_above, between the last sample below and the first above."""
    below = held[codes < code_above]
    above = held[codes >= code_above]
    if below.size == 0 or above.size == 0:
        raise MeasureError(f"no transition to code {code_above} in the slow ramp")
    return 0.5 * (below.max() + above.min())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--kind", choices=["ramp", "sine", "cal"], required=True)
    parser.add_argument("--period", type=float, required=True)
    parser.add_argument("--first", type=int, required=True, help="first strobe of the record, in periods")
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--split", type=int, default=0, help="cal: strobes in the ramp near zero")
    args = parser.parse_args()

    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = read_wrdata(folder / "wave.txt", len(SIGNALS), single_scale=True)
    if wave.names and list(wave.names) != ["held", "v(xadc.clk_latch)", "v(code0)", "v(code1)", "v(code2)",
                                           "v(code3)", "v(cal_done)", "v(cal_error)", "v(off0)", "v(off1)",
                                           "v(off2)", "v(off3)", "v(off4)", "v(tail0)", "v(tail1)", "v(tail2)",
                                           "v(tail3)", "v(tail4)", "v(rst_n)", "supply", "v(diff)",
                                           "v(xadc.in_on)"]:
        raise MeasureError(f"wave.txt holds {', '.join(wave.names)}")
    wave = type(wave)(tuple(SIGNALS), wave.scale, wave.values)
    level = vdd / 2
    period = args.period

    # calibration
    release = rising_edges(wave.scale, wave["rst_n"], level)
    done = rising_edges(wave.scale, wave["cal_done"], level)
    if release.size != 1 or done.size != 1:
        raise MeasureError(f"reset released {release.size} times, cal_done rose {done.size} times")
    cal_cycles = int(np.ceil((done[0] - release[0]) / period))
    end = wave.scale[-1]
    offset_trim = int(word(wave, [f"off{b}" for b in range(5)], end, level))
    tail_trim = int(word(wave, [f"tail{b}" for b in range(5)], end, level))
    cal_error = int(np.interp(end, wave.scale, wave["cal_error"]) > level)

    # samples: held input at each strobe, code two cycles later
    strobes = rising_edges(wave.scale, wave["clk_latch"], level)
    nominal = (np.arange(args.first, args.first + args.count)) * period
    picked = []
    for time in nominal:
        near = strobes[np.abs(strobes - time) < period / 4]
        if near.size != 1:
            raise MeasureError(f"no single strobe near {time * 1e9:.2f} ns")
        picked.append(near[0])
    picked = np.array(picked)
    if picked[0] < done[0]:
        raise MeasureError("the record starts before cal_done")
    held = np.interp(picked, wave.scale, wave["held"])

    # bench input at the end of each sample's track phase, for input-referred figures
    track_ends = rising_edges(wave.scale, -wave["in_on"], -level)
    sampled = []
    for time in picked:
        before = track_ends[track_ends < time]
        if before.size == 0:
            raise MeasureError(f"no track phase ends before the strobe at {time * 1e9:.2f} ns")
        sampled.append(np.interp(before[-1], wave.scale, wave["diff"]))
    sampled = np.array(sampled)
    codes = word(wave, [f"code{b}" for b in range(4)], picked + LATENCY_CYCLES * period, level)

    print(f"cal_cycles = {cal_cycles}")
    print(f"offset_trim = {offset_trim}")
    print(f"tail_trim = {tail_trim}")
    print(f"cal_error = {cal_error}")

    if args.kind in ("ramp", "sine"):
        result = code_error(codes, held)
        print(f"worst_error_lsb = {result.worst_lsb}")
        print(f"missing_codes = {result.missing_codes}")
        wrong = np.nonzero(codes != ideal_codes(held))[0]
        print(f"samples = {codes.size}")
        print(f"wrong_samples = {wrong.size}")
        supply_w = average_power(wave.scale, wave["supply"], vdd, picked[0], picked[-1])
        print(f"analog_power_mw = {supply_w * 1e3:.4f}")
        for index in range(codes.size):
            marker = " *" if index in wrong else ""
            print(f"# sample {index} held_mv {held[index] * 1e3:+8.3f} code {codes[index]:2d}"
                  f" ideal {int(ideal_codes(held[index])[0]):2d}{marker}")
    else:
        # offset and full scale are referred to the bench input, as the reference was applied there
        split = args.split
        near_zero = transition(sampled[:split], codes[:split], 8)
        near_top = transition(sampled[split:], codes[split:], 15)
        print(f"offset_mv = {near_zero * 1e3:.3f}")
        print(f"t14_mv = {near_top * 1e3:.3f}")
        print(f"fs_error_lsb = {(near_top - 0.175) / 0.025:.4f}")
        print(f"offset_held_mv = {transition(held[:split], codes[:split], 8) * 1e3:.3f}")
        print(f"t14_held_mv = {transition(held[split:], codes[split:], 15) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        print(f"convert_post: {error}", file=sys.stderr)
        sys.exit(1)
