#!/usr/bin/env python3
"""Drain settling after a full-scale step, in the clocked converter at the trims of its own search."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from linearity import (INPUTS, MODEL_CHECK, PERIOD, BenchError, fixture, run, transitions_from,  # noqa: E402
                       trim_search)
from measure.errors import MeasureError  # noqa: E402
from measure.quantizer import LSB_V  # noqa: E402
from measure.waveform import values_at  # noqa: E402
from review_fixture import (READ_MARGIN, clock_edge, edges, held_levels, one_edge, read_record,  # noqa: E402
                            record_lines)

COMPARATORS = [0, 3, 7, 11, 14]
FULL_SCALE_V = 0.2
PROBE_STEP = 0.1e-9
EARLY = 0.1e-9

# Each comparator gets one sample at the far end of the range, three at its own transition from the search
# and three one LSB above it: the first at the transition is the stepped one, the third the settled one
STEPPED, SETTLED, ABOVE = 1, 3, 6
SAMPLES_A_CASE = 7

PROBES = ([("clock", "v(clk)"), ("strobe", "v(clk_latch)"), ("held", "v(hp) - v(hn)")]
          + [(f"core{k}", f"v({INPUTS[k][0]}) - v({INPUTS[k][1]})") for k in COMPARATORS]
          + [(f"gates{k}", f"v(xcmp{k}.gate_p) - v(xcmp{k}.gate_n)") for k in COMPARATORS])

# readings at each strobe: (name, probe, moment); "before" is 0.1 ns before the clock rises and the
# comparator switches open, "strobe" is where the latches decide on the gates they hold
READINGS = [("core_before", "core", "before"), ("core_strobe", "core", "strobe"), ("gates", "gates", "strobe"),
            ("held", "held", "before")]


def levels(transitions_v):
    found = []
    for k in COMPARATORS:
        far = FULL_SCALE_V if k < 7 else -FULL_SCALE_V
        level = transitions_v[k]
        found += [far] + [level] * 3 + [level + LSB_V] * 3
    return found


def settling_deck(header, netlist, vdd, search, transitions_v):
    samples = levels(transitions_v)
    stop = clock_edge(len(samples), PERIOD) - READ_MARGIN
    lines = ["comtaf review R7: full-scale steps to five transitions in the clocked converter"]
    lines += fixture(header, netlist, vdd, search.offset_code, search.tail_code, held_levels(samples, PERIOD), "0")
    lines += [".control", "set num_threads=1", *MODEL_CHECK, *record_lines("r7_steps", PROBES, stop, PROBE_STEP),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def readings(wave, vdd):
    """Every reading at the stepped, settled and above samples of each comparator, in V."""
    rises = edges(wave, "clock", vdd / 2)
    strobes = edges(wave, "strobe", vdd / 2)
    found = {}
    for index, k in enumerate(COMPARATORS):
        for sample in (STEPPED, SETTLED, ABOVE):
            nominal = clock_edge(index * SAMPLES_A_CASE + sample, PERIOD)
            rise = one_edge(rises, nominal - PERIOD / 4, nominal + PERIOD / 4, "clock rising")
            moments = {"before": rise - EARLY, "strobe": one_edge(strobes, rise, rise + PERIOD / 2, "strobe rising")}
            for name, probe, moment in READINGS:
                vector = probe if probe == "held" else f"{probe}{k}"
                found[k, sample, name] = float(values_at(wave, vector, moments[moment]))
    return found


def residues(found):
    """Per comparator and reading: stepped, settled, local gain, residue and residue at the input (mV)."""
    table = {}
    for k in COMPARATORS:
        for name, _, _ in READINGS:
            stepped, settled, above = (found[k, sample, name] for sample in (STEPPED, SETTLED, ABOVE))
            residue = stepped - settled
            if name == "held":
                table[k, name] = (stepped * 1e3, settled * 1e3, 1.0, residue * 1e3, residue * 1e3)
                continue
            gain = (above - settled) / LSB_V
            if gain <= 0:
                raise BenchError(f"comparator {k}: {name} falls by {-gain:.3f} mV/mV one LSB up")
            table[k, name] = (stepped * 1e3, settled * 1e3, gain, residue * 1e3, residue / gain * 1e3)
    return table


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    search = trim_search(folder, header, netlist, vdd)
    transitions_v = transitions_from(folder / "final.txt", search.thresholds, search.gain, search.held_zero)
    run(folder, "r7_steps", settling_deck(header, netlist, vdd, search, transitions_v))
    table = residues(readings(read_record(folder / "r7_steps.txt", PROBES), vdd))

    # the comparators decide on their gates, so the worst residue is taken there; the held input's share is
    # referred to the bench input by the track-and-hold's gain, and the rest is the core's and the comparators'
    held = {k: table[k, "held"][3] / search.gain for k in COMPARATORS}
    worst = max(abs(table[k, "gates"][4]) for k in COMPARATORS)
    worst_held = max(abs(held[k]) for k in COMPARATORS)
    worst_after = max(abs(table[k, "gates"][4] - held[k]) for k in COMPARATORS)
    worst_core = max(abs(table[k, "core_strobe"][4]) for k in COMPARATORS)
    found = [("offset_trim", search.offset_code), ("tail_trim", search.tail_code),
             ("hold_gain", f"{search.gain:.5f}"), ("worst_residue_input_mv", f"{worst:.3f}"),
             ("worst_held_residue_input_mv", f"{worst_held:.3f}"),
             ("worst_residue_after_hold_input_mv", f"{worst_after:.3f}"),
             ("worst_core_residue_input_mv", f"{worst_core:.3f}")]
    for k in COMPARATORS:
        found += [(f"residue_input_mv_{k}", f"{table[k, 'gates'][4]:.3f}"),
                  (f"held_residue_input_mv_{k}", f"{held[k]:.3f}"),
                  (f"settled_gates_mv_{k}", f"{table[k, 'gates'][1]:.3f}"),
                  (f"settled_core_strobe_mv_{k}", f"{table[k, 'core_strobe'][1]:.3f}"),
                  (f"settled_core_before_mv_{k}", f"{table[k, 'core_before'][1]:.3f}")]
    for name, value in found:
        print(f"{name} = {value}")
    print("# k, transition (mV), reading, stepped, settled (mV), gain, residue, residue at the input (mV)")
    for k in COMPARATORS:
        for name, _, _ in READINGS:
            stepped, settled, gain, residue, at_input = table[k, name]
            print(f"# {k:2d} {transitions_v[k] * 1e3:+8.2f} {name:12s} {stepped:+9.3f} {settled:+9.3f} {gain:6.3f} "
                  f"{residue:+8.3f} {at_input:+8.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"review_r7: {error}", file=sys.stderr)
        sys.exit(1)
