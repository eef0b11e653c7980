#!/usr/bin/env python3
"""Sample-to-sample residue of the clocked converter after full-scale steps, at its own trim codes."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from linearity import (INPUTS, MODEL_CHECK, PERIOD, SLOPE_STEP_V, BenchError, code_lines,  # noqa: E402
                       core_fixture, fixture, run, strobe_edge, trim_search)
from measure.errors import MeasureError  # noqa: E402
from measure.quantizer import LSB_V  # noqa: E402

STROBE_EDGE = strobe_edge(PERIOD)
FULL_SCALE_LOW = -0.206
FULL_SCALE_HIGH = 0.196

# Each case holds a level near one comparator's threshold for two samples, steps to the far end of the
# range, and comes back: (comparator, level, far end). Samples are numbered from the operating point.
CASES = [(14, 0.175, FULL_SCALE_LOW), (0, -0.175, FULL_SCALE_HIGH), (7, 0.0, FULL_SCALE_LOW)]


def sequence():
    levels, reads = [], []
    for comparator, level, far in CASES:
        start = len(levels)
        levels += [level, level, far, level]
        reads.append((comparator, start + 1, start + 3))
    return levels, reads


def settling_deck(header, netlist, vdd, offset_code, tail_code):
    levels, reads = sequence()

    # each level is applied just after the clock edge that strobes the sample before it
    change = STROBE_EDGE + 0.1e-9
    points = [f"0 {levels[0]:.4f}"]
    for sample in range(1, len(levels)):
        moment = change + (sample - 1) * PERIOD
        points += [f"{moment - 0.05e-9:.4e} {levels[sample - 1]:.4f}", f"{moment:.4e} {levels[sample]:.4f}"]
    lines = ["comtaf settling: full-scale steps in the clocked converter"]
    lines += fixture(header, netlist, vdd, offset_code, tail_code, "pwl(" + " ".join(points) + ")", "dc 0")
    probes = set()
    for comparator, _, _ in CASES:
        inp, inn = INPUTS[comparator]
        probes |= {f"v({inp})", f"v({inn})", f"v(xcmp{comparator}.gate_p)", f"v(xcmp{comparator}.gate_n)"}
    lines += [".control", "set num_threads=1", *MODEL_CHECK,
              "save v(clk) v(clk_sample) v(hp) v(hn) " + " ".join(sorted(probes)),
              f"tran 1n {STROBE_EDGE + (len(levels) - 1) * PERIOD + 3e-9:.4e}"]

    # the preamplifier nodes and the comparator gates where the comparator switches open on each strobed
    # sample, which is up to 1 ns after the clock edge at the slow corners
    for comparator, settled, stepped in reads:
        inp, inn = INPUTS[comparator]
        lines += ["let held = v(hp) - v(hn)", f"let node{comparator} = v({inp}) - v({inn})",
                  f"let gate{comparator} = v(xcmp{comparator}.gate_p) - v(xcmp{comparator}.gate_n)"]
        for sample in (settled, stepped):
            edge = STROBE_EDGE + sample * PERIOD
            lines += [f"meas tran open{sample} when v(clk_sample)={vdd / 2} rise=1 from={edge - 0.1e-9:.4e}",
                      f"meas tran node{sample} find node{comparator} at=$&open{sample}",
                      f"meas tran gate{sample} find gate{comparator} at=$&open{sample}",
                      f"meas tran held{sample} find held at=$&open{sample}",
                      f"echo \"read {comparator} {sample} $&node{sample} $&gate{sample} $&held{sample}\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def slope_deck(header, netlist, vdd, offset_code, tail_code):
    """The core's DC differential at each case's comparator, either side of the case's level."""
    lines = ["comtaf settling: DC slopes at the case levels"]
    lines += core_fixture(header, netlist, vdd)
    lines += [".control", "set num_threads=1", f"let ocode = {offset_code}", f"let tcode = {tail_code}",
              *code_lines(vdd)]
    for comparator, level, _ in CASES:
        inp, inn = INPUTS[comparator]
        for side, value in (("above", level + SLOPE_STEP_V), ("below", level - SLOPE_STEP_V)):
            lines += [f"alter vin dc = {value}", "op", f"let {side} = v({inp}) - v({inn})",
                      f"echo \"slope {comparator} {side} $&{side}\"", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def slopes_at_levels(text):
    values = {}
    for match in re.finditer(r"^slope (\d+) (above|below) (\S+)$", text, re.MULTILINE):
        values[int(match.group(1)), match.group(2)] = float(match.group(3))
    slopes = {}
    for comparator, _, _ in CASES:
        if (comparator, "above") not in values or (comparator, "below") not in values:
            raise BenchError(f"the slope run printed no value for comparator {comparator}")
        slopes[comparator] = (values[comparator, "above"] - values[comparator, "below"]) / (2 * SLOPE_STEP_V)
    return slopes


def residues(text, slopes):
    """Each case's residue after its step, held and at the preamplifier and comparator gates, the latter two
    referred to the held input by the core's DC slope at that comparator, in case order."""
    found = {}
    for match in re.finditer(r"^read (\d+) (\d+) (\S+) (\S+) (\S+)$", text, re.MULTILINE):
        found[int(match.group(1)), int(match.group(2))] = tuple(float(match.group(i)) for i in (3, 4, 5))
    _, reads = sequence()
    values = []
    for comparator, settled, stepped in reads:
        if (comparator, settled) not in found or (comparator, stepped) not in found:
            raise BenchError(f"the settling run printed no value for comparator {comparator}")
        node, gate, held = (after - before for after, before in zip(found[comparator, stepped],
                                                                     found[comparator, settled]))
        values.append((held, node / slopes[comparator], gate / slopes[comparator]))
    return values


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # the trim codes of the linearity bench's search, which lands where the calibration does
    search = trim_search(folder, header, netlist, vdd, sweeps=False)
    offset_code, tail_code = search.offset_code, search.tail_code
    slopes = slopes_at_levels(run(folder, "slopes", slope_deck(header, netlist, vdd, offset_code, tail_code)))

    text = run(folder, "settling", settling_deck(header, netlist, vdd, offset_code, tail_code))
    found = residues(text, slopes)
    print(f"offset_trim = {offset_code}")
    print(f"tail_trim = {tail_code}")
    for (comparator, _, _), (held, node, gate) in zip(CASES, found):
        print(f"# comparator {comparator}: residue after the step {held * 1e3:+.3f} mV held, {node * 1e3:+.3f} mV "
              f"at the preamplifier and {gate * 1e3:+.3f} mV at the comparator, both referred to the held input")
    print(f"step_residue_lsb = {max(abs(gate) for _, _, gate in found) / LSB_V:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"settling: {error}", file=sys.stderr)
        sys.exit(1)
