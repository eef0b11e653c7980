#!/usr/bin/env python3
"""Model bench: the real-number model's parameters from block runs, its ENOB, and its transitions against the
clocked converter's."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import cal  # noqa: E402
import settling  # noqa: E402
from linearity import (BISECTION_ROUNDS, BRACKET_V, CLOCK_FALL, DECISION_WAIT, INPUTS, MODEL_CHECK,  # noqa: E402
                       SETTLING_STROBES, OFFSET_BITS, OFFSET_CODES_APART, PERIOD, TAIL_BITS, TAIL_CODES_APART,
                       TYPICAL_HOLD_GAIN,
                       BenchError, adc_body, code_lines, comparator_thresholds, core_fixture, fixture, hold_control,
                       hold_figures, hold_lines, leaf_includes, printed_brackets, run, search_deck, search_results,
                       strobe_edge)
from measure.errors import MeasureError  # noqa: E402
from measure.linearity import crossing, linearity  # noqa: E402
from measure.quantizer import LSB_V, THRESHOLDS_V  # noqa: E402
from measure.spectrum import COHERENT_CYCLES, COHERENT_SAMPLES, enob_fft, enob_full_scale, level_dbfs  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402

TAIL_CODES = 2 ** TAIL_BITS
OFFSET_CODES = 2 ** OFFSET_BITS
REFERENCE_OFFSET = 32
SLOPE_TAIL = 16
# DC sweeps of the core at every tail code: the transitions are interpolated between points, which the
# smooth DC transfer allows at this step
TABLE_SWEEP = (-0.5, 0.5, 0.005)
# past the pair's full steer (about 1.4 overdrives) at every corner and tail code
STEER_V = 0.9
SINE_AMPLITUDE = 0.199
# held DC inputs of the agreement: three rounds halve a bracket of 0.1875 LSB either side of the model's
# transition to 1.2 mV, so the figure can resolve 0.047 LSB. A transition outside the bracket reads at least
# 0.1875 LSB and counts as outside, which fails the specification's 0.15 LSB as surely as its true distance
# would.
AGREEMENT_ROUNDS = 3
AGREEMENT_BRACKET_V = 0.1875 * LSB_V
# the model's own bisection starts an LSB either side of the ideal transitions and ends at 0.1 mV
MODEL_ROUNDS = 9
MODEL_SEED = 1

MODEL_TB = ROOT / "tb" / "comtaf_model_tb.sv"
MODEL_SOURCES = [ROOT / "model" / "comtaf_adc_model.sv", ROOT / "rtl" / "comtaf_logic.sv"]


# Core alone: DC transitions at every tail code, offset DAC shifts at every offset code

def core_deck(header, netlist, vdd):
    lines = ["comtaf model: the core's DC transfer at every tail and offset code"]
    lines += core_fixture(header, netlist, vdd)
    lines += [".control", "set num_threads=1", *MODEL_CHECK, "set wr_singlescale", "set wr_vecnames"]
    differentials = [f"let d{k} = v({inp}) - v({inn})" for k, (inp, inn) in enumerate(INPUTS)]
    names = " ".join(f"d{k}" for k in range(15))
    for centre in (0, 1):
        lines += [f"alter vcentre dc = {centre * vdd}", f"let ocode = {REFERENCE_OFFSET}"]
        for tail in range(TAIL_CODES):
            lines += [f"let tcode = {tail}", *code_lines(vdd),
                      f"dc vin {TABLE_SWEEP[0]} {TABLE_SWEEP[1]} {TABLE_SWEEP[2]}", *differentials,
                      f"wrdata sweep_{tail}_{centre}.txt {names}", "destroy all",
                      f"dc vin {-STEER_V} {STEER_V} {2 * STEER_V}", *differentials,
                      f"wrdata steer_{tail}_{centre}.txt {names}", "destroy all"]

        # the offset DAC at zero input, where its shift is read
        lines += [f"let tcode = {SLOPE_TAIL}", "alter vin dc = 0"]
        for offset in range(OFFSET_CODES):
            lines += [f"let ocode = {offset}", *code_lines(vdd), "op", *differentials,
                      "echo \"offset " + f"{offset} {centre}" + "".join(f" $&d{k}" for k in range(15)) + "\"",
                      "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def core_tables(folder, text):
    """Overdrive, tap function, and each comparator's slope and curvature at its transition, at every tail
    code and centre state, and the offset shifts.

    The slope and curvature come from a parabola through the eight sweep points nearest the transition, so
    the model can follow a shift of tens of millivolts.
    """
    overdrive = np.zeros((TAIL_CODES, 2))
    tap = np.zeros((15, TAIL_CODES, 2))
    slope = np.zeros((15, TAIL_CODES, 2))
    curvature = np.zeros((15, TAIL_CODES, 2))
    for centre in (0, 1):
        for tail in range(TAIL_CODES):
            sweep = read_wrdata(folder / f"sweep_{tail}_{centre}.txt", 15, single_scale=True)
            steer = read_wrdata(folder / f"steer_{tail}_{centre}.txt", 15, single_scale=True)
            x = sweep.scale
            drain = sweep.values[7]
            middle = np.argmin(np.abs(x))
            drain_slope = (drain[middle + 1] - drain[middle - 1]) / (x[middle + 1] - x[middle - 1])
            full_steer = (steer.values[7][-1] - steer.values[7][0]) / 2
            if drain_slope <= 0 or full_steer <= 0:
                raise BenchError(f"the drains do not rise with the input at tail code {tail}")
            overdrive[tail, centre] = full_steer / drain_slope
            for k in range(15):
                found = crossing(x, sweep.values[k], name=f"comparator {k} at tail code {tail}, centre {centre}")
                tap[k, tail, centre] = found / overdrive[tail, centre]
                i = int(np.searchsorted(x, found))
                near = slice(max(i - 4, 0), i + 4)
                fit = np.polyfit(x[near] - found, sweep.values[k][near], 2)
                curvature[k, tail, centre] = 2 * fit[0]
                slope[k, tail, centre] = fit[1]
    if np.any(slope <= 0):
        raise BenchError("some comparator's differential falls with the input at its transition")

    shifts = np.full((15, OFFSET_CODES, 2), np.nan)
    for match in re.finditer(r"^offset (\d+) (\d) (.+)$", text, re.MULTILINE):
        values = [float(value) for value in match.group(3).split()]
        if len(values) != 15:
            raise BenchError(f"the offset run printed {len(values)} differentials for code {match.group(1)}")
        shifts[:, int(match.group(1)), int(match.group(2))] = values
    if np.isnan(shifts).any():
        raise BenchError("the offset run printed no differentials for some offset code")
    shifts -= shifts[:, REFERENCE_OFFSET:REFERENCE_OFFSET + 1, :]
    return overdrive, tap, slope, curvature, shifts


# Track-and-hold: the converter's fixture without its comparators, so the track-and-hold has the core as its
# load and its own clock generator, and the comparators' decisions play no part

def hold_fixture(header, netlist, vdd, offset_code, tail_code, stimulus, short, period=PERIOD):
    kept, dropped = [], 0
    for line in fixture(header, netlist, vdd, offset_code, tail_code, stimulus, short, period):
        if re.fullmatch(r"xcmp\d+|vshift[pn]\d+|xbq\d+", line.split()[0].lower()):
            dropped += 1
        else:
            kept.append(line)
    if dropped != 60:
        raise BenchError(f"the converter's fixture held {dropped} comparator lines, where the bench expects 60")
    return kept


def hold_deck(header, netlist, vdd, offset_code, tail_code, period):
    stimulus, short = hold_lines(vdd, period)
    lines = ["comtaf model: track-and-hold samples with the core as its load"]
    lines += hold_fixture(header, netlist, vdd, offset_code, tail_code, stimulus, short, period)
    lines += [".control", "set num_threads=1", *MODEL_CHECK, "save v(hp) v(hn) v(clk_latch)",
              *hold_control(vdd, period), ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Track bandwidth from the operating point with the clock high, so the track-and-hold tracks with the bench's
# 50 ohm source. Noise is integrated .noise at the hold nodes while tracking, which is what the switches
# freeze on the hold capacitors, since ngspice has no periodic noise analysis.

def track_deck(header, netlist, vdd, offset_code, tail_code):
    lines = ["comtaf model: track bandwidth and frozen noise of the track-and-hold"]
    lines += hold_fixture(header, netlist, vdd, offset_code, tail_code, "dc 0 ac 1", "0")
    lines += [".control", "set num_threads=1", *MODEL_CHECK, "ac dec 40 1e6 1e11",
              "let gain = mag(v(hp) - v(hn))", "let relative = gain / gain[0]",
              "meas ac corner when relative=0.7071 fall=1", "echo \"track_corner $&corner\"", "destroy all",
              "noise v(hp, hn) vstimulus dec 20 1e3 1e12", "echo \"hold_noise $&onoise_total\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def track_tau(text):
    match = re.search(r"^track_corner (\S+)$", text, re.MULTILINE)
    if not match:
        raise BenchError("the track run printed no corner frequency")
    corner = float(match.group(1))
    if not 1e8 < corner < 1e11:
        raise BenchError(f"track corner {corner:.3e} Hz is implausible")
    return 1 / (2 * math.pi * corner)


# The core at the drains and taps: its DC level, and the resistance and capacitance of its admittance at
# NETWORK_HZ, each node alone

NODES = ["dp", "dn", *(f"tp{j}" for j in range(1, 8)), *(f"tn{j}" for j in range(1, 8))]
NETWORK_HZ = 1e9


def network_deck(header, netlist, vdd, offset_code, tail_code):
    lines = ["comtaf model: the core's source network at each drain and tap"]
    lines += core_fixture(header, netlist, vdd)
    lines += [f"iprobe_{node} 0 {node} dc 0 ac 0" for node in NODES]
    lines += [".control", "set num_threads=1", *MODEL_CHECK, f"alter vcentre dc = {vdd}",
              f"let ocode = {offset_code}", f"let tcode = {tail_code}", *code_lines(vdd), "op"]
    lines += [f"let level_{node} = v({node})" for node in NODES]
    lines += [f"echo \"level {node} $&level_{node}\"" for node in NODES]
    lines += ["destroy all"]
    for node in NODES:
        lines += [f"alter @iprobe_{node}[acmag] = 1", f"ac dec 1 1e3 {NETWORK_HZ:g}",
                  f"let admittance = 1 / v({node})", "let low = admittance[0]",
                  "let high = admittance[length(admittance) - 1]",
                  "let conductance = real(low)", "let susceptance = imag(high)",
                  f"echo \"admittance {node} $&conductance $&susceptance\"", "destroy all",
                  f"alter @iprobe_{node}[acmag] = 0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def network_values(text, vdd):
    """Level, resistance and capacitance at each node."""
    levels = {m.group(1): float(m.group(2)) for m in re.finditer(r"^level (\w+) (\S+)$", text, re.MULTILINE)}
    admittances = {m.group(1): (float(m.group(2)), float(m.group(3)))
                   for m in re.finditer(r"^admittance (\w+) (\S+) (\S+)$", text, re.MULTILINE)}
    if sorted(levels) != sorted(NODES) or sorted(admittances) != sorted(NODES):
        raise BenchError("the network run printed no level or admittance for some drain or tap")
    network = {}
    for node in NODES:
        conductance, susceptance = admittances[node]
        if not 0.3 < levels[node] < vdd or conductance <= 0 or susceptance <= 0:
            raise BenchError(f"the core's network at {node} is implausible: {levels[node]:.4f} V, "
                             f"{conductance:.4e} S, {susceptance:.4e} S")
        network[node] = (levels[node], 1 / conductance, susceptance / (2 * math.pi * NETWORK_HZ))
    return network


def wire_loads():
    """The top level's estimated wire loads on the drains and taps."""
    _, body = adc_body()
    loads = {}
    for line in body:
        words = line.split()
        if len(words) == 4 and words[0][0].lower() == "c" and words[1] in NODES and words[2] == "vss":
            loads[words[1]] = words[3]
    return loads


# Comparators: every comparator of the converter, each input on its node's Thevenin source from the core's
# own runs with the top level's wire load, so each drain carries its eight comparators' switches and return
# devices as in the converter. The comparators are the cell as designed, wired here and not read from the
# top level. Each threshold is bisected as the clocked fixture does it.

def comparator_block_deck(header, netlist, vdd, network, loads, period):
    lines = ["comtaf model: the comparators on the core's source network, thresholds bisected",
             f".include {header}", f".include {netlist}", *leaf_includes(netlist), f".param vdd={vdd}",
             "vvss vss 0 0", "vdd vdd 0 {vdd}",
             f"vclk clk_source 0 pulse({{vdd}} 0 {CLOCK_FALL} 100p 100p {period / 2 - 100e-12:.4e} {period})",
             "rclk clk_source clk 50", "vshort cal_short 0 0",
             "xbcs cal_short vss vss vdd vdd cal_short_i sky130_fd_sc_hd__buf_1",
             "xclk clk cal_short_i clk_latch clk_sample clk_sample_b in_on in_on_b sh_on sh_on_b vdd vss "
             "comtaf_clock_gen"]
    for node in NODES:
        level, resistance, capacitance = network[node]
        lines += [f"vlevel_{node} level_{node} 0 {level:.7e}", f"rcore_{node} level_{node} {node} {resistance:.5e}",
                  f"ccore_{node} {node} vss {capacitance:.5e}"]
        if node in loads:
            lines.append(f"cwire_{node} {node} vss {loads[node]}")
    for k, (inp, inn) in enumerate(INPUTS):
        lines += [f"xcmp{k} shifted{k}_p shifted{k}_n clk_sample clk_sample_b clk_latch q{k} vdd vss comtaf_comparator",
                  f"vshiftp{k} shifted{k}_p {inp} dc 0", f"vshiftn{k} {inn} shifted{k}_n dc 0",
                  f"xbq{k} q{k} vss vss vdd vdd therm{k} sky130_fd_sc_hd__buf_1"]

    lines += [".control", "set num_threads=1", *MODEL_CHECK, "save " + " ".join(f"v(therm{k})" for k in range(15))]
    for k in range(15):
        lines += [f"let low{k} = {-BRACKET_V}", f"let high{k} = {BRACKET_V}"]
    lines += ["let round = 0", f"while round lt {BISECTION_ROUNDS}"]

    # each comparator's shift takes its inputs' levels apart by the trial alone
    for k, (inp, inn) in enumerate(INPUTS):
        centre = network[inp][0] - network[inn][0]
        lines += [f"let half{k} = ({-centre:.7e} + (low{k} + high{k}) / 2) / 2",
                  f"alter vshiftp{k} dc = $&half{k}", f"alter vshiftn{k} dc = $&half{k}"]

    # results go into shell variables, because destroy takes the transient's vectors with it; the decision is
    # the third strobe's, as in the linearity bench's fixture
    lines += [f"tran 1n {strobe_edge(period) + SETTLING_STROBES * period + DECISION_WAIT:.4e}"]
    for k in range(15):
        lines += [f"let qend{k} = v(therm{k})[length(v(therm{k})) - 1]", f"set decided{k} = 0",
                  f"if qend{k} gt {vdd / 2}", f"set decided{k} = 1", "end"]
    lines += ["destroy all"]
    for k in range(15):
        lines += [f"if $decided{k} eq 1", f"let high{k} = (low{k} + high{k}) / 2", "else",
                  f"let low{k} = (low{k} + high{k}) / 2", "end"]
    lines += ["let round = round + 1", "end"]
    for k in range(15):
        lines += [f"let threshold{k} = (low{k} + high{k}) / 2", f"echo \"comparator {k} $&threshold{k}\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Noise on each comparator's gates behind its closed switches, on the core alone with all fifteen comparators
# as its load, gives the core's noise and the switches' own as they are frozen. The latch's noise while it
# regenerates is not in the estimate.

def gate_noise_deck(header, netlist, vdd, offset_code, tail_code):
    lines = ["comtaf model: noise on each comparator's gates behind its closed switches"]
    lines += core_fixture(header, netlist, vdd)
    lines += [f"xcmp{k} {inp} {inn} sample sample_b latch q{k} vdd 0 comtaf_comparator"
              for k, (inp, inn) in enumerate(INPUTS)]
    lines += ["vsample sample 0 0", "vsample_b sample_b 0 {vdd}", "vlatch latch 0 0"]
    lines += [".control", "set num_threads=1", *MODEL_CHECK, f"alter vcentre dc = {vdd}", "alter @vin[acmag] = 1",
              f"let ocode = {offset_code}", f"let tcode = {tail_code}", *code_lines(vdd)]
    for k in range(15):
        lines += [f"noise v(xcmp{k}.gate_p, xcmp{k}.gate_n) vin dec 20 1e3 1e12",
                  f"echo \"gate_noise {k} $&onoise_total\"", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_figures(track_text, gate_text):
    hold = re.search(r"^hold_noise (\S+)$", track_text, re.MULTILINE)
    gates = {int(m.group(1)): float(m.group(2))
             for m in re.finditer(r"^gate_noise (\d+) (\S+)$", gate_text, re.MULTILINE)}
    if not hold or sorted(gates) != list(range(15)):
        raise BenchError("a noise run printed no integrated noise")
    return float(hold.group(1)), np.array([gates[k] for k in range(15)])


# What the drains and comparator gates keep of the previous sample: the settling bench's full-scale steps

def memory_figures(folder, header, netlist, vdd, offset_code, tail_code, gain):
    """The fraction of a full-scale step left at the comparator gates where they are sampled, each case's
    residue over its held step, and the drain time constant that leaves it in half a period."""
    slopes = settling.slopes_at_levels(
        run(folder, "settling_slopes", settling.slope_deck(header, netlist, vdd, offset_code, tail_code)))
    text = run(folder, "settling", settling.settling_deck(header, netlist, vdd, offset_code, tail_code))
    fractions = [gate / (gain * (far - level))
                 for (_, _, gate), (_, level, far) in zip(settling.residues(text, slopes), settling.CASES)]
    memory = float(np.mean(fractions))
    if not 0 < memory < 0.5:
        raise BenchError(f"the previous sample's share {memory:.4f} at the strobe is implausible")
    return memory, PERIOD / 2 / math.log(1 / memory), fractions


# Parameter file of model/comtaf_adc_model.sv: name, three indexes, value

def parameter_lines(values):
    lines = ["# comtaf_adc_model parameters, written by benches/model.py from block runs"]
    for name, indexes, value in values:
        padded = (list(indexes) + [0, 0, 0])[:3]
        lines.append(f"{name} {padded[0]} {padded[1]} {padded[2]} {value:.9e}")
    return "\n".join(lines) + "\n"


def parameter_values(blocks):
    values = [(name, (), blocks[name]) for name in
              ("hold_gain", "hold_zero", "hold_short", "track_tau", "memory", "drain_tau")]
    for tail in range(TAIL_CODES):
        for centre in (0, 1):
            values.append(("overdrive", (tail, centre), blocks["overdrive"][tail, centre]))
    for k in range(15):
        for tail in range(TAIL_CODES):
            for centre in (0, 1):
                for name in ("tap", "slope", "curvature"):
                    values.append((name, (k, tail, centre), blocks[name][k, tail, centre]))
        for offset in range(OFFSET_CODES):
            for centre in (0, 1):
                values.append(("offset_shift", (k, offset, centre), blocks["offset_shift"][k, offset, centre]))
        values.append(("threshold", (k,), blocks["threshold"][k]))
        values.append(("noise", (k,), blocks["noise"][k]))
    return values


def searched_codes(folder, name, header, netlist, vdd, sampling=None):
    """The logic's searches on the core's DC operating points, with ideal comparators and the
    track-and-hold's typical gain, or with the figures of the block runs."""
    if sampling is None:
        deck = search_deck(header, netlist, vdd, [0.0] * 15, TYPICAL_HOLD_GAIN, 0.0, 0.0, sweeps=False)
    else:
        deck = search_deck(header, netlist, vdd, list(sampling["threshold"]), sampling["hold_gain"],
                           sampling["hold_zero"], sampling["hold_short"], sweeps=False)
    _, offset_code, tail_code, _, _ = search_results(run(folder, name, deck))
    return offset_code, tail_code


def sampling_blocks(folder, header, netlist, vdd, period, codes, network, loads, suffix=""):
    """The track-and-hold's samples and the comparators' thresholds at one clock period."""
    gain, held_zero, held_short = hold_figures(run(folder, f"hold{suffix}",
                                                   hold_deck(header, netlist, vdd, *codes, period)))
    thresholds = comparator_thresholds(run(folder, f"comparators{suffix}",
                                           comparator_block_deck(header, netlist, vdd, network, loads, period)))
    return {"hold_gain": gain, "hold_zero": held_zero, "hold_short": held_short, "threshold": np.array(thresholds)}


def block_parameters(folder, header, netlist, vdd, period):
    """Every model parameter from this corner's block runs, the setting of those runs, and notes on where
    each came from."""
    text = run(folder, "core", core_deck(header, netlist, vdd))
    overdrive, tap, slope, curvature, shifts = core_tables(folder, text)

    # the block runs at the codes of a search on the core, again at the codes of a search with their own
    # figures if those lie far away
    loads = wire_loads()
    codes = searched_codes(folder, "search", header, netlist, vdd)
    tried = []
    for attempt in range(2):
        tried.append(codes)
        network = network_values(run(folder, f"network{attempt}", network_deck(header, netlist, vdd, *codes)),
                                 vdd)
        sampling = sampling_blocks(folder, header, netlist, vdd, period, codes, network, loads, suffix=str(attempt))
        searched = searched_codes(folder, f"search{attempt}", header, netlist, vdd, sampling)
        if abs(searched[0] - codes[0]) <= OFFSET_CODES_APART and abs(searched[1] - codes[1]) <= TAIL_CODES_APART:
            break
        codes = searched
    else:
        raise BenchError(f"the block runs' codes kept moving: {tried}, then {searched}")
    track_text = run(folder, "track", track_deck(header, netlist, vdd, *codes))
    tau = track_tau(track_text)
    memory, drain_tau, fractions = memory_figures(folder, header, netlist, vdd, *codes, sampling["hold_gain"])
    hold_noise, gate_noise = noise_figures(track_text,
                                           run(folder, "gate_noise", gate_noise_deck(header, netlist, vdd, *codes)))
    noise = np.sqrt(hold_noise ** 2 + (gate_noise / slope[:, codes[1], 1]) ** 2)

    blocks = {**sampling, "track_tau": tau, "memory": memory, "drain_tau": drain_tau, "overdrive": overdrive,
              "tap": tap, "slope": slope, "curvature": curvature, "offset_shift": shifts, "noise": noise}
    notes = [f"block runs at offset code {codes[0]}, tail code {codes[1]}; the search on the core with their "
             f"figures chose offset {searched[0]}, tail {searched[1]}",
             "core network " + ", ".join(f"{node} {level:.4f} V {resistance:.0f} ohm {capacitance * 1e15:.1f} fF"
                                         for node, (level, resistance, capacitance) in network.items()),
             "comparator thresholds from their block run " + " ".join(f"{value * 1e3:+.2f}"
                                                                      for value in sampling["threshold"]) + " mV",
             f"hold gain {sampling['hold_gain']:.5f}, held zero {sampling['hold_zero'] * 1e3:+.3f} mV, "
             f"held short {sampling['hold_short'] * 1e3:+.3f} mV, track time constant {tau * 1e12:.1f} ps",
             "previous sample left at the strobe " + ", ".join(f"{value:.5f}" for value in fractions)
             + f" (comparators 14, 0, 7, clocked converter), mean {memory:.5f}, "
             f"drain time constant {drain_tau * 1e9:.3f} ns",
             f"noise frozen on the hold capacitors {hold_noise * 1e6:.1f} uV, at the comparator gates "
             + " ".join(f"{value * 1e6:.0f}" for value in gate_noise) + " uV"]
    return blocks, {"codes": codes, "network": network, "loads": loads}, notes


# Agreement: every transition bisected on held DC inputs, in the clocked converter and in the model alike.
# A round holds one level a transition for one sample each, in order, after the first level once, so each
# sample follows the level of the transition below it as on a slow ramp, or its own for the first.

SEGMENTS = [(0, 14)]


def segment_levels(middles, first, last):
    return [middles[first], *middles[first:last + 1]]


def round_levels(middles):
    """The model's round: every segment in turn in one run."""
    return [level for first, last in SEGMENTS for level in segment_levels(list(middles), first, last)]


def round_samples():
    """Each transition's sample in the model's round."""
    samples, start = [], 0
    for first, last in SEGMENTS:
        samples += [start + 1 + k - first for k in range(first, last + 1)]
        start += last - first + 2
    return samples


def level_times(period, count):
    """Each level is applied just after the strobe of the sample before it, and sample n is held where the
    clock falls for the n-th time."""
    change = [strobe_edge(period) + (n - 1) * period + 0.1e-9 for n in range(1, count)]
    decide = [strobe_edge(period) + n * period + 3e-9 for n in range(count)]
    return change, decide


def agreement_deck(header, netlist, vdd, offset_code, tail_code, centres, period, first=0, last=14):
    ks = range(first, last + 1)
    change, decide = level_times(period, last - first + 2)
    lines = [f"comtaf model: transitions {first + 1} to {last + 1} of the clocked converter bisected on held DC inputs"]
    lines += fixture(header, netlist, vdd, offset_code, tail_code, "pwl(0 0 1 0)", "0", period)
    lines += [".control", "set num_threads=1", *MODEL_CHECK, "save " + " ".join(f"v(therm{k})" for k in ks)]
    for k in ks:
        lines += [f"let low{k} = {centres[k] - AGREEMENT_BRACKET_V:.7e}",
                  f"let high{k} = {centres[k] + AGREEMENT_BRACKET_V:.7e}"]
    lines += ["let round = 0", f"while round lt {AGREEMENT_ROUNDS}"]

    # the round's levels as a piecewise-linear source: the first level from the operating point, then each
    # transition's middle in turn, with 50 ps edges
    lines += [f"let middle{k} = (low{k} + high{k}) / 2" for k in ks]
    points = [("0", f"middle{first}")]
    for n, moment in enumerate(change, start=1):
        previous = f"middle{first + max(n - 2, 0)}"
        points += [(f"{moment - 0.05e-9:.5e}", previous), (f"{moment:.5e}", f"middle{first + n - 1}")]
    lines.append(f"let wave = vector({2 * len(points)})")
    for index, (moment, level) in enumerate(points):
        lines += [f"let wave[{2 * index}] = {moment}", f"let wave[{2 * index + 1}] = {level}"]
    lines += ["alter @vstimulus[pwl] = wave", f"tran 1n {decide[-1] + 0.2e-9:.5e}"]

    # decisions go into shell variables, because destroy takes the transient's vectors with it
    for k in ks:
        lines += [f"meas tran bit{k} find v(therm{k}) at={decide[k - first + 1]:.5e}", f"set above{k} = 0",
                  f"if bit{k} gt {vdd / 2}", f"set above{k} = 1", "end"]
    lines += ["destroy all"]
    for k in ks:
        lines += [f"let middle{k} = (low{k} + high{k}) / 2", f"if $above{k} eq 1", f"let high{k} = middle{k}",
                  "else", f"let low{k} = middle{k}", "end"]
    lines += ["let round = round + 1", "end"]
    for k in ks:
        lines += [f"echo \"transition {k} $&low{k} $&high{k}\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def bracketed(low, high, centres, bracket):
    """Transitions from a bisection's final brackets; one that stayed at a bracket's end lies outside it."""
    outside = [k for k in range(15) if low[k] <= centres[k] - 0.999 * bracket or high[k] >= centres[k] + 0.999 * bracket]
    return (np.asarray(low) + np.asarray(high)) / 2, outside



# The model in Icarus: built once a run folder, then run for the sine and for each bisection round

def build_model(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed, so the model cannot run")
    binary = folder / "comtaf_model_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "comtaf_model_tb", "-o",
                             str(binary), str(MODEL_TB), *map(str, MODEL_SOURCES)],
                            capture_output=True, text=True, check=False)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on the model: {result.stdout}{result.stderr}")
    return binary


def run_model(folder, binary, name, parameters, period, noise, stimulus):
    """One model run from reset: its calibration's figures and the codes of its stimulus."""
    codes_file = folder / f"{name}_codes.txt"
    codes_file.unlink(missing_ok=True)
    command = ["vvp", "-n", str(binary), f"+parameters={parameters}", f"+codes={codes_file}",
               f"+period_ps={round(period * 1e12)}", f"+seed={MODEL_SEED}", f"+noise={int(noise)}", *stimulus]
    result = subprocess.run(command, capture_output=True, text=True, check=False, timeout=600)
    (folder / f"{name}.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"FATAL|ERROR", result.stdout + result.stderr):
        raise BenchError(f"the model failed in run {name}, see {folder / (name + '.log')}")
    found = {m.group(1): int(m.group(2)) for m in re.finditer(r"^(\w+) = (-?\d+)$", result.stdout, re.MULTILINE)}
    for key in ("cal_done_cycle", "offset_trim", "tail_trim", "cal_error", "samples"):
        if key not in found:
            raise BenchError(f"the model's run {name} printed no {key}")
    rows = [line.split() for line in codes_file.read_text().splitlines() if line.strip()]
    if len(rows) != found["samples"] or any(len(row) != 3 for row in rows):
        raise BenchError(f"the model's run {name} wrote {len(rows)} code lines for {found['samples']} samples")
    if [int(row[0]) for row in rows] != list(range(len(rows))):
        raise BenchError(f"the model's run {name} wrote its samples out of order")
    codes = np.array([int(row[1]) for row in rows])
    words = np.array([[int(bit) for bit in row[2][::-1]] for row in rows])
    return found, codes, words


def model_sine(folder, binary, parameters, period):
    """The model's calibration, and the FFT's and the full-scale sine fit's figures of its coherent sine."""
    found, codes, _ = run_model(folder, binary, "sine", parameters, period, True,
                                [f"+sine_cycles={COHERENT_CYCLES}", f"+samples={COHERENT_SAMPLES}",
                                 f"+amplitude={SINE_AMPLITUDE}"])
    return found, enob_fft(codes, COHERENT_CYCLES), enob_full_scale(codes, COHERENT_CYCLES / COHERENT_SAMPLES)


def model_transitions(folder, binary, parameters, period, later=None, bracket=LSB_V, rounds=MODEL_ROUNDS,
                      forced=None, name="bisection"):
    """The model's transitions by the transistors' bisection, without noise, as ngspice has none, from
    brackets either side of the ideal transitions. With later, the model converts with that parameter
    file once it has calibrated with the first; with forced, at those offset and tail codes once it has
    calibrated."""
    low = THRESHOLDS_V - bracket
    high = THRESHOLDS_V + bracket
    codes_seen = set()
    for number in range(rounds):
        middles = (low + high) / 2
        levels = folder / f"{name}_levels_{number}.txt"
        levels.write_text("".join(f"{value:.9e}\n" for value in round_levels(list(middles))))
        after = [f"+parameters_after={later}"] if later else []
        if forced:
            after += [f"+offset_after={forced[0]}", f"+tail_after={forced[1]}"]
        found, _, words = run_model(folder, binary, f"{name}_{number}", parameters, period, False,
                                    [f"+levels={levels}", *after])
        codes_seen.add((found["offset_trim"], found["tail_trim"]))
        samples = round_samples()
        if words.shape != (len(samples) + len(SEGMENTS), 15):
            raise BenchError(f"the model's bisection round {number} gave {words.shape[0]} words, not "
                             f"{len(samples) + len(SEGMENTS)}")
        above = np.array([words[samples[k], k] for k in range(15)]) == 1
        high = np.where(above, middles, high)
        low = np.where(above, low, middles)
    if len(codes_seen) != 1:
        raise BenchError(f"the model's calibration changed between rounds: {sorted(codes_seen)}")
    values, outside = bracketed(low, high, THRESHOLDS_V, bracket)
    if outside:
        raise BenchError(f"the model's transitions {outside} lie over {bracket * 1e3:g} mV from their ideal places")
    return values, codes_seen.pop()



def bracket_bounds(low, high, values):
    """How far, in LSB, each value may lie from the transition that its bracket holds."""
    return np.maximum(np.abs(np.asarray(low) - values), np.abs(np.asarray(high) - values)) / LSB_V


def agreement(folder, header, netlist, vdd, period, model_values, model_codes, calibration, forced_values):
    """Worst difference of a code transition between the model and the clocked converter, each at its own
    calibration's codes, in LSB: the farther end of the transistors' final bracket from the model's
    transition, so a bound and not an estimate. The same bound for the model at the transistors' codes is
    printed beside it."""
    codes = (calibration["offset_trim"], calibration["tail_trim"])
    decks = [(f"agreement_{first + 1}_{last + 1}",
              agreement_deck(header, netlist, vdd, *codes, model_values, period, first, last))
             for first, last in SEGMENTS]
    texts = [run(folder, *deck) for deck in decks]
    low, high = printed_brackets("".join(texts))
    _, outside = bracketed(low, high, model_values, AGREEMENT_BRACKET_V)
    bounds = bracket_bounds(low, high, model_values)
    forced_bounds = bracket_bounds(low, high, forced_values)
    notes = [f"calibration codes: model offset {model_codes[0]}, tail {model_codes[1]} (without noise, as in its "
             f"bisection); transistors offset "
             f"{codes[0]}, tail {codes[1]}, cal_done {calibration['cal_cycles']} cycles after reset, "
             f"cal_error {calibration['cal_error']}"]
    for k in range(15):
        mark = ", at its bracket's end, so outside it" if k in outside else ""
        notes.append(f"transition {k + 1:2d}: model {model_values[k] * 1e3:+9.3f} mV, transistors "
                     f"{low[k] * 1e3:+9.3f} to {high[k] * 1e3:+9.3f} mV, within {bounds[k]:.3f} LSB{mark}; "
                     f"model at the transistors' codes {forced_values[k] * 1e3:+9.3f} mV, "
                     f"within {forced_bounds[k]:.3f} LSB")
    return float(np.max(bounds)), len(outside), float(np.max(forced_bounds)), notes


def transistor_calibration(folder, header, netlist, vdd, period):
    """The whole converter's own calibration through d_cosim, from reset to cal_done, as the cal bench runs it."""
    # d_cosim only warns about a missing library and runs on with its outputs at 0
    if not cal.COSIM_LIBRARY.is_file():
        raise BenchError(f"{cal.COSIM_LIBRARY} is missing, run make cosim")
    run(folder, "calibration", cal.calibration_deck(header, netlist, period))
    return cal.calibration(folder / "calibration.txt", vdd, period)


def fast_parameters(folder, header, netlist, vdd, period, blocks, setup):
    """Parameters at a faster clock: the track-and-hold and the comparators from their block runs at that
    clock, the previous sample's share from the drain time constant over the shorter half period."""
    sampling = sampling_blocks(folder, header, netlist, vdd, period, setup["codes"], setup["network"],
                               setup["loads"], suffix="_fast")
    return {**blocks, **sampling, "memory": math.exp(-period / 2 / blocks["drain_tau"])}


def fast_figures(folder, header, netlist, vdd, period, blocks, setup, binary):
    """The model's ENOB at a faster clock, its track-and-hold and comparators from their block runs there."""
    fast_folder = folder / "fast"
    fast_folder.mkdir(exist_ok=True)
    fast_blocks = fast_parameters(fast_folder, header, netlist, vdd, period, blocks, setup)
    fast_file = fast_folder / "parameters.txt"
    fast_file.write_text(parameter_lines(parameter_values(fast_blocks)))
    calibration, dynamic, full_scale = model_sine(fast_folder, binary, fast_file, period)
    found = [("enob_fast", f"{dynamic.enob:.4f}"), ("enob_full_scale_fast", f"{full_scale.enob:.4f}"),
             ("fast_tail_trim", calibration["tail_trim"])]
    note = (f"at {1e-6 / period:.0f} MS/s: previous sample's share {fast_blocks['memory']:.5f}, hold gain "
            f"{fast_blocks['hold_gain']:.5f}, calibration offset {calibration['offset_trim']}, tail "
            f"{calibration['tail_trim']}")
    return found, [note]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--period", type=float, default=PERIOD)
    parser.add_argument("--fast-period", type=float, default=None,
                        help="the model's ENOB at this clock as well, from block runs at it")
    parser.add_argument("--model-only", action="store_true",
                        help="no transistor calibration or bisection, for records of many runs")
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    transistors = os.environ.get("SIGNOFF_CORNER") == "tt" and not args.model_only and args.fast_period is None

    blocks, setup, notes = block_parameters(folder, header, netlist, vdd, args.period)
    parameters = folder / "parameters.txt"
    parameters.write_text(parameter_lines(parameter_values(blocks)))
    binary = build_model(folder)
    calibration, dynamic, full_scale = model_sine(folder, binary, parameters, args.period)
    found = [("enob", f"{dynamic.enob:.4f}"), ("enob_full_scale", f"{full_scale.enob:.4f}"),
             ("input_level_dbfs", f"{level_dbfs(SINE_AMPLITUDE):.3f}"), ("sinad_db", f"{dynamic.sinad_db:.3f}"),
             ("cal_done_cycle", calibration["cal_done_cycle"]), ("offset_trim", calibration["offset_trim"]),
             ("tail_trim", calibration["tail_trim"]), ("cal_error", calibration["cal_error"]),
             ("noise_worst_uv", f"{np.max(blocks['noise']) * 1e6:.1f}")]
    notes.append(f"sine of {SINE_AMPLITUDE * 1e3:.0f} mV at the input ({level_dbfs(SINE_AMPLITUDE):+.3f} dBFS of "
                 f"400 mVpp): ENOB {dynamic.enob:.3f} from the FFT, {full_scale.enob:.3f} from a four-parameter "
                 f"sine fit with its residue referred to the full scale (IEEE 1241); fitted output "
                 f"{full_scale.amplitude_v * 1e3:.1f} mV ({full_scale.level_dbfs:+.3f} dBFS), "
                 f"residue {full_scale.noise_v * 1e3:.3f} mV rms")

    if args.fast_period is not None:
        fast_found, fast_notes = fast_figures(folder, header, netlist, vdd, args.fast_period, blocks, setup, binary)
        found += fast_found
        notes += fast_notes
    else:
        # the model's own transitions, as the agreement bisects them, give its static figures at every corner
        model_values, model_codes = model_transitions(folder, binary, parameters, args.period)
        static = linearity(model_values)
        found += [("dnl_lsb", f"{static.worst_dnl:.4f}"), ("inl_lsb", f"{static.worst_inl:.4f}"),
                  ("bisection_offset_trim", model_codes[0]), ("bisection_tail_trim", model_codes[1])]
        notes += [f"model transition {k + 1:2d}: {value * 1e3:+9.3f} mV, INL {inl:+.3f} LSB"
                  for k, (value, inl) in enumerate(zip(model_values, static.inl))]
        notes.append("model DNL of codes 1 to 14: " + " ".join(f"{value:+.3f}" for value in static.dnl))

    if transistors:
        transistor = transistor_calibration(folder, header, netlist, vdd, args.period)
        transistor_codes = (transistor["offset_trim"], transistor["tail_trim"])
        forced_values, _ = model_transitions(folder, binary, parameters, args.period, forced=transistor_codes,
                                             name="forced")
        error, outside, forced_error, agreement_notes = agreement(
            folder, header, netlist, vdd, args.period, model_values, model_codes, transistor, forced_values)
        found += [("transition_error_lsb", f"{error:.4f}"), ("transitions_outside_bracket", outside),
                  ("forced_transition_error_lsb", f"{forced_error:.4f}"),
                  ("transistor_offset_trim", transistor["offset_trim"]),
                  ("transistor_tail_trim", transistor["tail_trim"]),
                  ("transistor_cal_cycles", transistor["cal_cycles"]),
                  ("transistor_cal_error", transistor["cal_error"])]
        notes += agreement_notes

    # nothing is printed until every figure is known, so a failed run leaves no figures behind
    for name, value in found:
        print(f"{name} = {value}")
    for note in notes:
        print(f"# {note}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
