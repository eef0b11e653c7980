"""The calibration post script on synthetic records with known answers."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import THRESHOLDS_V

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 8e-9
POINTS = 20
STEP = PERIOD / POINTS
VDD = 1.8
FIRST = 97
NAMES = ["held", "v(xadc.clk_latch)", "v(code0)", "v(code1)", "v(code2)", "v(code3)", "v(cal_done)",
         "v(cal_error)", "v(off0)", "v(off1)", "v(off2)", "v(off3)", "v(off4)", "v(off5)", "v(tail0)", "v(tail1)",
         "v(tail2)", "v(tail3)", "v(tail4)", "v(rst_n)", "supply", "v(diff)", "v(xadc.in_on)"]
FIGURE = re.compile(r"^([a-z0-9_]+) = (-?[0-9.]+)$")

# the two cal ramps, near zero and near the top transition
ZERO = np.arange(-8, 8, 0.5) * 1e-3
TOP = np.arange(160, 190) * 1e-3
COUNT = ZERO.size + TOP.size


def trim_bits(done, value, width):
    """Trim bits at value once calibrated, inverted before, so an early read-out shows."""
    return [np.where(done, (value >> b) & 1, (~value >> b) & 1) * VDD for b in range(width)]


def columns(inputs, codes, gain=1.0, offset_trim=38, tail_trim=13, cal_cycles=61, cal_error=0):
    """Record of a converter whose strobe n (at n periods) samples inputs[n - FIRST] and codes it codes[n - FIRST].

    The clock phases follow the converter: strobe 0.025 period after the clock edge, track phase ending at
    0.625 period, codes changing at half period, two cycles from strobe to read-out.
    """
    count = len(inputs)
    cycles = FIRST + count + 3
    index = np.arange(cycles * POINTS)
    time = index * STEP
    cycle, point = np.divmod(index, POINTS)

    # bench input, stepped in mid-track so that a wrong edge of in_on reads the previous sample
    per_cycle = np.zeros(cycles)
    per_cycle[FIRST - 1:FIRST - 1 + count] = inputs
    per_cycle[FIRST - 1 + count:] = inputs[-1]
    diff = np.where(point >= 8, per_cycle[cycle], per_cycle[np.maximum(cycle - 1, 0)])
    in_on = (point >= 2) & (point < 13)
    held = gain * np.where(in_on, diff, np.where(point >= 13, per_cycle[cycle], per_cycle[np.maximum(cycle - 1, 0)]))

    # code of strobe n is shown from half a period into cycle n + 1 to half a period into cycle n + 2
    per_strobe = np.zeros(cycles + 2, dtype=int)
    per_strobe[FIRST:FIRST + count] = codes
    code = np.where(point >= 10, per_strobe[cycle - 1], per_strobe[np.maximum(cycle - 2, 0)])

    # reset released at 2.25 periods, cal_done cal_cycles later less half a period, cal_error a period after
    rst_n = index >= 45
    done = index >= 20 * cal_cycles + 35
    near_record = (cycle >= FIRST - 1) & (cycle <= FIRST + count)

    data = [held, ((point >= 1) & (point < 11)) * VDD]
    data += [((code >> b) & 1) * VDD for b in range(4)]
    data += [done * VDD, (index >= 20 * cal_cycles + 55) * cal_error * VDD]
    data += trim_bits(done, offset_trim, 6) + trim_bits(done, tail_trim, 5)
    data += [rst_n * VDD, np.where(near_record, 2e-3, 5e-3), diff, in_on * VDD]
    return time, np.column_stack([time] + data)


def write(folder, table, header=" ".join(["time"] + NAMES)):
    lines = [header] if header else []
    lines += [" ".join(f"{value:.10e}" for value in row) for row in table]
    (folder / "wave.txt").write_text("\n".join(lines) + "\n")


def run_post(folder, count=COUNT, split=ZERO.size, kind="cal"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    arguments = ["--kind", kind, "--period", str(PERIOD), "--first", str(FIRST), "--count", str(count),
                 "--split", str(split)]
    result = subprocess.run([sys.executable, str(ROOT / "benches/convert_post.py"), *arguments],
                            capture_output=True, text=True, env=environment, check=False, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"unparsed line {line!r}"
        assert match[1] not in figures, f"{match[1]} printed twice"
        figures[match[1]] = float(match[2])
    return result, figures


def cal_record(offset_mv=1.25, top_mv=178.5, cycles=61, error=0):
    thresholds = THRESHOLDS_V.copy()
    thresholds[7], thresholds[14] = offset_mv * 1e-3, top_mv * 1e-3
    inputs = np.concatenate([ZERO, TOP])
    codes = np.searchsorted(thresholds, inputs, side="left")
    return columns(inputs, codes, gain=1.04, offset_trim=38, tail_trim=13, cal_cycles=cycles, cal_error=error)


def assert_fails(result, figures, message):
    assert result.returncode != 0
    assert re.search(message, result.stderr), result.stderr
    assert figures == {}


# calibration


@pytest.mark.parametrize("offset_mv, top_mv, cycles, error", [(1.25, 178.5, 61, 0), (-2.25, 171.5, 83, 1)])
def test_cal_figures(tmp_path, offset_mv, top_mv, cycles, error):
    write(tmp_path, cal_record(offset_mv, top_mv, cycles, error)[1])
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["cal_cycles"] == cycles
    assert figures["cal_error"] == error
    assert figures["offset_trim"] == 38
    assert figures["tail_trim"] == 13
    assert figures["offset_mv"] == pytest.approx(offset_mv, abs=1e-3)
    assert figures["t14_mv"] == pytest.approx(top_mv, abs=1e-3)
    assert figures["fs_error_lsb"] == pytest.approx((top_mv - 175) / 25, abs=1e-4)
    assert figures["offset_held_mv"] == pytest.approx(1.04 * offset_mv, abs=1e-3)
    assert figures["t14_held_mv"] == pytest.approx(1.04 * top_mv, abs=1e-3)


def test_record_before_cal_done_fails(tmp_path):
    write(tmp_path, cal_record(cycles=FIRST + 3)[1])
    assert_fails(*run_post(tmp_path), "the record starts before cal_done")


@pytest.mark.parametrize("kind, split, message", [("ramp", ZERO.size, "invalid choice: 'ramp'"),
                                                  ("sine", ZERO.size, "invalid choice: 'sine'"),
                                                  ("cal", 0, "split 0 must leave samples in both cal ramps"),
                                                  ("cal", COUNT, f"split {COUNT} must leave samples")])
def test_other_kinds_and_splits_are_refused(tmp_path, kind, split, message):
    write(tmp_path, cal_record()[1])
    assert_fails(*run_post(tmp_path, split=split, kind=kind), message)


# bad records


def test_missing_record_fails(tmp_path):
    assert_fails(*run_post(tmp_path), "no such file")


def test_record_without_header_fails(tmp_path):
    write(tmp_path, cal_record()[1], header=None)
    assert_fails(*run_post(tmp_path), "no header")


@pytest.mark.parametrize("names, message", [
    ([name for name in NAMES if name != "v(off5)"], "header has 23 names where 23 vectors give 24"),
    ([name.replace("off4", "offx").replace("off5", "off4").replace("offx", "off5") for name in NAMES],
     r"holds v\(off5\) in column 14, where the decks write v\(off4\)"),
])
def test_record_with_other_vectors_fails(tmp_path, names, message):
    table = cal_record()[1]
    if len(names) < len(NAMES):
        table = np.delete(table, 1 + NAMES.index("v(off5)"), axis=1)
    write(tmp_path, table, header=" ".join(["time"] + names))
    assert_fails(*run_post(tmp_path), message)


@pytest.mark.parametrize("end_cycles, message", [
    (FIRST + COUNT - 3, "no single strobe near"),
    (FIRST + COUNT - 1 + 2, r"code\d is read at"),
])
def test_record_cut_short_fails(tmp_path, end_cycles, message):
    time, table = cal_record()
    write(tmp_path, table[time <= end_cycles * PERIOD])
    assert_fails(*run_post(tmp_path), message)


@pytest.mark.parametrize("cycle", [FIRST + 10, FIRST + ZERO.size + 10])
@pytest.mark.parametrize("points, level, message", [((0, POINTS), 0.0, "0 track phases end"),
                                                     ((15, 17), VDD, "2 track phases end")])
def test_track_phase_missing_or_doubled_fails(tmp_path, cycle, points, level, message):
    time, table = cal_record()
    cycles, point = np.divmod(np.round(time / STEP).astype(int), POINTS)
    table[(cycles == cycle) & (point >= points[0]) & (point < points[1]), -1] = level
    write(tmp_path, table)
    assert_fails(*run_post(tmp_path), message)


def test_full_record_reaches_the_last_read_out(tmp_path):
    time, table = cal_record()
    write(tmp_path, table[time <= (FIRST + COUNT - 1 + 2.05) * PERIOD])
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["t14_mv"] == pytest.approx(178.5, abs=1e-3)


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:900] + [lines[900].replace("e", "x", 3)] + lines[901:], "not a row of numbers"),
    (lambda lines: lines[:-1] + [lines[-1][:60]], "columns"),
    (lambda lines: lines[:900] + [lines[901], lines[900]] + lines[902:], "time runs backwards"),
])
def test_garbled_record_fails(tmp_path, damage, message):
    write(tmp_path, cal_record()[1])
    lines = (tmp_path / "wave.txt").read_text().splitlines()
    (tmp_path / "wave.txt").write_text("\n".join(damage(lines)) + "\n")
    assert_fails(*run_post(tmp_path), message)
