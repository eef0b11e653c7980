#!/usr/bin/env python3
"""Static linearity of the core after its trim search, each comparator's offset from a clocked fixture."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.errors import MeasureError  # noqa: E402
from measure.linearity import crossing, linearity, offset_and_full_scale, transitions  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402

VCM = 1.15
PERIOD = 8e-9
RESET_OFFSET = 32
RESET_TAIL = 16
OFFSET_BITS = 6
TAIL_BITS = 5
REFERENCE_V = 0.175
# DC sweeps of the core: the whole range for the transitions, narrow ones for the offset before trim and for
# the top transition one tail code up; crossings are interpolated between points, which the smooth DC
# transfer allows at these steps
SWEEP = (-0.22, 0.22, 0.002)
SWEEP_MIDDLE = (-0.06, 0.06, 0.001)
SWEEP_TOP = (0.12, 0.24, 0.001)
BISECTION_ROUNDS = 6
BRACKET_V = 0.02
CLOCK_FALL = 0.3e-9
# each bisection round runs to this long after its last strobe, when the latches have decided
DECISION_WAIT = 3e-9
# A round holds its input for two strobes before the one it decides on, so the latches, the drains and the
# comparator gates are in the state the converter reaches after a few samples of one level. Deciding on the
# first strobe from the operating point read thresholds up to 2.5 mV away at ss, 125 C, 1.62 V with passives
# high, and put the search two tail codes below the calibration there.
SETTLING_STROBES = 2
TAIL_CODES_APART = 3
SLOPE_STEP_V = 0.001
TYPICAL_HOLD_GAIN = 1.04
OFFSET_CODES_APART = 4

# signoff's start-up file turns ngspice's model parameter check off; our decks turn it back on, so a device
# that falls into a broken model bin at some corner (Fatal: Dsub is negative) stops the run
MODEL_CHECK = ["unset ng_nomodcheck"]

ADC = ROOT / "circuits" / "comtaf_adc.spice"
LEAF_FILES = {"comtaf_th": "comtaf_th.spice", "comtaf_core": "comtaf_core.spice",
              "comtaf_clock_gen": "comtaf_clock_gen.spice", "comtaf_comparator": "comtaf_comparator.spice"}

# comparator k reads (inp, inn)
INPUTS = [(f"tn{7 - k}", "dp") for k in range(7)] + [("dn", "dp")] + [("dn", f"tp{k - 7}") for k in range(8, 15)]


class BenchError(RuntimeError):
    pass


def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                            check=False, timeout=1800)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error|^Fatal|simulation interrupted|no such vector|could not find",
                                           result.stdout + result.stderr, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice failed on {name}.sp, see {folder / (name + '.log')}")
    return result.stdout


def bits(code, count):
    return [(code >> bit) & 1 for bit in range(count)]


# Netlists

def spice_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    joined = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.split(" $ ")[0].rstrip())
    return joined


def leaf_includes(netlist):
    """The project's own schematics of the leaf cells that the netlist under test does not hold."""
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", Path(netlist).read_text(), re.IGNORECASE | re.MULTILINE))
    return [f".include {ROOT / 'circuits' / name}" for cell, name in LEAF_FILES.items() if cell not in defined]


def adc_body():
    """The top level's ports and body lines, with every comparator input moved onto a node of its own."""
    lines = spice_lines(ADC)
    starts = [i for i, line in enumerate(lines) if re.match(r"\.subckt\s+comtaf_adc\s", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise BenchError(f"{ADC} holds no single comtaf_adc")
    end = next((i for i in range(starts[0], len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise BenchError(f"{ADC} never ends comtaf_adc")
    ports = lines[starts[0]].split()[2:]
    body, seen = [], set()
    for line in lines[starts[0] + 1:end]:
        words = line.split()
        match = re.fullmatch(r"xcmp(\d+)", words[0], re.IGNORECASE)
        if not match:
            if not words[0].startswith("."):
                body.append(line)
            continue

        # comparator inputs reach their nodes through two sources of half the fixture's shift each
        k = int(match.group(1))
        inp, inn = words[1], words[2]
        if (inp, inn) != INPUTS[k]:
            raise BenchError(f"comparator {k} reads {inp}, {inn} in {ADC}, where the bench expects {INPUTS[k]}")
        seen.add(k)
        body += [" ".join([words[0], f"shifted{k}_p", f"shifted{k}_n", *words[3:]]),
                 f"vshiftp{k} shifted{k}_p {inp} dc 0", f"vshiftn{k} {inn} shifted{k}_n dc 0"]
    if seen != set(range(15)):
        raise BenchError(f"{ADC} holds comparators {sorted(seen)}, not 0 to 14")

    # Mismatch is drawn device by device in the order the netlist expands, so the core goes first, as in the
    # search's deck, and both decks of a mismatch sample then hold the same core
    cores = [line for line in body if line.split()[0].lower() == "xcore"]
    if len(cores) != 1:
        raise BenchError(f"{ADC} holds {len(cores)} instances named xcore, where the bench expects one")
    return ports, cores + [line for line in body if line not in cores]


def strobe_edge(period):
    """The fixture's first rising clock edge, which strobes the sample held at CLOCK_FALL."""
    return CLOCK_FALL + period / 2


def fixture(header, netlist, vdd, offset_code, tail_code, stimulus, short, period=PERIOD):
    """The whole converter without its logic, flattened, its trims held by sources.

    stimulus and short are source values for the differential input and the calibration short, both
    switched off by setting vmode to 0. The clock
    starts high, so the operating point has the track-and-hold tracking and the latches in reset; it falls
    at once and rises after the preamplifier has settled, so the first strobe decides on a held DC input
    exactly as every strobe does in steady state.
    """
    ports, body = adc_body()
    lines = [f".include {header}", f".include {netlist}", *leaf_includes(netlist), f".param vdd={vdd}",
             *body, "vvss vss 0 0", "vdd vdd 0 {vdd}", "ibias vdd ibias 25u", "ribias vdd ibias 10meg",
             f"vclk clk_source 0 pulse({{vdd}} 0 {CLOCK_FALL} 100p 100p {period / 2 - 100e-12:.4e} {period})",
             "rclk clk_source clk 50", f"vvcm vcm_source 0 {VCM}", "rvcm vcm_source vcm 50",
             f"vstimulus stimulus 0 {stimulus}", f"vshortmode shortmode 0 {short}", "vmode mode 0 1",
             "bstim stim 0 v = v(mode) * v(stimulus)",
             f"bp vinp_source 0 v = {VCM} + v(stim) / 2", f"bn vinn_source 0 v = {VCM} - v(stim) / 2",
             "rp vinp_source vinp 50", "rn vinn_source vinn 50", "cp vinp 0 1p", "cn vinn 0 1p",
             "bshort cal_short 0 v = v(mode) * v(shortmode)", f"vdone cal_done 0 {vdd}"]
    for name, code, count in (("off", offset_code, OFFSET_BITS), ("tail", tail_code, TAIL_BITS)):
        for bit, value in enumerate(bits(code, count)):
            if f"{name}{bit}" not in ports:
                raise BenchError(f"comtaf_adc has no port {name}{bit}")
            lines.append(f"v{name}{bit} {name}{bit} 0 {vdd * value}")
    return lines


# Track-and-hold: gain and pedestal, clocked, with the converter as its load

def hold_lines(vdd, period):
    """Four samples in one run: the calibration short, 0 mV, and +175 mV twice at the input.

    The second +175 mV sample is taken with the latches' previous decisions at the same level, as in the
    gain search. Each input changes just after a clock edge, while the track-and-hold is still holding,
    and is tracked after the next strobe. Sample k is held at the falling edge CLOCK_FALL + k periods
    and strobed after the following rising edge.
    """
    strobe = strobe_edge(period)
    change = strobe + 0.1e-9 + period
    points = ["0 0", f"{change - 0.05e-9:.4e} 0", f"{change:.4e} {REFERENCE_V:.4f}"]
    short = f"pwl(0 {vdd} {strobe + 0.05e-9:.4e} {vdd} {strobe + 0.1e-9:.4e} 0)"
    return "pwl(" + " ".join(points) + ")", short


HOLD_SAMPLES = {"short": 0, "zero": 1, "top": 3}


def hold_control(vdd, period):
    strobe = strobe_edge(period)
    lines = [f"tran 1n {strobe + 3 * period + 2.5e-9:.4e}", "let held = v(hp) - v(hn)"]
    for sample in HOLD_SAMPLES.values():
        lines += [f"meas tran strobe{sample} when v(clk_latch)={vdd / 2} rise=1 "
                  f"from={strobe + sample * period - 0.1e-9:.4e}",
                  f"meas tran held{sample} find held at=$&strobe{sample}",
                  f"echo \"held {sample} $&held{sample}\""]
    return lines + ["destroy all"]


def hold_figures(text):
    held = {int(m.group(1)): float(m.group(2)) for m in re.finditer(r"^held (\d) (\S+)$", text, re.MULTILINE)}
    if sorted(held) != sorted(HOLD_SAMPLES.values()):
        raise BenchError("the track-and-hold run printed no held value at some strobe")
    gain = (held[HOLD_SAMPLES["top"]] - held[HOLD_SAMPLES["zero"]]) / REFERENCE_V
    if not 0.8 < gain < 1.2:
        raise BenchError(f"track-and-hold gain {gain:.4f} is implausible")
    return gain, held[HOLD_SAMPLES["zero"]], held[HOLD_SAMPLES["short"]]


# Comparator thresholds: the clocked fixture, each comparator's input shifted until it flips

def comparator_deck(header, netlist, vdd, offset_code, tail_code, centres, period):
    stimulus, short = hold_lines(vdd, period)
    lines = ["comtaf linearity: track-and-hold samples and comparator thresholds in the clocked converter"]
    lines += fixture(header, netlist, vdd, offset_code, tail_code, stimulus, short, period)
    lines += [".control", "set num_threads=1", *MODEL_CHECK, "save v(hp) v(hn) v(clk_latch) "
              + " ".join(f"v(therm{k})" for k in range(15))]
    lines += hold_control(vdd, period)
    lines += ["alter vmode dc = 0"]
    for k in range(15):
        lines += [f"let low{k} = {-BRACKET_V}", f"let high{k} = {BRACKET_V}"]
    lines += ["let round = 0", f"while round lt {BISECTION_ROUNDS}"]

    # the shift sets the comparator's input to the core's DC differential at zero input plus the trial
    for k in range(15):
        lines += [f"let half{k} = ({-centres[k]:.7e} + (low{k} + high{k}) / 2) / 2",
                  f"alter vshiftp{k} dc = $&half{k}", f"alter vshiftn{k} dc = $&half{k}"]

    # results go into shell variables, because destroy takes the transient's vectors with it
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


def comparator_thresholds(text):
    values = [None] * 15
    for match in re.finditer(r"^comparator (\d+) (\S+)$", text, re.MULTILINE):
        values[int(match.group(1))] = float(match.group(2))
    if any(value is None for value in values):
        raise BenchError("a comparator threshold is missing")
    if any(abs(value) > 0.98 * BRACKET_V for value in values):
        raise BenchError("a comparator threshold lies outside the bisection bracket")
    return values


# Core alone: the logic's searches by DC operating points, then the sweeps

def core_fixture(header, netlist, vdd):
    lines = [f".include {header}", f".include {netlist}", f".param vdd={vdd}",
             "xc hp hn ib dp dn tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn1 tn2 tn3 tn4 tn5 tn6 tn7",
             "+ " + " ".join(f"o{b}" for b in reversed(range(OFFSET_BITS))) + " "
             + " ".join(f"ob{b}" for b in reversed(range(OFFSET_BITS))),
             "+ " + " ".join(f"t{b}" for b in reversed(range(TAIL_BITS))) + " "
             + " ".join(f"tb{b}" for b in reversed(range(TAIL_BITS))) + " centre vdd 0 comtaf_core",
             "vcentre centre 0 0", "vdd vdd 0 {vdd}", "ib vdd ib 25u", "rib vdd ib 10meg", f"vcm cm 0 {VCM}",
             "ep cmp cm vin 0 0.5", "en cmn cm vin 0 -0.5", "rp cmp hp 50", "rn cmn hn 50", "vin vin 0 0"]
    for name, count in (("o", OFFSET_BITS), ("t", TAIL_BITS)):
        for bit in range(count):
            lines.append(f"v{name}{bit} {name}{bit} 0 0")
            lines.append(f"v{name}b{bit} {name}b{bit} 0 {{vdd}}")
    return lines


def set_code(name, variable, count, vdd):
    """Control lines that put the value of a control variable on a DAC's bit sources."""
    lines = []
    for bit in range(count - 1, -1, -1):
        lines += [f"let bitvalue = floor({variable} / {2 ** bit}) - 2 * floor({variable} / {2 ** (bit + 1)})",
                  f"let high = bitvalue * {vdd}", f"let low = (1 - bitvalue) * {vdd}",
                  f"alter v{name}{bit} dc = $&high", f"alter v{name}b{bit} dc = $&low"]
    return lines


def code_lines(vdd):
    """Control lines that put the control variables ocode and tcode on both DACs' bit sources."""
    return [*set_code("o", "ocode", OFFSET_BITS, vdd), *set_code("t", "tcode", TAIL_BITS, vdd)]


def search_deck(header, netlist, vdd, thresholds, gain, held_zero, held_short, sweeps=True):
    """The logic's searches on the core's DC operating points, the held inputs scaled as the T/H scales them."""
    lines = ["comtaf linearity: trim search and DC sweeps"]
    lines += core_fixture(header, netlist, vdd)
    lines += [".control", "set num_threads=1", *MODEL_CHECK, "set wr_singlescale", "set wr_vecnames",
              f"let ocode = {RESET_OFFSET}", f"let tcode = {RESET_TAIL}"]

    # each decision goes into a shell variable, because destroy takes the operating point's vectors with it
    def decide(bit, inp, inn):
        return [f"let decision = v({inp}) - v({inn})", "set decided = 0",
                f"if decision gt {thresholds[bit]:.7e}", "set decided = 1", "end", "destroy all"]

    def sweep(name, span=SWEEP):
        return [*code_lines(vdd), f"dc vin {span[0]} {span[1]} {span[2]}",
                *[f"let d{k} = v({inp}) - v({inn})" for k, (inp, inn) in enumerate(INPUTS)],
                f"wrdata {name}.txt " + " ".join(f"d{k}" for k in range(15)), "destroy all"]

    # offset before trim
    if sweeps:
        lines += sweep("before", SWEEP_MIDDLE)

    # offset search, inputs shorted
    lines += [f"alter vin dc = {held_short:.7e}", "let ocode = 0", f"let trial = {2 ** (OFFSET_BITS - 1)}",
              "while trial ge 1", "let ocode = ocode + trial", *code_lines(vdd), "op",
              *decide(7, "dn", "dp"), "if $decided eq 1", "let ocode = ocode - trial", "end",
              "let trial = trial / 2", "end", "let first_offset = ocode"]

    # gain search, the reference at the input
    lines += [f"alter vin dc = {gain * REFERENCE_V + held_zero:.7e}", "let tcode = 0",
              f"let trial = {2 ** (TAIL_BITS - 1)}", "while trial ge 1", "let tcode = tcode + trial", *code_lines(vdd),
              "op", *decide(14, "dn", "tp7"), "if $decided eq 0", "let tcode = tcode - trial", "end",
              "let trial = trial / 2", "end"]

    # touch-up in a window of eight codes from four below the first result
    top = 2 ** OFFSET_BITS - 8
    lines += [f"alter vin dc = {held_short:.7e}", "let base = ocode - 4", "if ocode lt 4", "let base = 0", "end",
              f"if ocode gt {top + 4}", f"let base = {top}", "end", "let fine = 0", "let trial = 4",
              "while trial ge 1", "let fine = fine + trial", "let ocode = base + fine", *code_lines(vdd), "op",
              *decide(7, "dn", "dp"), "if $decided eq 1", "let fine = fine - trial", "end",
              "let trial = trial / 2", "end", "let ocode = base + fine"]

    # half steps on, as once calibration is done
    lines += [f"alter vcentre dc = {vdd}"]
    if sweeps:
        lines += sweep("final")
    lines += ["echo \"codes $&first_offset $&ocode $&tcode\""]

    # the core's own DC differential at each comparator at zero input and its slope there, from which the
    # fixture's thresholds are referred to the held zero
    for name, value in (("centre", 0.0), ("above", SLOPE_STEP_V), ("below", -SLOPE_STEP_V)):
        lines += [*code_lines(vdd), f"alter vin dc = {value}", "op"]
        lines += [f"let {name}{k} = v({inp}) - v({inn})" for k, (inp, inn) in enumerate(INPUTS)]
        lines += [f"echo \"{name} {k} $&{name}{k}\"" for k in range(15)]
        lines += ["destroy all"]

    # top transition one tail code up, for the trim's step
    lines += ["let tcode = tcode + 1", f"if tcode gt {2 ** TAIL_BITS - 1}", f"let tcode = {2 ** TAIL_BITS - 1}", "end"]
    if sweeps:
        lines += sweep("next_tail", SWEEP_TOP)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def search_results(text):
    match = re.search(r"^codes (\S+) (\S+) (\S+)$", text, re.MULTILINE)
    if not match:
        raise BenchError("the search printed no codes")
    values = {}
    for found in re.finditer(r"^(centre|above|below) (\d+) (\S+)$", text, re.MULTILINE):
        values[found.group(1), int(found.group(2))] = float(found.group(3))
    if len(values) != 45:
        raise BenchError("the search printed no DC differential for some comparator")
    centres = [values["centre", k] for k in range(15)]
    slopes = [(values["above", k] - values["below", k]) / (2 * SLOPE_STEP_V) for k in range(15)]
    first_offset, offset_code, tail_code = (int(round(float(value))) for value in match.groups())
    return first_offset, offset_code, tail_code, centres, slopes


# Bisections of the clocked converter's transitions print each final bracket

def printed_brackets(text):
    found = {}
    for match in re.finditer(r"^transition (\d+) (\S+) (\S+)$", text, re.MULTILINE):
        found[int(match.group(1))] = (float(match.group(2)), float(match.group(3)))
    if sorted(found) != list(range(15)):
        raise BenchError("the bisection printed no bracket for some transition")
    return np.array([found[k][0] for k in range(15)]), np.array([found[k][1] for k in range(15)])


def transitions_from(path, thresholds, gain, held_zero):
    """Input-referred transitions: where each comparator's DC differential meets its threshold."""
    wave = read_wrdata(path, 15, single_scale=True)
    shifted = wave.values - np.asarray(thresholds)[:, None]
    return (transitions(wave.scale, shifted) - held_zero) / gain


def transition_from(path, k, thresholds, gain, held_zero):
    """One comparator's input-referred transition from a narrow sweep."""
    wave = read_wrdata(path, 15, single_scale=True)
    found = crossing(wave.scale, wave.values[k] - thresholds[k], name=f"comparator {k}")
    return (found - held_zero) / gain


@dataclass(frozen=True)
class TrimSearch:
    """The trim search's codes and the clocked fixture's figures at them."""
    offset_code: int
    first_offset: int
    tail_code: int
    fixture_codes: tuple
    gain: float
    held_zero: float
    held_short: float
    thresholds: list


def trim_search(folder, header, netlist, vdd, period=PERIOD, sweeps=True):
    """The logic's searches on the core, each comparator's threshold from the clocked fixture.

    A first search with ideal comparators and the track-and-hold's typical gain gives the codes the
    fixture runs at; the thresholds move by less than the bisection's step over three tail codes. The
    fixture then gives the track-and-hold's samples and the comparator thresholds at those codes, and the
    search runs again; once more if the codes moved far.
    """
    text = run(folder, "search0", search_deck(header, netlist, vdd, [0.0] * 15, TYPICAL_HOLD_GAIN, 0.0, 0.0,
                                              sweeps=False))
    _, offset_code, tail_code, centres, slopes = search_results(text)
    fixture_codes = []
    for attempt in range(2):
        fixture_codes.append((offset_code, tail_code))
        text = run(folder, f"fixture{attempt}",
                   comparator_deck(header, netlist, vdd, offset_code, tail_code, centres, period))
        gain, held_zero, held_short = hold_figures(text)
        thresholds = [value + slope * held_zero for value, slope in zip(comparator_thresholds(text), slopes)]
        text = run(folder, f"search{attempt + 1}",
                   search_deck(header, netlist, vdd, thresholds, gain, held_zero, held_short, sweeps))
        first_offset, next_offset, next_tail, centres, slopes = search_results(text)
        moved = (abs(next_tail - tail_code) > TAIL_CODES_APART or abs(next_offset - offset_code) > OFFSET_CODES_APART)
        offset_code, tail_code = next_offset, next_tail
        if not moved:
            return TrimSearch(offset_code, first_offset, tail_code, tuple(fixture_codes), gain, held_zero,
                              held_short, thresholds)
    raise BenchError(f"the trim codes kept moving between fixture runs: {fixture_codes}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    found = trim_search(folder, header, netlist, vdd)
    thresholds, gain, held_zero = found.thresholds, found.gain, found.held_zero

    before = transition_from(folder / "before.txt", 7, thresholds, gain, held_zero)
    final = transitions_from(folder / "final.txt", thresholds, gain, held_zero)
    next_tail = transition_from(folder / "next_tail.txt", 14, thresholds, gain, held_zero)
    result = linearity(final)
    offset_mv, fs_error = offset_and_full_scale(final)

    print(f"dnl_lsb = {result.worst_dnl:.4f}")
    print(f"inl_lsb = {result.worst_inl:.4f}")
    print(f"offset_mv = {offset_mv:.4f}")
    print(f"offset_before_mv = {before * 1e3:.4f}")
    print(f"offset_trim = {found.offset_code}")
    print(f"first_offset_trim = {found.first_offset}")
    print(f"tail_trim = {found.tail_code}")
    print(f"fixture_offset_trim = {found.fixture_codes[-1][0]}")
    print(f"fixture_tail_trim = {found.fixture_codes[-1][1]}")
    print(f"t14_mv = {final[14] * 1e3:.4f}")
    print(f"fs_error_lsb = {fs_error:.4f}")
    print(f"t14_next_tail_mv = {next_tail * 1e3:.4f}")
    print(f"hold_gain = {gain:.5f}")
    print(f"held_zero_mv = {held_zero * 1e3:.4f}")
    print(f"held_short_mv = {found.held_short * 1e3:.4f}")
    print(f"worst_comparator_threshold_mv = {max(abs(value) for value in thresholds) * 1e3:.4f}")
    for k in range(15):
        print(f"# transition {k} {final[k] * 1e3:+9.4f} mV, comparator threshold {thresholds[k] * 1e3:+.4f} mV")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)
