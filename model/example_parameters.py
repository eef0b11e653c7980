"""Plausible model parameters for tests of the model and its harness (not from block runs)."""

import argparse
import math
import random
from pathlib import Path

COMPARATORS = 15
TAILS = 32
OFFSETS = 64
LSB = 0.025
HOLD_GAIN = 1.04
SLOPE = 2.0


def overdrive(tail, centre):
    return 0.25 * math.sqrt((0.55 + 0.034 * (tail + 0.5 * centre)) / (0.55 + 0.034 * 16))


def rows():
    yield "hold_gain", 0, 0, 0, HOLD_GAIN
    yield "hold_zero", 0, 0, 0, 1e-3
    yield "hold_short", 0, 0, 0, 0.5e-3
    yield "track_tau", 0, 0, 0, 80e-12
    yield "memory", 0, 0, 0, 0.003
    yield "drain_tau", 0, 0, 0, 0.6e-9

    for tail in range(TAILS):
        for centre in range(2):
            yield "overdrive", tail, centre, 0, overdrive(tail, centre)

    # Taps put the transitions at (k - 7) LSB, held-domain, at tail 16 in the centre state,
    # so the calibration lands near tail 16
    for k in range(COMPARATORS):
        tap = (k - 7) * LSB * HOLD_GAIN / overdrive(16, 1)
        for tail in range(TAILS):
            for centre in range(2):
                yield "tap", k, tail, centre, tap

    for k in range(COMPARATORS):
        for tail in range(TAILS):
            for centre in range(2):
                yield "slope", k, tail, centre, SLOPE
                yield "curvature", k, tail, centre, 0.0

    # About 1 mV a code at the held input, against code 32
    for k in range(COMPARATORS):
        for offset in range(OFFSETS):
            for centre in range(2):
                yield "offset_shift", k, offset, centre, SLOPE * (offset - 32 + 0.5 * centre) * 1e-3

    draw = random.Random(20240611)
    for k in range(COMPARATORS):
        yield "threshold", k, 0, 0, draw.gauss(0.0, 3e-3)

    for k in range(COMPARATORS):
        yield "noise", k, 0, 0, 0.5e-3


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", default="build/model/example_parameters.txt")
    out = Path(parser.parse_args().output)
    out.parent.mkdir(parents=True, exist_ok=True)
    lines = ["# Comtaf model parameters, example values", "# name i j k value"]
    lines += [f"{name} {i} {j} {k} {value:.9g}" for name, i, j, k, value in rows()]
    out.write_text("\n".join(lines) + "\n")
    print(f"{out}: {len(lines) - 2} values")


if __name__ == "__main__":
    main()
