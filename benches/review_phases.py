#!/usr/bin/env python3
"""Clock phases of the converter, the clock generator loaded by the track-and-hold and the fifteen comparators."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from linearity import MODEL_CHECK, PERIOD, RESET_OFFSET, RESET_TAIL, BenchError, fixture, run  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from review_fixture import PHASE_PROBES, clock_edge, phases, read_record, record_lines  # noqa: E402

# the third cycle is read, two cycles after the operating point
CYCLE = 2
PROBE_STEP = 20e-12


def phases_deck(header, netlist, vdd):
    lines = ["comtaf review: clock phases in the clocked converter at zero input and the reset trims"]
    lines += fixture(header, netlist, vdd, RESET_OFFSET, RESET_TAIL, "0", "0")
    stop = clock_edge(CYCLE + 1, PERIOD) + PERIOD / 4
    lines += [".control", "set num_threads=1", *MODEL_CHECK, *record_lines("phases", PHASE_PROBES, stop, PROBE_STEP),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    run(folder, "phases", phases_deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd))
    wave = read_record(folder / "phases.txt", PHASE_PROBES)
    timing, errors = phases(wave, vdd, clock_edge(CYCLE, PERIOD), PERIOD)
    for name, value in timing.items():
        print(f"{name} = {value:.1f}")
    print(f"phase_order_errors = {len(errors)}")
    for name in errors:
        print(f"# out of order: {name} is {timing[name]:.1f} ps")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"review_phases: {error}", file=sys.stderr)
        sys.exit(1)
