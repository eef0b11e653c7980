#!/usr/bin/env python3
"""The converter's conversion of a ramp or a sine at the trims of its own search, coded by its logic.

The bench runs the trim search of benches/linearity.py at the bench's own clock period, then the whole
converter as transistors (track-and-hold, core, fifteen comparators and the clock generator, flattened from
comtaf_adc) with its trims held at the search's codes, the calibration short off and cal_done high. The
comparators' words, read at every falling clock edge where the logic registers them, are coded by the
product's RTL in Icarus (tb/comtaf_logic_replay_tb.sv). The logic itself runs in ngspice in the cal bench;
here it only registers and counts the words, which the replay does exactly.

The figures are those of the cal bench's record: each code against an ideal quantizer of the held input,
and for the ramp the clocked transitions against the bench input.
"""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from linearity import CLOCK_FALL, MODEL_CHECK, BenchError, fixture, run, trim_search  # noqa: E402
from measure.clocked import clocked_transitions  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.linearity import linearity  # noqa: E402
from measure.power import average_power  # noqa: E402
from measure.quantizer import THRESHOLDS_V, code_error, ideal_codes  # noqa: E402
from measure.waveform import rising_edges, values_at  # noqa: E402
from measure.wrdata import read_record as read_named  # noqa: E402

REPLAY_TB = ROOT / "tb" / "comtaf_logic_replay_tb.sv"
LOGIC_RTL = ROOT / "rtl" / "comtaf_logic.sv"
VECTORS = ["held", "v(clk)", "v(clk_latch)", "v(in_on)", "v(stim)", "supply", "ibias_branch",
           *(f"v(therm{k})" for k in range(15))]
SIGNALS = ["held", "clk", "clk_latch", "in_on", "diff", "supply", "ibias", *(f"therm{k}" for k in range(15))]

# The record starts at the fifth sample: the operating point has the trims settled, and four cycles give
# the held input and the latches' previous decisions the history that every later sample has
WARMUP_SAMPLES = 4
# the track-and-hold opens its switches about 0.4 to 0.6 ns after the clock falls; the stimulus is set
# for that instant, and the figures read the bench input where the track phase really ends
HOLD_DELAY = 0.65e-9

SINE_HZ = 55.3e6
SINE_AMPLITUDE = 0.2
SINE_SAMPLES = 64
# at 90.8 degrees at the first sample, 64 samples at 125 MS/s cover the range evenly
SINE_START_DEGREES = 90.8

# The ramp runs from -200 to +200 mV in 1.2 mV steps (0.048 LSB) within 7.2 mV of each ideal transition
# and steps of at most 6.25 mV between, so each clocked transition is bracketed to better than 0.05 LSB
# where it lies within 0.28 LSB of its ideal place, and the record is 215 samples instead of 334
RAMP_SPAN_V = 0.2
RAMP_FINE_V = 1.2e-3
RAMP_COARSE_V = 6.25e-3
RAMP_WINDOW_STEPS = 6


def ramp_inputs():
    """Bench inputs of the ramp's samples, rising."""
    coarse = np.arange(-RAMP_SPAN_V, RAMP_SPAN_V + RAMP_COARSE_V / 2, RAMP_COARSE_V)
    window = RAMP_WINDOW_STEPS * RAMP_FINE_V
    coarse = coarse[np.min(np.abs(coarse[:, None] - THRESHOLDS_V[None, :]), axis=1) > window]
    fine = (THRESHOLDS_V[:, None] + np.arange(-RAMP_WINDOW_STEPS, RAMP_WINDOW_STEPS + 1)[None, :] * RAMP_FINE_V)
    return np.unique(np.round(np.concatenate([coarse, fine.ravel()]), 7))


def sample_time(index, period):
    """Hold instant of sample index: the fixture's clock falls at CLOCK_FALL, then every period."""
    return CLOCK_FALL + index * period + HOLD_DELAY


def held_inputs(inputs, period):
    """Piecewise-linear bench input that reaches each input at its sample's hold instant after the warm-up,
    which holds the first."""
    points = [(0.0, inputs[0])]
    points += [(sample_time(WARMUP_SAMPLES + k, period), value) for k, value in enumerate(inputs)]
    return "pwl(" + " ".join(f"{time:.5e} {value:.6e}" for time, value in points) + ")"


def stimulus(kind, period, count):
    """Source value of the differential bench input, for count record samples after the warm-up."""
    if kind == "sine":
        first = sample_time(WARMUP_SAMPLES, period)
        phase = SINE_START_DEGREES - 360 * SINE_HZ * first
        return f"sin(0 {SINE_AMPLITUDE} {SINE_HZ:.6e} 0 0 {phase:.6f})"
    inputs = ramp_inputs()
    if inputs.size != count:
        raise BenchError(f"the ramp holds {inputs.size} samples, not {count}")
    return held_inputs(inputs, period)


def record_deck(header, netlist, vdd, search, kind, period, count):
    title = f"comtaf {kind}: the converter at the search's trims, its comparators' words recorded"
    return trims_record_deck(title, header, netlist, vdd, search.offset_code, search.tail_code,
                             stimulus(kind, period, count), period, count)


def trims_record_deck(title, header, netlist, vdd, offset_code, tail_code, source, period, count):
    """The converter without its logic at the given trims, count samples after the warm-up into record.txt."""
    lines = [title, *fixture(header, netlist, vdd, offset_code, tail_code, source, "0", period)]
    stop = CLOCK_FALL + (WARMUP_SAMPLES + count + 1) * period + 0.5e-9
    lines += [".control", "set num_threads=1", *MODEL_CHECK,
              "save v(hp) v(hn) v(clk) v(clk_latch) v(in_on) v(stim) i(vdd) @ibias[current] @ribias[i] "
              + " ".join(f"v(therm{k})" for k in range(15)),
              f"tran 1n {stop:.5e}", "set wr_vecnames", "set wr_singlescale", "let held = v(hp) - v(hn)",
              "let supply = -i(vdd)", "let ibias_branch = @ibias[current] + @ribias[i]",
              "wrdata record.txt " + " ".join(VECTORS), ".endc", ".end"]
    return "\n".join(lines) + "\n"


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


def figures(kind, held, inputs, codes):
    """Figures and notes of a record."""
    result = code_error(codes, held)
    ideal = ideal_codes(held)
    wrong = codes != ideal
    found = [("worst_error_lsb", result.worst_lsb), ("missing_codes", result.missing_codes),
             ("samples", codes.size), ("wrong_samples", int(np.count_nonzero(wrong)))]
    notes = [f"sample {index} held_mv {held[index] * 1e3:+8.3f} input_mv {inputs[index] * 1e3:+8.3f} code "
             f"{codes[index]:2d} ideal {ideal[index]:2d}{' *' if wrong[index] else ''}" for index in range(codes.size)]
    if kind == "ramp":
        clocked = clocked_transitions(inputs, codes)
        static = linearity(clocked.transitions_v)
        found += [("clocked_dnl_lsb", f"{static.worst_dnl:.4f}"), ("clocked_inl_lsb", f"{static.worst_inl:.4f}"),
                  ("transition_resolution_lsb", f"{clocked.resolution_lsb:.4f}"),
                  ("worst_transition_error_lsb", f"{np.max(np.abs(clocked.errors_lsb)):.4f}"),
                  ("code_inversions", clocked.inversions)]
        for k, (value, error) in enumerate(zip(clocked.transitions_v, clocked.errors_lsb), start=1):
            notes.append(f"transition {k:2d} (code {k - 1} to {k}) {value * 1e3:+9.3f} mV {error:+7.3f} LSB")
        if clocked.inversions:
            notes.append(f"{clocked.inversions} samples are coded out of order with the bench input, "
                         "so each transition is taken at its first crossing")
    return found, notes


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
    count = ramp_inputs().size if args.kind == "ramp" else SINE_SAMPLES

    search = trim_search(folder, header, netlist, vdd, args.period, sweeps=False)
    run(folder, "record", record_deck(header, netlist, vdd, search, args.kind, args.period, count))
    wave = read_record(folder / "record.txt")
    held, inputs, words, strobes = samples(wave, vdd, WARMUP_SAMPLES, count)
    codes = replay(folder, words)
    found, notes = figures(args.kind, held, inputs, codes)
    supply_w = average_power(wave.scale, wave["supply"], vdd, strobes[0], strobes[-1])
    found += [("analog_power_mw", f"{supply_w * 1e3:.4f}"), ("offset_trim", search.offset_code),
              ("tail_trim", search.tail_code), ("hold_gain", f"{search.gain:.5f}")]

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
