"""The whole-converter post script on a synthetic record with known transitions."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 8e-9
VDD = 1.8
NAMES = ["held", "v(xadc.clk_latch)", "v(code0)", "v(code1)", "v(code2)", "v(code3)", "v(cal_done)",
         "v(cal_error)", "v(off0)", "v(off1)", "v(off2)", "v(off3)", "v(off4)", "v(tail0)", "v(tail1)",
         "v(tail2)", "v(tail3)", "v(tail4)", "v(rst_n)", "supply", "v(diff)", "v(xadc.in_on)"]


def record(folder, offset_v, top_v, gain=1.04, cycles=170, first=97, split=32):
    """A converter whose transitions, referred to the bench input, lie at offset_v and top_v."""
    time = np.arange(0, cycles * PERIOD, 0.05e-9)
    phase = (time % PERIOD) / PERIOD
    clk_latch = np.where(phase < 0.5, VDD, 0.0)
    in_on = np.where((phase > 0.1) & (phase < 0.6), VDD, 0.0)

    # bench input: slow ramps near zero and near the top, stepped once a cycle
    cycle = np.floor(time / PERIOD)
    diff = np.where(cycle < first + split - 1, -0.008 + 0.0005 * (cycle - first + 1), 0.160 + 0.001 * (cycle - first - split + 1))
    diff = np.where(cycle < first - 1, 0.0, diff)

    # thresholds: the middle one at offset_v, the top one at top_v, the rest evenly between
    thresholds = np.interp(np.arange(15), [7, 14], [offset_v, top_v])
    thresholds[:7] = offset_v - 0.025 * (7 - np.arange(7))
    code_now = np.searchsorted(thresholds, diff, side="left")
    # the strobe at nT reads the sample taken in cycle n - 1, and its code shows two cycles later
    code = np.interp(time - 3 * PERIOD, time, code_now, left=0).round().astype(int)
    held = gain * np.interp(time - PERIOD, time, diff, left=0)

    columns = [held, clk_latch]
    columns += [((code >> bit) & 1) * VDD for bit in range(4)]
    columns += [np.where(time > 92 * PERIOD, VDD, 0.0), np.zeros_like(time)]
    columns += [np.full_like(time, VDD * ((15 >> bit) & 1)) for bit in range(5)]
    columns += [np.full_like(time, VDD * ((13 >> bit) & 1)) for bit in range(5)]
    columns += [np.where(time > 2.25 * PERIOD, VDD, 0.0), np.full_like(time, 1e-3), diff, in_on]
    with open(folder / "wave.txt", "w") as handle:
        handle.write(" ".join(["time"] + NAMES) + "\n")
        for row in np.column_stack([time] + columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run_post(folder, kind="cal"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    arguments = ["--kind", kind, "--period", str(PERIOD), "--first", "97", "--count", "62", "--split", "32"]
    result = subprocess.run([sys.executable, str(ROOT / "benches/convert_post.py"), *arguments],
                            capture_output=True, text=True, env=environment, check=False)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result.returncode, figures


@pytest.mark.parametrize("offset_mv, top_mv", [(1.3, 178.2), (-2.1, 171.4)])
def test_cal_figures_are_referred_to_the_bench_input(tmp_path, offset_mv, top_mv):
    record(tmp_path, offset_mv * 1e-3, top_mv * 1e-3)
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["offset_mv"] == pytest.approx(offset_mv, abs=0.3)
    assert figures["t14_mv"] == pytest.approx(top_mv, abs=0.6)
    assert figures["fs_error_lsb"] == pytest.approx((top_mv - 175) / 25, abs=0.03)
    # the held figures carry the track-and-hold's gain of 1.04
    assert figures["t14_held_mv"] == pytest.approx(1.04 * top_mv, abs=0.8)
    assert figures["tail_trim"] == 13
    assert figures["offset_trim"] == 15


def test_missing_record_fails(tmp_path):
    code, _ = run_post(tmp_path)
    assert code != 0


def test_garbled_record_fails(tmp_path):
    record(tmp_path, 0.0, 0.175)
    text = (tmp_path / "wave.txt").read_text().splitlines()
    text[500] = text[500].replace("e", "x", 3)
    (tmp_path / "wave.txt").write_text("\n".join(text) + "\n")
    code, _ = run_post(tmp_path)
    assert code != 0
