#!/usr/bin/env python3
"""Strobe kickback on the top transition: T14 of the clocked converter against the same run's DC search."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from linearity import MODEL_CHECK, PERIOD, BenchError, fixture, run, transitions_from, trim_search  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.linearity import crossing  # noqa: E402
from measure.quantizer import LSB_V  # noqa: E402
from measure.waveform import values_at  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402
from review_fixture import (PHASE_PROBES, READ_MARGIN, clock_edge, decision, edges, held_levels,  # noqa: E402
                            one_edge, phases, read_record, record_lines)

# Three samples at each level from the ideal T14 - 2 LSB to T14 + 2 LSB; the third of each is read
LEVELS_V = [0.125, 0.15, 0.175, 0.2, 0.225]
SAMPLES_A_LEVEL = 3
DC_SWEEP = (0.12, 0.23, 0.0025)
PROBE_STEP = 0.1e-9
# readings either side of the clock edge and the strobe
EARLY = 0.1e-9
LATE = 0.1e-9
# bisection on held levels around the search's T14, reading the third strobe
BRACKET_V = 0.05
BISECTION_ROUNDS = 8
BISECTION_SAMPLE = 2

PROBES = PHASE_PROBES + [("held", "v(hp) - v(hn)"), ("drain", "v(dn) - v(tp7)"),
                         ("gates", "v(xcmp14.gate_p) - v(xcmp14.gate_n)"), ("bit", "v(therm14)")]


def steps_deck(header, netlist, vdd, search):
    levels = [level for level in LEVELS_V for _ in range(SAMPLES_A_LEVEL)]
    stop = clock_edge(len(levels), PERIOD) - READ_MARGIN / 2
    lines = ["comtaf review R1: held levels around T14 in the clocked converter"]
    lines += fixture(header, netlist, vdd, search.offset_code, search.tail_code, held_levels(levels, PERIOD), "0")

    # the clock is high in DC, so the hold nodes track and this is the core's own transfer
    lines += [".control", "set num_threads=1", *MODEL_CHECK, f"dc vstimulus {DC_SWEEP[0]} {DC_SWEEP[1]} {DC_SWEEP[2]}",
              "let drain = v(dn) - v(tp7)", "set wr_vecnames", "set wr_singlescale", "wrdata r1_dc.txt drain",
              "destroy all"]
    lines += record_lines("r1_steps", PROBES, stop, PROBE_STEP)
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def bisection_deck(header, netlist, vdd, search, low, high):
    stop = clock_edge(BISECTION_SAMPLE + 1, PERIOD) - READ_MARGIN
    lines = ["comtaf review R1: T14 bisected on held levels in the clocked converter"]
    lines += fixture(header, netlist, vdd, search.offset_code, search.tail_code, "0", "0")
    lines += [".control", "set num_threads=1", *MODEL_CHECK, "save v(therm14)", f"let low = {low:.7e}",
              f"let high = {high:.7e}", "let round = 0", f"while round lt {BISECTION_ROUNDS}",
              "let middle = (low + high) / 2",
              "alter vstimulus dc = $&middle", f"tran 1n {stop:.5e}",
              "let bit = v(therm14)[length(v(therm14)) - 1]", "echo \"round $&round $&middle $&bit\"",
              "set decided = 0", f"if bit gt {vdd / 2}", "set decided = 1", "end", "destroy all",
              "if $decided eq 1", "let high = middle", "else", "let low = middle", "end",
              "let round = round + 1", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bisected(text, vdd, low, high):
    """T14 from the rounds the deck printed, each decision checked and the bracket left at both ends."""
    rounds = [(int(float(m.group(1))), float(m.group(2)), float(m.group(3)))
              for m in re.finditer(r"^round (\S+) (\S+) (\S+)$", text, re.MULTILINE)]
    if [number for number, _, _ in rounds] != list(range(BISECTION_ROUNDS)):
        raise BenchError(f"the bisection printed rounds {[number for number, _, _ in rounds]}")
    moved = set()
    for number, middle, bit in rounds:
        if abs(middle - (low + high) / 2) > 1e-6:
            raise BenchError(f"round {number} tried {middle * 1e3:.3f} mV, outside the bracket")
        if decision(bit, vdd, f"therm14 in round {number}"):
            high = middle
            moved.add("high")
        else:
            low = middle
            moved.add("low")
    if moved != {"low", "high"}:
        raise BenchError(f"T14 lies outside the bisection's bracket (only the {moved.pop()} end moved)")
    return (low + high) / 2


def level_rows(wave, vdd, dc):
    """Readings of the third sample at each level, in mV, with its decision."""
    rows = []
    rises = edges(wave, "clock", vdd / 2)
    strobes = edges(wave, "strobe", vdd / 2)
    for index, level in enumerate(LEVELS_V):
        sample = index * SAMPLES_A_LEVEL + SAMPLES_A_LEVEL - 1
        nominal = clock_edge(sample, PERIOD)
        rise = one_edge(rises, nominal - PERIOD / 4, nominal + PERIOD / 4, "clock rising")
        strobe = one_edge(strobes, rise, rise + PERIOD / 2, "strobe rising")
        before, after = rise - EARLY, strobe + LATE
        read = clock_edge(sample + 1, PERIOD) - READ_MARGIN
        row = {"level": level, "held": values_at(wave, "held", before), "dc": np.interp(level, *dc),
               "before": values_at(wave, "drain", before), "strobe": values_at(wave, "drain", strobe),
               "after": values_at(wave, "drain", after), "gates": values_at(wave, "gates", strobe),
               "gates_after": values_at(wave, "gates", after)}
        rows.append({name: float(value) * 1e3 for name, value in row.items()})
        rows[-1]["bit"] = decision(float(values_at(wave, "bit", read)), vdd, f"therm14 at {level * 1e3:.0f} mV")
    return rows


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    search = trim_search(folder, header, netlist, vdd)
    t14_search = transitions_from(folder / "final.txt", search.thresholds, search.gain, search.held_zero)[14]

    run(folder, "r1_steps", steps_deck(header, netlist, vdd, search))
    dc = read_wrdata(folder / "r1_dc.txt", 1, single_scale=True)
    t14_core = crossing(dc.scale, dc.values[0], name="dn - tp7 in DC")
    wave = read_record(folder / "r1_steps.txt", PROBES)
    rows = level_rows(wave, vdd, (dc.scale, dc.values[0]))
    bits = [row["bit"] for row in rows]
    if bits != sorted(bits) or sum(bits) in (0, len(bits)):
        raise BenchError(f"therm14 reads {bits} over the held levels, not a single step from 0 to 1")
    last = clock_edge(len(LEVELS_V) * SAMPLES_A_LEVEL - 1, PERIOD)
    timing, errors = phases(wave, vdd, last, PERIOD)

    low, high = t14_search - BRACKET_V, t14_search + BRACKET_V
    text = run(folder, "r1_bisection", bisection_deck(header, netlist, vdd, search, low, high))
    t14_clocked = bisected(text, vdd, low, high)
    shift = t14_clocked - t14_search

    # nothing is printed until every figure is known, so a failed run leaves no figures behind
    found = [("offset_trim", search.offset_code), ("tail_trim", search.tail_code),
             ("hold_gain", f"{search.gain:.5f}"), ("t14_search_mv", f"{t14_search * 1e3:.3f}"),
             ("t14_core_dc_mv", f"{t14_core * 1e3:.3f}"), ("t14_clocked_mv", f"{t14_clocked * 1e3:.3f}"),
             ("t14_shift_mv", f"{shift * 1e3:.3f}"), ("t14_shift_lsb", f"{shift / LSB_V:.4f}"),
             ("bisection_step_mv", f"{2 * BRACKET_V / 2 ** BISECTION_ROUNDS * 1e3:.3f}")]
    found += [(name, f"{value:.1f}") for name, value in timing.items()]
    found += [("phase_order_errors", len(errors))]
    for name, value in found:
        print(f"{name} = {value}")
    print("# input, held, dn - tp7 in DC, 0.1 ns before clk rises, at the strobe, 0.1 ns after, "
          "comparator 14 gates at the strobe, 0.1 ns after (mV), therm14")
    for row in rows:
        print("# " + "  ".join(f"{row[name]:+8.2f}" for name in
                               ("level", "held", "dc", "before", "strobe", "after", "gates", "gates_after"))
              + f"  {row['bit']}")
    for name in errors:
        print(f"# out of order: {name} is {timing[name]:.1f} ps")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"review_r1: {error}", file=sys.stderr)
        sys.exit(1)
