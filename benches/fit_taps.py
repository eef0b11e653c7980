#!/usr/bin/env python3
"""Fit the core's tap fractions to a DC run at tt and write them into circuits/comtaf_core.spice."""

import re
import subprocess
import sys
from pathlib import Path

CORE = Path("circuits/comtaf_core.spice")
ROUNDS = 4
TOLERANCE_MV = 0.05


def read_fractions(text):
    match = re.search(r"\+ rs=(\S+) " + " ".join(rf"a{j}=(\S+)" for j in range(1, 8)), text)
    if not match:
        sys.exit("fit_taps: no tap fraction line in " + str(CORE))
    return [float(value) for value in match.groups()[1:]]


def write_fractions(text, fractions):
    line = " ".join(f"a{j}={value:.5f}" for j, value in enumerate(fractions, start=1))
    return re.sub(r"(\+ rs=\S+ )a1=.*", lambda m: m.group(1) + line, text, count=1)


def run_transitions():
    result = subprocess.run(
        ["signoff", "sim", "signoff/comtaf.toml", "taps", "--corner", "tt"],
        capture_output=True, text=True, check=False)
    match = re.search(r"^taps tt: (.*)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not match:
        sys.exit("fit_taps: the taps bench failed\n" + result.stdout + result.stderr)
    values = dict(item.split("=") for item in match.group(1).split(", "))
    if sorted(values) != sorted(f"t{k}" for k in range(15)):
        sys.exit("fit_taps: the taps bench did not print all 15 transitions")
    return [float(values[f"t{k}"]) * 1e3 for k in range(15)]


def main():
    text = CORE.read_text()
    fractions = read_fractions(text)

    for round_index in range(ROUNDS):
        transitions = run_transitions()
        middle = transitions[7]
        # the top tap stays, because the tail trim sets the top transition against it
        span = 0.5 * ((transitions[14] - middle) + (middle - transitions[0]))
        errors = []
        for j in range(1, 7):
            measured = 0.5 * ((transitions[7 + j] - middle) + (middle - transitions[7 - j]))
            errors.append(measured - span * j / 7)
        print(f"round {round_index}: tap errors (mV) " + " ".join(f"{e:+.3f}" for e in errors))
        if max(abs(e) for e in errors) < TOLERANCE_MV:
            break

        # a lower fraction (tap nearer vdd) moves its transition out, by about the local spacing
        new = list(fractions)
        for j in range(1, 7):
            outer = fractions[j]
            inner = fractions[j - 2] if j > 1 else 1.0
            slope = (span * 2 / 7) / (inner - outer)
            new[j - 1] = fractions[j - 1] + errors[j - 1] / slope
        fractions = new
        text = write_fractions(text, fractions)
        CORE.write_text(text)

    print("fractions " + " ".join(f"{value:.5f}" for value in fractions))


if __name__ == "__main__":
    main()
