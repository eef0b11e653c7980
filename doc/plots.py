#!/usr/bin/env python3
"""The datasheet's plots, from a sign-off run's model bench and the model's frequency record (make plots)."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.spectrum import COHERENT_CYCLES, COHERENT_SAMPLES, enob_fft, enob_full_scale  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
SIZE = (6.0, 3.2)
DPI = 80


class PlotError(RuntimeError):
    pass


def command_log(run, corner):
    path = Path(run) / "spec" / "model" / corner / "command.log"
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    return path.read_text()


def spectrum(run, out):
    path = Path(run) / "spec" / "model" / "tt" / "sine_codes.txt"
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    codes = np.loadtxt(path, dtype=str, ndmin=2)[:, 1].astype(int)
    dynamic = enob_fft(codes, COHERENT_CYCLES)
    full_scale = enob_full_scale(codes, COHERENT_CYCLES / COHERENT_SAMPLES)
    level = re.search(r"^input_level_dbfs = (\S+)$", command_log(run, "tt"), re.MULTILINE)
    if not level:
        raise PlotError("the model bench at tt printed no input level")
    x = (codes - 7.5) / 8
    power = np.abs(np.fft.rfft(x)) ** 2
    power_db = 10 * np.log10(power / power.max() + 1e-20)
    frequency = np.arange(power.size) / codes.size * 125

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.plot(frequency[1:], power_db[1:], linewidth=0.6)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Power (dBc)")
    axes.set_ylim(-90, 5)
    axes.set_title(f"Model at tt, {codes.size} samples, 55 MHz at {float(level.group(1)):.2f} dBFS: "
                   f"ENOB {dynamic.enob:.2f} (FFT), {full_scale.enob:.2f} (sine fit, full scale)", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "model_spectrum.png")
    plt.close(figure)


def linearity(run, out):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        text = command_log(run, corner)
        inl = [float(m.group(2)) for m in re.finditer(r"^# model transition +(\d+): +\S+ mV, INL (\S+) LSB$", text,
                                                      re.MULTILINE)]
        if len(inl) != 15:
            raise PlotError(f"the model bench at {corner} printed {len(inl)} transitions, not 15")
        axes.plot(range(1, 16), inl, marker="o", markersize=3, label=f"model, {corner}")
    text = command_log(run, "tt")
    brackets = re.findall(r"^# transition +\d+: model +\S+ mV, transistors +(\S+) to +(\S+) mV", text,
                          re.MULTILINE)
    if len(brackets) != 15:
        raise PlotError(f"the model bench at tt printed {len(brackets)} agreement lines, not 15")
    transistors = np.array([(float(low) + float(high)) / 2 for low, high in brackets])
    line = transistors[0] + (transistors[-1] - transistors[0]) * np.arange(15) / 14
    axes.plot(range(1, 16), (transistors - line) / ((transistors[-1] - transistors[0]) / 14), marker="x",
              linestyle="--", color="black", label="transistors, tt (clocked)")
    axes.set_xlabel("Transition")
    axes.set_ylabel("INL (LSB)")
    axes.set_ylim(-0.5, 0.5)
    axes.set_title("INL after calibration, endpoint line", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "model_inl.png")
    plt.close(figure)


def frequency(record, out):
    path = Path(record)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    rows = re.findall(r"^ *(\S+) MHz  ENOB (\S+)", path.read_text(), re.MULTILINE)
    if len(rows) < 4:
        raise PlotError(f"{path}: {len(rows)} frequencies, too few to plot")
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.plot([float(row[0]) for row in rows], [float(row[1]) for row in rows], marker="o", markersize=3)
    axes.axhline(3.6, color="red", linewidth=0.8, label="specification, 3.6 bits")
    axes.set_xlabel("Input frequency (MHz)")
    axes.set_ylabel("ENOB (bits)")
    axes.set_ylim(3.4, 4.2)
    axes.set_title("Model at tt, 125 MS/s", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "enob_frequency.png")
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="a sign-off run's folder, such as build/signoff/comtaf")
    parser.add_argument("record", help="the frequency record, such as build/records/frequency.txt")
    args = parser.parse_args()
    out = ROOT / "doc"
    spectrum(args.run, out)
    linearity(args.run, out)
    frequency(args.record, out)


if __name__ == "__main__":
    try:
        main()
    except (PlotError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
