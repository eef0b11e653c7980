#!/usr/bin/env python3
"""The converter's conversion of a ramp or a sine after its own logic has calibrated it, in one record.

The bench runs the whole converter as transistors (track-and-hold, core, fifteen comparators and the clock
generator, comtaf_adc) with its logic through d_cosim, from reset through the calibration to conversion. The
stimulus starts at the first sample held after cal_done, so the switch from calibration to conversion (short
released, reference gone, half steps in) is in the record and its first samples are figures like the rest.
The comparators' words, read at every falling clock edge where the logic registers them, are coded by the
product's RTL in Icarus (tb/comtaf_logic_replay_tb.sv), which is the logic's own encoder.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from linearity import (CLOCK_FALL, MODEL_CHECK, BenchError, fixture, leaf_includes, printed_brackets, run,  # noqa: E402
                       strobe_edge)
from measure.errors import MeasureError  # noqa: E402
from measure.linearity import linearity  # noqa: E402
from measure.power import average_power  # noqa: E402
from measure.quantizer import LSB_V, THRESHOLDS_V, code_error, ideal_codes  # noqa: E402
from measure.waveform import rising_edges, values_at, word  # noqa: E402
from measure.wrdata import read_record as read_named  # noqa: E402

REPLAY_TB = ROOT / "tb" / "comtaf_logic_replay_tb.sv"
LOGIC_RTL = ROOT / "rtl" / "comtaf_logic.sv"
CONVERTER = ROOT / "benches" / "converter.inc"
COSIM_LIBRARY = ROOT / "build" / "cosim" / "comtaf_logic.so"
VECTORS = ["held", "v(clk)", "v(xadc.clk_latch)", "v(xadc.in_on)", "v(diff)", "supply", "ibias_branch",
           *(f"v(therm{k})" for k in range(15))]
SIGNALS = ["held", "clk", "clk_latch", "in_on", "diff", "supply", "ibias", *(f"therm{k}" for k in range(15))]
OFFSET_BITS = [f"off{b}" for b in range(6)]
TAIL_BITS = [f"tail{b}" for b in range(5)]
CALIBRATION_SIGNALS = ["rst_n", "cal_done", "cal_error", *OFFSET_BITS, *TAIL_BITS]

# Reset is released at 2.25 periods (converter.inc), so the logic's falling edge m is the clock's fall m + 1
# counted from 0, and sample n is held at fall n. The logic raises cal_done at its falling edge CAL_DONE_EDGE,
# and the first sample held after that, at the next fall, is the first figure sample.
CAL_DONE_EDGE = 94
FIRST_SAMPLE = CAL_DONE_EDGE + 2
# the track-and-hold opens its switches about 0.4 to 0.6 ns after the clock falls; the stimulus is set
# for that instant, and the figures read the bench input where the track phase really ends
HOLD_DELAY = 0.65e-9

SINE_HZ = 55.3e6
SINE_AMPLITUDE = 0.2
SINE_SAMPLES = 64
# at 90.8 degrees at the first sample, 64 samples at 125 MS/s cover the range evenly
SINE_START_DEGREES = 90.8

# The ramp's transitions are bisected on held inputs after the calibration: each round holds one level a
# transition, from a bracket of 0.375 LSB either side of its ideal place, and four rounds leave each clocked
# transition in a bracket of 0.047 LSB
RAMP_BRACKET_LSB = 0.375
RAMP_ROUNDS = 4
# a round's samples: the last sample of the calibration (the short), the top level, then one level a transition
ROUND_SAMPLES = 17
ROUND_VECTORS = ["held", "v(clk)", "v(clk_latch)", "v(in_on)", "v(stim)", *(f"v(therm{k})" for k in range(15))]
ROUND_SIGNALS = ["held", "clk", "clk_latch", "in_on", "diff", *(f"therm{k}" for k in range(15))]
# the logic's outputs start to move 70 ps after the middle of the clock's falling edge (bridge and d_cosim
# delays of 10 ps each after the 50 ps half edge), and take 50 ps
SWITCH_DELAY = 70e-12


def sample_time(index, period):
    """Hold instant of sample index: converter.inc's clock falls half a period in, then every period."""
    return (index + 0.5) * period + HOLD_DELAY


def held_inputs(inputs, period, first=FIRST_SAMPLE):
    """Piecewise-linear bench input that reaches each input at its sample's hold instant from sample first
    on, and holds the first input before."""
    points = [(0.0, inputs[0])]
    points += [(sample_time(first + k, period), value) for k, value in enumerate(inputs)]
    return "pwl(" + " ".join(f"{time:.5e} {value:.6e}" for time, value in points) + ")"


def stimulus(period):
    """Source value of the sine's differential bench input, at 90.8 degrees at the first figure sample."""
    first = sample_time(FIRST_SAMPLE, period)
    phase = SINE_START_DEGREES - 360 * SINE_HZ * first
    return f"sin(0 {SINE_AMPLITUDE} {SINE_HZ:.6e} 0 0 {phase:.6f})"


def converter_lines(header, netlist, period, source):
    """The whole converter with its logic and the bench's sources (converter.inc), the stimulus as source."""
    lines = [f".include {header}", f".include {netlist}", *leaf_includes(netlist), f".param per={period}"]
    for line in CONVERTER.read_text().splitlines():
        if line.lower().startswith(".include "):
            line = f".include {ROOT / line.split()[1]}"
        lines.append(line)
    return lines + [f'.model comtaf_logic_lib d_cosim simulation="{COSIM_LIBRARY}" delay=10p',
                    f"vstim stim 0 {source}"]


def calibrated_deck(title, header, netlist, period, source, count):
    """Reset, the logic's calibration and count samples of conversion in one run, into record.txt (the
    converter) and calibration.txt (the logic's reset, flags and trims)."""
    stop = (FIRST_SAMPLE + count + 1.5) * period + 0.5e-9
    calibration = " ".join(f"v({name})" for name in CALIBRATION_SIGNALS)
    lines = [title, *converter_lines(header, netlist, period, source)]
    lines += [".control", "set num_threads=1", *MODEL_CHECK,
              "save v(xadc.hp) v(xadc.hn) v(clk) v(xadc.clk_latch) v(xadc.in_on) v(diff) i(vdd) @ibias[current] "
              "@ribias[i] " + " ".join(f"v(therm{k})" for k in range(15)) + " " + calibration,
              f"tran 1n {stop:.5e}", "set wr_vecnames", "set wr_singlescale",
              "let held = v(xadc.hp) - v(xadc.hn)", "let supply = -i(vdd)",
              "let ibias_branch = @ibias[current] + @ribias[i]",
              "wrdata record.txt " + " ".join(VECTORS), f"wrdata calibration.txt {calibration}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def calibration(path, vdd, period):
    """Cycles from reset release to cal_done, when it rose, and the trims and cal_error at the end of the run."""
    wave = read_named(path, [f"v({name})" for name in CALIBRATION_SIGNALS], CALIBRATION_SIGNALS,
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
            "cal_error": int(values_at(wave, "cal_error", end) > level)}, done[0]


def first_after(wave, vdd, moment):
    """Index of the first clock fall after moment, which is the first sample held after it."""
    falls = rising_edges(wave.scale, -wave["clk"], -vdd / 2)
    return int(np.searchsorted(falls, moment))


def calibrated_samples(folder, vdd, period, count):
    """The calibration's figures and the held input, bench input, word and strobe of each figure sample."""
    found, done = calibration(folder / "calibration.txt", vdd, period)
    wave = read_record(folder / "record.txt")
    first = first_after(wave, vdd, done)
    if first != FIRST_SAMPLE:
        raise MeasureError(f"cal_done rose before sample {first}, where the stimulus starts at {FIRST_SAMPLE}")
    return found, wave, samples(wave, vdd, FIRST_SAMPLE, count)


def bisection_deck(header, netlist, vdd, offset_code, tail_code, period):
    """Rounds of held levels at the calibration's codes, each starting in calibration and switching to
    conversion at the fixture's first falling clock edge, as the logic does at cal_done; every transition is
    bisected on the bench input, and each round is written to round{n}.txt."""
    switch = CLOCK_FALL + SWITCH_DELAY
    short = f"pwl(0 {vdd} {switch:.5e} {vdd} {switch + 50e-12:.5e} 0)"
    lines = ["comtaf ramp: clocked transitions bisected on held inputs after the switch from calibration"]
    lines += [line if not line.startswith("vdone ") else
              f"vdone cal_done 0 pwl(0 0 {switch:.5e} 0 {switch + 50e-12:.5e} {vdd})"
              for line in fixture(header, netlist, vdd, offset_code, tail_code, "pwl(0 0 1 0)", short, period)]
    lines += [".control", "set num_threads=1", *MODEL_CHECK, "set wr_vecnames", "set wr_singlescale",
              "save v(hp) v(hn) v(clk) v(clk_latch) v(in_on) v(stim) " + " ".join(f"v(therm{k})" for k in range(15))]
    bracket = RAMP_BRACKET_LSB * LSB_V
    for k in range(15):
        lines += [f"let low{k} = {THRESHOLDS_V[k] - bracket:.7e}", f"let high{k} = {THRESHOLDS_V[k] + bracket:.7e}"]

    # The round's levels: the top transition's middle, then each transition's middle in turn, each applied
    # just after the strobe of the sample before it, with 50 ps edges. Transition k is decided on sample
    # k + 2. The rounds are written out one by one, because wrdata takes no variable in its file name.
    levels = ["middle14", *(f"middle{k}" for k in range(15))]
    points = [("0", "middle14")]
    for n, level in enumerate(levels[1:], start=2):
        moment = strobe_edge(period) + (n - 1) * period + 0.1e-9
        points += [(f"{moment - 0.05e-9:.5e}", levels[n - 2]), (f"{moment:.5e}", level)]
    stop = strobe_edge(period) + ROUND_SAMPLES * period + 0.2e-9
    for number in range(RAMP_ROUNDS):
        lines += [f"let middle{k} = (low{k} + high{k}) / 2" for k in range(15)]
        lines.append(f"let wave = vector({2 * len(points)})")
        for index, (moment, level) in enumerate(points):
            lines += [f"let wave[{2 * index}] = {moment}", f"let wave[{2 * index + 1}] = {level}"]
        lines += ["alter @vstimulus[pwl] = wave", f"tran 1n {stop:.5e}", "let held = v(hp) - v(hn)",
                  f"wrdata round{number}.txt " + " ".join(ROUND_VECTORS)]

        # decisions go into shell variables, because destroy takes the transient's vectors with it
        for k in range(15):
            decide = strobe_edge(period) + (k + 2) * period + 3e-9
            lines += [f"meas tran bit{k} find v(therm{k}) at={decide:.5e}", f"set above{k} = 0",
                      f"if bit{k} gt {vdd / 2}", f"set above{k} = 1", "end"]
        lines += ["destroy all"]
        for k in range(15):
            lines += [f"let middle{k} = (low{k} + high{k}) / 2", f"if $above{k} eq 1", f"let high{k} = middle{k}",
                      "else", f"let low{k} = middle{k}", "end"]
    lines += [f"echo \"transition {k} $&low{k} $&high{k}\"" for k in range(15)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def round_samples(folder, vdd, rounds):
    """Held input, bench input and word of every sample of every round after the switch."""
    found = []
    for number in range(rounds):
        wave = read_named(folder / f"round{number}.txt", ROUND_VECTORS, ROUND_SIGNALS, "the bisection writes")
        held, inputs, words, _ = samples(wave, vdd, 1, ROUND_SAMPLES - 1)
        found.append((held, inputs, words))
    return found


def bisected(rounds, bracket_v=RAMP_BRACKET_LSB * LSB_V):
    """Final brackets of the bisection, from each round's words: transition k is decided on the round's
    sample k + 1 after the switch. A transition whose bracket never left one end lies outside it."""
    low, high = THRESHOLDS_V - bracket_v, THRESHOLDS_V + bracket_v
    for _, inputs, words in rounds:
        middles = (low + high) / 2
        if not np.allclose(inputs[1:], middles, atol=0.2e-3):
            raise MeasureError("a round's bench inputs are not the middles of its brackets")
        above = np.array([words[k + 1, k] for k in range(15)]) == 1
        high = np.where(above, middles, high)
        low = np.where(above, low, middles)
    outside = [k for k in range(15) if np.isclose(low[k], THRESHOLDS_V[k] - bracket_v)
               or np.isclose(high[k], THRESHOLDS_V[k] + bracket_v)]
    if outside:
        raise MeasureError(f"transitions {outside} lie outside their brackets of {bracket_v * 1e3:g} mV")
    return np.column_stack([low, high])


def ramp_figures(rounds, codes, brackets):
    """Figures and notes of the bisection: every sample's code against the held input, and the transitions."""
    held = np.concatenate([held for held, _, _ in rounds])
    result = code_error(codes, held)
    wrong = codes != ideal_codes(held)
    transitions = brackets.mean(axis=1)
    errors = (transitions - THRESHOLDS_V) / LSB_V
    static = linearity(transitions)
    found = [("worst_error_lsb", result.worst_lsb), ("missing_codes", result.missing_codes),
             ("samples", codes.size), ("wrong_samples", int(np.count_nonzero(wrong))),
             ("clocked_dnl_lsb", f"{static.worst_dnl:.4f}"), ("clocked_inl_lsb", f"{static.worst_inl:.4f}"),
             ("transition_resolution_lsb", f"{np.max(brackets[:, 1] - brackets[:, 0]) / LSB_V:.4f}"),
             ("worst_transition_error_lsb", f"{np.max(np.abs(errors)):.4f}")]
    notes = [f"transition {k:2d} (code {k - 1} to {k}) {value * 1e3:+9.3f} mV {error:+7.3f} LSB"
             for k, (value, error) in enumerate(zip(transitions, errors), start=1)]
    return found, notes


def read_record(path):
    return read_named(path, VECTORS, SIGNALS, "the bench writes")


def samples(wave, vdd, first, count):
    """Held input at each strobe, bench input at each hold, and each sample's word.

    Sample n is held where the clock falls for the n-th time (counting from 0), strobed at the next
    clk_latch rise, and its word is read where the clock falls next, as the logic registers it.
    """
    level = vdd / 2
    falls = rising_edges(wave.scale, -wave["clk"], -level)
    strobes = rising_edges(wave.scale, wave["clk_latch"], level)
    track_ends = rising_edges(wave.scale, -wave["in_on"], -level)
    if falls.size < first + count + 1:
        raise MeasureError(f"the clock falls {falls.size} times, where the record needs {first + count + 1}")
    held_at, input_at, word_at = [], [], []
    for n in range(first, first + count):
        strobe = strobes[(strobes > falls[n]) & (strobes < falls[n + 1])]
        track = track_ends[(track_ends > falls[n] - 0.25 * (falls[n + 1] - falls[n])) & (track_ends < strobe[0])] \
            if strobe.size == 1 else np.array([])
        if strobe.size != 1 or track.size != 1:
            raise MeasureError(f"sample {n}: {strobe.size} strobes and {track.size} track-phase ends between "
                               f"{falls[n] * 1e9:.2f} and {falls[n + 1] * 1e9:.2f} ns")
        held_at.append(strobe[0])
        input_at.append(track[0])
        word_at.append(falls[n + 1])
    held = values_at(wave, "held", np.array(held_at))
    inputs = values_at(wave, "diff", np.array(input_at))
    bits = np.array([values_at(wave, f"therm{k}", np.array(word_at)) > level for k in range(15)])
    return held, inputs, bits.T.astype(int), np.array(held_at)


def replay(folder, words):
    """Codes of the words (one row of fifteen bits each, bit 0 first) from the logic's RTL in Icarus."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed, so the words cannot be coded")
    words_file, codes_file = folder / "words.txt", folder / "codes.txt"
    words_file.write_text("".join("".join(str(bit) for bit in row[::-1]) + "\n" for row in words))
    codes_file.unlink(missing_ok=True)
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(folder / "replay.vvp"),
                            str(REPLAY_TB), str(LOGIC_RTL)], capture_output=True, text=True, check=False)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed on the replay bench: {build.stdout}{build.stderr}")
    result = subprocess.run(["vvp", "-n", str(folder / "replay.vvp"), f"+words={words_file}",
                             f"+count={len(words)}", f"+codes={codes_file}"],
                            capture_output=True, text=True, check=False, timeout=300)
    (folder / "replay.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or f"replay: {len(words)} words coded" not in result.stdout:
        raise BenchError(f"the replay failed, see {folder / 'replay.log'}")
    codes = np.array([int(line) for line in codes_file.read_text().split()])
    if codes.size != len(words):
        raise BenchError(f"the replay coded {codes.size} of {len(words)} words")
    return codes


def figures(held, inputs, codes):
    """Figures and notes of a sine record: each code against an ideal quantizer of the held input."""
    result = code_error(codes, held)
    ideal = ideal_codes(held)
    wrong = codes != ideal
    found = [("worst_error_lsb", result.worst_lsb), ("missing_codes", result.missing_codes),
             ("samples", codes.size), ("wrong_samples", int(np.count_nonzero(wrong)))]
    notes = [f"sample {index} held_mv {held[index] * 1e3:+8.3f} input_mv {inputs[index] * 1e3:+8.3f} code "
             f"{codes[index]:2d} ideal {ideal[index]:2d}{' *' if wrong[index] else ''}" for index in range(codes.size)]
    return found, notes


def convert_ramp(folder, header, netlist, vdd, period):
    """The calibration with the logic, then the bisection at its codes from the switch to conversion."""
    title = "comtaf ramp: the converter with its logic from reset to cal_done"
    run(folder, "calibration", calibrated_deck(title, header, netlist, period, "0", 0))
    calibrated, _ = calibration(folder / "calibration.txt", vdd, period)
    text = run(folder, "bisection", bisection_deck(header, netlist, vdd, calibrated["offset_trim"],
                                                   calibrated["tail_trim"], period))
    rounds = round_samples(folder, vdd, RAMP_ROUNDS)
    brackets = bisected(rounds)
    if not np.allclose(brackets, np.column_stack(printed_brackets(text)), atol=1e-7):
        raise MeasureError("the words of the rounds do not give the brackets that the bisection printed")
    codes = replay(folder, np.concatenate([words for _, _, words in rounds]))
    found, notes = ramp_figures(rounds, codes, brackets)
    return found + list(calibrated.items()), notes


def convert_sine(folder, header, netlist, vdd, period):
    """The calibration with the logic and the sine in one run."""
    title = "comtaf sine: the converter with its logic, calibration and then conversion"
    run(folder, "record", calibrated_deck(title, header, netlist, period, stimulus(period), SINE_SAMPLES))
    calibrated, wave, (held, inputs, words, strobes) = calibrated_samples(folder, vdd, period, SINE_SAMPLES)
    found, notes = figures(held, inputs, replay(folder, words))
    supply_w = average_power(wave.scale, wave["supply"], vdd, strobes[0], strobes[-1])
    return found + [("analog_power_mw", f"{supply_w * 1e3:.4f}"), *calibrated.items()], notes


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--kind", choices=["ramp", "sine"], required=True)
    parser.add_argument("--period", type=float, required=True)
    args = parser.parse_args()
    if not 2e-9 < args.period < 20e-9:
        raise BenchError(f"clock period {args.period:g} s is outside 2 to 20 ns")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # d_cosim only warns about a missing library and runs on with its outputs at 0
    if not COSIM_LIBRARY.is_file():
        raise BenchError(f"{COSIM_LIBRARY} is missing, run make cosim")
    convert = convert_ramp if args.kind == "ramp" else convert_sine
    found, notes = convert(folder, header, netlist, vdd, args.period)

    # nothing is printed until every figure is known, so a failed run leaves no figures behind
    for name, value in found:
        print(f"{name} = {value}")
    for note in notes:
        print(f"# {note}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"convert: {error}", file=sys.stderr)
        sys.exit(1)
