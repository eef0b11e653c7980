#!/usr/bin/env python3
"""Records too long for CI, run on the real-number model from parameter files of the model bench."""

import argparse
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from linearity import BenchError  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.linearity import linearity  # noqa: E402
from measure.quantizer import LSB_V  # noqa: E402
from measure.spectrum import COHERENT_SAMPLES, enob_fft, enob_full_scale, level_dbfs  # noqa: E402

# drift can move the top transition by several LSB: eleven rounds take a bracket of four LSB either side
# down to 0.05 mV
DRIFT_BRACKET_V = 4 * LSB_V
DRIFT_ROUNDS = 11

# odd cycle counts, so every one is coherent with 4096 samples; 1801 is the specification's 55 MHz
FREQUENCY_CYCLES = [23, 401, 801, 1201, 1601, 1801, 2001, 2047]


def enob_against_frequency(folder, binary, parameters, period):
    rows = []
    for cycles in FREQUENCY_CYCLES:
        found, codes, _ = model.run_model(folder, binary, f"sine_{cycles}", parameters, period, True,
                                          [f"+sine_cycles={cycles}", f"+samples={COHERENT_SAMPLES}",
                                           f"+amplitude={model.SINE_AMPLITUDE}"])
        dynamic = enob_fft(codes, cycles)
        full_scale = enob_full_scale(codes, cycles / COHERENT_SAMPLES)
        rows.append((cycles / COHERENT_SAMPLES / period, dynamic.enob, dynamic.sinad_db, full_scale.enob,
                     found["tail_trim"]))
    lines = [f"ENOB against input frequency, {1e-6 / period:.0f} MS/s, {model.SINE_AMPLITUDE} V amplitude "
             f"({level_dbfs(model.SINE_AMPLITUDE):+.3f} dBFS), {COHERENT_SAMPLES} samples, parameters {parameters}; "
             "ENOB from the FFT, then from a sine fit referred to the full scale"]
    lines += [f"{frequency / 1e6:8.2f} MHz  ENOB {enob:.3f}  SINAD {sinad:.2f} dB  full-scale ENOB {full:.3f}  tail {tail}"
              for frequency, enob, sinad, full, tail in rows]
    return lines


def drift(folder, binary, calibrated, later, period):
    """Transitions after calibration with one parameter file and conversion with another, against the
    transitions with both from the first."""
    before, codes = model.model_transitions(folder, binary, calibrated, period, bracket=DRIFT_BRACKET_V,
                                            rounds=DRIFT_ROUNDS)
    after, later_codes = model.model_transitions(folder, binary, calibrated, period, later, DRIFT_BRACKET_V,
                                                 DRIFT_ROUNDS)
    if later_codes != codes:
        raise BenchError(f"the calibration moved from {codes} to {later_codes} with the same parameters")
    shift = (after - before) / LSB_V
    static = linearity(after)
    lines = [f"Calibrated with {calibrated}, converting with {later}, codes offset {codes[0]} tail {codes[1]}",
             f"worst transition drift {np.max(np.abs(shift)):.3f} LSB, DNL {static.worst_dnl:.3f} LSB, "
             f"INL {static.worst_inl:.3f} LSB, offset drift {shift[7] * LSB_V * 1e3:+.2f} mV, "
             f"top transition drift {shift[14]:+.3f} LSB"]
    lines += [f"transition {k + 1:2d}: {before[k] * 1e3:+8.2f} mV to {after[k] * 1e3:+8.2f} mV, {shift[k]:+.3f} LSB"
              for k in range(15)]
    return lines


# swept runs of signoff sim leave spec/model/tt_temp_27.0/parameters.txt and the like
NOMINAL = {"temp": 27.0, "vdd": 1.8}


def swept_parameters(root):
    """The nominal run's parameter file and the others', by the swept setting's value."""
    runs = {}
    for path in sorted(Path(root).glob("spec/model/tt_*_*/parameters.txt")):
        _, name, value = path.parent.name.split("_", 2)
        if name not in NOMINAL:
            raise BenchError(f"{path.parent}: a sweep of {name}, where drift sweeps temp or vdd")
        runs[name, float(value)] = path.resolve()
    names = {name for name, _ in runs}
    if len(names) != 1:
        raise BenchError(f"{root}: no single swept setting among its runs ({sorted(names)})")
    name = names.pop()
    if (name, NOMINAL[name]) not in runs:
        raise BenchError(f"{root}: no run at the nominal {name} {NOMINAL[name]}")
    nominal = runs.pop((name, NOMINAL[name]))
    return name, nominal, sorted(runs.items())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=["frequency", "drift", "drift-runs"])
    parser.add_argument("parameters", nargs="+", type=Path)
    parser.add_argument("--period", type=float, default=model.PERIOD)
    args = parser.parse_args()
    if args.record == "drift-runs":
        with tempfile.TemporaryDirectory() as work:
            binary = model.build_model(Path(work))
            lines = []
            for root in args.parameters:
                name, nominal, others = swept_parameters(root)
                for (_, value), path in others:
                    lines += [f"{name} {value:g}"] + drift(Path(work), binary, nominal, path, args.period) + [""]
        print("\n".join(lines))
        return
    for path in args.parameters:
        if not path.is_file():
            raise BenchError(f"{path}: no such parameter file")

    with tempfile.TemporaryDirectory() as work:
        folder = Path(work)
        binary = model.build_model(folder)
        if args.record == "frequency":
            lines = []
            for path in args.parameters:
                lines += enob_against_frequency(folder, binary, path.resolve(), args.period)
        else:
            calibrated, *later = [path.resolve() for path in args.parameters]
            if not later:
                raise BenchError("drift needs the calibration's parameter file and at least one more")
            lines = []
            for path in later:
                lines += drift(folder, binary, calibrated, path, args.period)
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, ValueError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        sys.exit(1)
