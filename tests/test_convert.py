"""The converter bench on synthetic records with known answers, its words coded by the RTL in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import convert  # noqa: E402
from linearity import BenchError  # noqa: E402
from measure import THRESHOLDS_V, MeasureError, ideal_codes, sine_samples  # noqa: E402

PERIOD = 8e-9
POINTS = 20
STEP = PERIOD / POINTS
VDD = 1.8
FIRST = convert.FIRST_SAMPLE
# the synthetic records' own clock, which falls a little after each cycle starts
CLOCK_FALL = 0.3e-9
GAIN = 1.04
PEDESTAL = -1.5e-3
HEADER = " ".join(["time", *convert.VECTORS])
TRANSITION = re.compile(r"^transition +(\d+) \(code \d+ to \d+\) +([-+][0-9.]+) mV +([-+][0-9.]+) LSB$")

# ramp samples on half millivolts, so a transition planted on a whole millivolt is bracketed exactly
RAMP = (np.arange(-190, 191) + 0.5) * 1e-3


def thermometer(codes):
    return (np.arange(15)[None, :] < np.asarray(codes)[:, None]).astype(int)


def record(inputs, words, gain=GAIN):
    """Record of a converter that holds inputs[n] at clock fall FIRST + n and decides words[n] at the next strobe.

    The clock falls at CLOCK_FALL + c periods, between points 0 and 1 of cycle c. The track phase ends a point
    later, clk_latch rises with the clock half a period after the fall, and the latches change at point 12 and
    hold until the next strobe. The bench input steps to the next sample's value at point 7, while held, so a
    read at a wrong edge gets the wrong sample.
    """
    count = len(inputs)
    cycles = FIRST + count + 2
    index = np.arange(cycles * POINTS)
    time = CLOCK_FALL + (index - 0.5) * STEP
    cycle, point = np.divmod(index, POINTS)

    # per cycle, with the warm-up holding the first input and the tail the last
    per_cycle = np.concatenate([np.full(FIRST, inputs[0]), inputs, np.full(3, inputs[-1])])
    decided = np.zeros((cycles + 1, 15), dtype=int)
    decided[1 + FIRST:1 + FIRST + count] = words

    clk = (point == 0) | (point >= 11)
    clk_latch = (point >= 11) & (point < 16)
    in_on = (point < 2) | (point >= 13)
    diff = np.where(point < 7, per_cycle[cycle], per_cycle[cycle + 1])
    held = gain * np.where(in_on, diff, per_cycle[cycle]) + PEDESTAL
    therm = np.where((point >= 12)[:, None], decided[cycle + 1], decided[cycle])

    data = [held, clk * VDD, clk_latch * VDD, in_on * VDD, diff, np.full(index.size, 2e-3), np.full(index.size, 25e-6),
            *(therm.T * VDD)]
    return time, np.column_stack([time] + data)


def write(folder, table, header=HEADER):
    lines = [header] if header else []
    lines += [" ".join(f"{value:.10e}" for value in row) for row in table]
    path = folder / "record.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def random_record(gain=GAIN, count=24):
    rng = np.random.default_rng(7)
    inputs = np.round(rng.uniform(-0.2, 0.2, count), 6)
    words = rng.integers(0, 2, (count, 15))
    return inputs, words, *record(inputs, words, gain)


def read_samples(folder, table, count=24, header=HEADER):
    wave = convert.read_record(write(folder, table, header))
    return convert.samples(wave, VDD, FIRST, count)


def as_numbers(found):
    return {name: float(value) for name, value in found}


def transitions_in(notes):
    return {int(match[1]): (float(match[2]), float(match[3])) for note in notes if (match := TRANSITION.match(note))}


def pwl_points(text):
    match = re.fullmatch(r"pwl\((.*)\)", text)
    assert match, text
    numbers = np.array([float(word) for word in match[1].split()])
    return numbers[0::2], numbers[1::2]


# stimulus


@pytest.mark.parametrize("period", [8e-9, 5e-9])
def test_sine_stimulus_phase_at_the_first_sample(period):
    match = re.fullmatch(r"sin\((\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\)", convert.stimulus(period))
    assert match
    offset, amplitude, frequency, delay, damping, phase = (float(value) for value in match.groups())
    assert (offset, delay, damping) == (0, 0, 0)
    assert amplitude == pytest.approx(0.2) and frequency == pytest.approx(55.3e6)

    # ngspice: amplitude * sin(2 pi frequency t + phase in degrees)
    first = (FIRST + 0.5) * period + convert.HOLD_DELAY
    assert (360 * frequency * first + phase) % 360 == pytest.approx(90.8, abs=1e-5)
    times = first + np.arange(64) * period
    values = amplitude * np.sin(2 * np.pi * frequency * times + np.radians(phase))
    assert values == pytest.approx(sine_samples(sample_rate_hz=1 / period), abs=1e-7)


# record and samples


@pytest.mark.parametrize("gain", [1.0, GAIN])
def test_samples_of_a_record(tmp_path, gain):
    inputs, words, _, table = random_record(gain)
    held, sampled, bits, held_at = read_samples(tmp_path, table)

    # held at each strobe, the bench input where each track phase ends, the word at the next clock fall
    assert held == pytest.approx(gain * inputs + PEDESTAL, abs=1e-12)
    assert sampled == pytest.approx(inputs, abs=1e-12)
    assert np.array_equal(bits, words)
    assert held_at == pytest.approx(CLOCK_FALL + (FIRST + np.arange(inputs.size) + 0.5) * PERIOD, abs=1e-15)


def test_record_without_header_fails(tmp_path):
    with pytest.raises(MeasureError, match="no header line"):
        read_samples(tmp_path, random_record()[3], header=None)


@pytest.mark.parametrize("names, drop, message", [
    ([name for name in convert.VECTORS if name != "supply"], "supply", "header has 22 names where 22 vectors give 23"),
    ([name.replace("v(xadc.clk_latch)", "v(clk_latch)") for name in convert.VECTORS], None,
     r"holds v\(clk_latch\) in column 4, where the bench writes v\(xadc.clk_latch\)"),
    ([{"v(therm3)": "v(therm4)", "v(therm4)": "v(therm3)"}.get(name, name) for name in convert.VECTORS], None,
     r"holds v\(therm4\) in column 12, where the bench writes v\(therm3\)"),
])
def test_record_with_other_vectors_fails(tmp_path, names, drop, message):
    table = random_record()[3]
    if drop:
        table = np.delete(table, 1 + convert.VECTORS.index(drop), axis=1)
    with pytest.raises(MeasureError, match=message):
        read_samples(tmp_path, table, header=" ".join(["time", *names]))


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:300] + [lines[301], lines[300]] + lines[302:], "time runs backwards"),
    (lambda lines: lines[:300] + [lines[300].replace("e", "x", 3)] + lines[301:], "not a row of numbers"),
    (lambda lines: lines[:-1] + [lines[-1][:60]], "columns"),
])
def test_garbled_record_fails(tmp_path, damage, message):
    path = write(tmp_path, random_record()[3])
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    with pytest.raises(MeasureError, match=message):
        convert.read_record(path)


@pytest.mark.parametrize("falls", [FIRST + 24, FIRST + 10])
def test_record_cut_short_fails(tmp_path, falls):
    time, table = random_record()[2:]
    with pytest.raises(MeasureError, match=f"the clock falls {falls} times, where the record needs {FIRST + 25}"):
        read_samples(tmp_path, table[time < CLOCK_FALL + (falls - 0.5) * PERIOD])


def test_record_cut_at_the_last_clock_fall_gives_the_last_word(tmp_path):
    inputs, words, time, table = random_record()
    last = CLOCK_FALL + (FIRST + inputs.size) * PERIOD
    held, sampled, bits, _ = read_samples(tmp_path, table[time <= last + STEP / 2])
    assert np.array_equal(bits, words)
    assert sampled == pytest.approx(inputs, abs=1e-12)


@pytest.mark.parametrize("column, points, level, message", [
    ("v(xadc.clk_latch)", (0, POINTS), 0.0, "0 strobes and 0 track-phase ends"),
    ("v(xadc.clk_latch)", (17, 19), VDD, "2 strobes and 0 track-phase ends"),
    ("v(xadc.in_on)", (0, POINTS), VDD, "1 strobes and 0 track-phase ends"),
    ("v(xadc.in_on)", (5, 7), VDD, "1 strobes and 2 track-phase ends"),
])
def test_strobe_or_track_end_missing_or_doubled_fails(tmp_path, column, points, level, message):
    time, table = random_record()[2:]
    cycle, point = np.divmod(np.arange(time.size), POINTS)
    table[(cycle == FIRST + 5) & (point >= points[0]) & (point < points[1]), 1 + convert.VECTORS.index(column)] = level
    with pytest.raises(MeasureError, match=f"sample {FIRST + 5}: {message}"):
        read_samples(tmp_path, table)


# calibration in the same run


def calibration_file(folder, done, stop, offset=41, tail=13):
    """calibration.txt of a run whose reset is released at 2.3 periods and cal_done rises at done."""
    time = np.arange(0, stop, STEP)
    columns = [time >= 2.3 * PERIOD, time >= done, np.zeros(time.size, dtype=bool)]
    columns += [(time >= done) & bool((offset >> b) & 1) for b in range(6)]
    columns += [(time >= done) & bool((tail >> b) & 1) for b in range(5)]
    table = np.column_stack([time] + [np.asarray(column, dtype=float) * VDD for column in columns])
    lines = [" ".join(["time", *(f"v({name})" for name in convert.CALIBRATION_SIGNALS)])]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in table]
    (folder / "calibration.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("late", [0, 1])
def test_conversion_starts_at_the_first_sample_after_cal_done(tmp_path, late):
    inputs, words, time, table = random_record()
    write(tmp_path, table)

    # cal_done rises after the clock fall that holds sample FIRST - 1 + late, the logic's falling edge
    done = CLOCK_FALL + (FIRST - 1 + late) * PERIOD + PERIOD / 4
    calibration_file(tmp_path, done, time[-1])
    if late:
        with pytest.raises(MeasureError, match=f"cal_done rose before sample {FIRST + 1}, where the stimulus "
                                               f"starts at {FIRST}"):
            convert.calibrated_samples(tmp_path, VDD, PERIOD, 24)
        return
    found, _, (held, sampled, bits, _) = convert.calibrated_samples(tmp_path, VDD, PERIOD, 24)
    assert found == {"cal_cycles": FIRST - 3, "offset_trim": 41,
                     "tail_trim": 13, "cal_error": 0}
    assert sampled == pytest.approx(inputs, abs=1e-12)
    assert np.array_equal(bits, words)


def test_calibrated_deck(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    netlist.write_text(".subckt comtaf_core a\n.ends\n")
    text = convert.calibrated_deck("title", header, netlist, PERIOD, "sin(0 0.2 55e6)", 64)
    lines = text.splitlines()
    assert lines[:3] == ["title", f".include {header}", f".include {netlist}"]
    includes = [line.split()[1] for line in lines if line.startswith(".include ")]
    assert all(Path(name).is_absolute() for name in includes)
    assert str(ROOT / "benches" / "logic_xspice.inc") in includes
    assert str(ROOT / "circuits" / "comtaf_core.spice") not in includes
    assert f'simulation="{convert.COSIM_LIBRARY}"' in text
    assert ".option xtrtol=7" in lines and "unset ng_nomodcheck" in lines
    assert "vstim stim 0 sin(0 0.2 55e6)" in lines

    # the run ends after the clock fall that registers the last sample's word
    stop = float(next(line for line in lines if line.startswith("tran ")).split()[2])
    assert (FIRST + 64 + 0.5) * PERIOD < stop < (FIRST + 66) * PERIOD
    assert "wrdata record.txt " + " ".join(convert.VECTORS) in lines


# replay


def test_replay_counts_the_ones_of_words_with_bubbles(tmp_path):
    rng = np.random.default_rng(3)
    clean = thermometer(np.arange(16))
    bubbled = thermometer(rng.integers(2, 14, 40))
    for row in bubbled:
        top = np.count_nonzero(row)
        row[[top - 2, top]] = 0, 1
    words = np.concatenate([clean, bubbled, rng.integers(0, 2, (40, 15))])
    codes = convert.replay(tmp_path, words)
    assert np.array_equal(codes, words.sum(axis=1))


@pytest.mark.parametrize("missing, kept", [("iverilog", "vvp"), ("vvp", "iverilog")])
def test_replay_without_icarus_fails(tmp_path, monkeypatch, missing, kept):
    tools = tmp_path / "bin"
    tools.mkdir()
    found = shutil.which(kept)
    if found:
        (tools / kept).symlink_to(found)
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(BenchError, match=f"{missing} is not installed"):
        convert.replay(tmp_path, thermometer([3, 9]))


# figures


@pytest.mark.parametrize("planted, worst", [({}, 0), ({4: 1}, 1), ({4: 2, 40: -1}, 2), ({4: -1, 40: 2}, 2)])
def test_sine_code_errors_against_the_held_input(planted, worst):
    held = sine_samples()
    codes = ideal_codes(held)
    for index, error in planted.items():
        codes[index] += error
    found, notes = convert.figures(held, held / GAIN, codes)
    figures = as_numbers(found)
    assert figures["worst_error_lsb"] == worst
    assert figures["wrong_samples"] == len(planted)
    assert figures["samples"] == 64
    assert figures["missing_codes"] == 0
    assert [index for index, note in enumerate(notes) if note.endswith(" *")] == sorted(planted)


def test_sine_with_a_missing_code():
    held = sine_samples()
    codes = ideal_codes(held)
    codes[codes == 6] = 7
    figures = as_numbers(convert.figures(held, held, codes)[0])
    assert figures["missing_codes"] == 1
    assert figures["worst_error_lsb"] == 1


# bisection of the clocked transitions


def bisection_rounds(planted, gain=GAIN, rounds=convert.RAMP_ROUNDS, noise=None):
    """Rounds of a converter whose transitions lie at planted, each round's levels the middles of its brackets."""
    bracket = convert.RAMP_BRACKET_LSB * 0.025
    low, high = THRESHOLDS_V - bracket, THRESHOLDS_V + bracket
    found = []
    for _ in range(rounds):
        middles = (low + high) / 2
        inputs = np.concatenate([[middles[14]], middles])
        codes = np.searchsorted(planted, inputs, side="left")
        words = thermometer(codes)
        found.append((gain * inputs + PEDESTAL, inputs, words))
        above = np.array([words[k + 1, k] for k in range(15)]) == 1
        high, low = np.where(above, middles, high), np.where(above, low, middles)
    return found


@pytest.mark.parametrize("shift_mv", [np.zeros(15), np.linspace(-8, 8, 15), -np.linspace(-8, 8, 15)])
def test_bisection_brackets_each_transition(shift_mv):
    planted = THRESHOLDS_V + shift_mv * 1e-3
    brackets = convert.bisected(bisection_rounds(planted))
    # bit k is 1 above its transition, so a level exactly on it counts as below
    assert np.all(brackets[:, 0] <= planted) and np.all(planted < brackets[:, 1])
    assert brackets[:, 1] - brackets[:, 0] == pytest.approx(np.full(15, 0.75 * 0.025 / 16), abs=1e-12)


@pytest.mark.parametrize("transition, shift_mv", [(3, 9.5), (11, -9.5)])
def test_transition_outside_its_bracket_fails(transition, shift_mv):
    planted = THRESHOLDS_V.copy()
    planted[transition] += shift_mv * 1e-3
    with pytest.raises(MeasureError, match=rf"transitions \[{transition}\] lie outside their brackets"):
        convert.bisected(bisection_rounds(planted))


def test_round_whose_levels_are_not_the_middles_fails():
    rounds = bisection_rounds(THRESHOLDS_V)
    held, inputs, words = rounds[2]
    rounds[2] = (held, inputs + np.where(np.arange(16) == 5, 1e-3, 0), words)
    with pytest.raises(MeasureError, match="not the middles"):
        convert.bisected(rounds)


@pytest.mark.parametrize("bow_mv, gain", [(1, 1.0), (-1, GAIN)])
def test_ramp_figures_of_planted_transitions(bow_mv, gain):
    planted_mv = np.full(15, 0.1)
    planted_mv[3:8] += bow_mv * np.array([1.5, 3, 4.5, 3, 1.5])
    planted = THRESHOLDS_V + planted_mv * 1e-3
    rounds = bisection_rounds(planted, gain)
    brackets = convert.bisected(rounds)
    codes = np.concatenate([np.searchsorted(planted, inputs, side="left") for _, inputs, _ in rounds])
    found, notes = convert.ramp_figures(rounds, codes, brackets)
    figures, transitions = as_numbers(found), transitions_in(notes)

    # each bracket's middle is within half its width, 0.0234 LSB, of the planted transition
    assert figures["transition_resolution_lsb"] == pytest.approx(0.0469, abs=1e-4)
    assert [transitions[k][0] for k in range(1, 16)] == pytest.approx(planted * 1e3, abs=0.586)
    assert figures["worst_transition_error_lsb"] == pytest.approx(abs(4.5 * bow_mv + 0.1) / 25, abs=0.0235)
    assert figures["clocked_inl_lsb"] == pytest.approx(0.18, abs=0.047)
    assert figures["samples"] == 64 and figures["missing_codes"] == 0
    assert figures["worst_error_lsb"] <= 1


def test_ramp_figures_count_a_wrong_code():
    rounds = bisection_rounds(THRESHOLDS_V, gain=1.0)
    codes = np.concatenate([np.searchsorted(THRESHOLDS_V, inputs, side="left") for _, inputs, _ in rounds])
    codes[20] += 2
    found, _ = convert.ramp_figures(rounds, codes, convert.bisected(rounds))
    figures = as_numbers(found)
    assert figures["worst_error_lsb"] == 2 and figures["wrong_samples"] >= 1


def test_printed_brackets():
    text = "".join(f"transition {k} {k * 1e-3:.6e} {(k + 0.5) * 1e-3:.6e}\n" for k in range(15))
    low, high = convert.printed_brackets(text)
    assert (low[4], high[4]) == pytest.approx((4e-3, 4.5e-3))
    with pytest.raises(BenchError, match="no bracket for some transition"):
        convert.printed_brackets(text.replace("transition 9 ", "transition 90 "))


def test_bisection_deck_switches_from_calibration_at_the_first_fall():
    text = convert.bisection_deck("/header.spice", str(ROOT / "circuits" / "comtaf_core.spice"), VDD, 31, 13, PERIOD)
    lines = text.splitlines()
    switch = 0.3e-9 + convert.SWITCH_DELAY
    assert f"vshortmode shortmode 0 pwl(0 {VDD} {switch:.5e} {VDD} {switch + 50e-12:.5e} 0)" in lines
    assert f"vdone cal_done 0 pwl(0 0 {switch:.5e} 0 {switch + 50e-12:.5e} {VDD})" in lines
    assert "voff0 off0 0 1.8" in lines and "voff5 off5 0 0.0" in lines and "vtail2 tail2 0 1.8" in lines
    assert sum(line.startswith("tran ") for line in lines) == convert.RAMP_ROUNDS
    assert [line.split()[1] for line in lines if line.startswith("wrdata ")] == [f"round{n}.txt" for n in range(4)]

    # transition 0 decided 3 ns after the strobe of sample 2, transition 14 after that of sample 16
    assert f"meas tran bit0 find v(therm0) at={0.3e-9 + PERIOD / 2 + 2 * PERIOD + 3e-9:.5e}" in lines
    assert f"meas tran bit14 find v(therm14) at={0.3e-9 + PERIOD / 2 + 16 * PERIOD + 3e-9:.5e}" in lines


# command line


def run_bench(folder, kind, period):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, str(ROOT / "benches/convert.py"), "--kind", kind, "--period", period],
                          capture_output=True, text=True, env=environment, cwd=folder, check=False, timeout=60)


@pytest.mark.parametrize("period", ["1e-9", "2e-9", "20e-9", "25e-9"])
def test_period_outside_the_range_fails(tmp_path, period):
    result = run_bench(tmp_path, "ramp", period)
    assert result.returncode == 1
    assert re.search(r"clock period \S+ s is outside 2 to 20 ns", result.stderr), result.stderr
    assert result.stdout == ""


def test_period_inside_the_range_passes_the_check(tmp_path):
    result = run_bench(tmp_path, "sine", "8e-9")

    # without the signoff environment the bench stops before its first simulation
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr and "outside" not in result.stderr
    assert result.stdout == "" and list(tmp_path.iterdir()) == []
