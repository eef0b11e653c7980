#!/usr/bin/env python3
"""Static linearity of the core after the trim search, with each comparator's offset from its own bench.

Three ngspice runs share the sample's header: the core at its reset codes (comparator input levels), the 15
comparators bisected at those levels and source impedances, and the core again for the logic's trim search
and the final DC sweep. The transitions are where each comparator's input differential equals its offset.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.errors import MeasureError  # noqa: E402
from measure.linearity import linearity, offset_and_full_scale, transitions  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402

VCM = 1.15
RL_OHM = 860.0
RESET_CODE = 16
SWEEP = (-0.25, 0.25, 0.00025)
BISECTION_ROUNDS = 11
BRACKET_V = 0.03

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
    if result.returncode != 0 or re.search(r"^Error|simulation interrupted|no such vector", result.stdout,
                                           re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice failed on {name}.sp, see {folder / (name + '.log')}")
    return result.stdout


def tap_fractions(netlist_text):
    match = re.search(r"\.subckt comtaf_tap_string .*? " + " ".join(rf"a{j}=(\S+)" for j in range(1, 8)),
                      netlist_text)
    if not match:
        raise BenchError("no tap fractions in the netlist")
    return [float(value) for value in match.groups()]


def core_fixture(header, netlist, vdd):
    lines = [f".include {header}", f".include {netlist}", f".param vdd={vdd}",
             "xc hp hn ib dp dn tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn1 tn2 tn3 tn4 tn5 tn6 tn7",
             "+ o4 o3 o2 o1 o0 ob4 ob3 ob2 ob1 ob0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 centre vdd 0 comtaf_core",
             "vcentre centre 0 0",
             "vdd vdd 0 {vdd}", "ib vdd ib 25u", "rib vdd ib 10meg", f"vcm cm 0 {VCM}",
             "ep cmp cm vin 0 0.5", "en cmn cm vin 0 -0.5", "rp cmp hp 50", "rn cmn hn 50", "vin vin 0 0"]
    for name in ("o", "t"):
        for bit in range(5):
            lines.append(f"v{name}{bit} {name}{bit} 0 0")
            lines.append(f"v{name}b{bit} {name}b{bit} 0 {{vdd}}")
    return lines


def set_code(name, variable, vdd):
    """Control lines that put the value of a control variable on a DAC's bit sources."""
    lines = []
    for bit in range(4, -1, -1):
        lines += [f"let bitvalue = floor({variable} / {2 ** bit}) - 2 * floor({variable} / {2 ** (bit + 1)})",
                  f"let high = bitvalue * {vdd}", f"let low = (1 - bitvalue) * {vdd}",
                  f"alter v{name}{bit} dc = $&high", f"alter v{name}b{bit} dc = $&low"]
    return lines


def levels_deck(header, netlist, vdd):
    lines = ["comtaf linearity: comparator input levels at the reset codes"]
    lines += core_fixture(header, netlist, vdd)
    lines += [".control", "set num_threads=1", f"let ocode = {RESET_CODE}", f"let tcode = {RESET_CODE}"]
    lines += set_code("o", "ocode", vdd) + set_code("t", "tcode", vdd)
    lines += [f"dc vin {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}", "set wr_singlescale", "set wr_vecnames"]
    vectors = []
    for k, (inp, inn) in enumerate(INPUTS):
        lines.append(f"let d{k} = v({inp}) - v({inn})")
        lines.append(f"let c{k} = v({inp})")
        vectors += [f"d{k}", f"c{k}"]
    lines += ["wrdata levels.txt " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def comparator_deck(header, netlist, vdd, levels, impedances):
    lines = ["comtaf linearity: 15 comparator offsets by bisection", f".include {header}", f".include {netlist}",
             f".param vdd={vdd}", "vdd vdd 0 {vdd}", "vclock vdd_clock 0 {vdd}",
             "vlatch latch_source 0 pulse(0 {vdd} 2n 0.1n 0.1n 3.9n 8n)",
             "vsample sample_source 0 pulse(0 {vdd} 1.9n 0.1n 0.1n 4.15n 8n)",
             "rlatch latch_source latch_in 50", "rsample sample_source sample_in 50",
             "xlatch1 latch_in 0 0 vdd_clock vdd_clock latch_mid sky130_fd_sc_hd__buf_2",
             "xlatch2 latch_mid 0 0 vdd_clock vdd_clock clk_latch sky130_fd_sc_hd__buf_8",
             "xsample1 sample_in 0 0 vdd_clock vdd_clock sample_mid sky130_fd_sc_hd__buf_2",
             "xsample2 sample_mid 0 0 vdd_clock vdd_clock clk_sample sky130_fd_sc_hd__buf_8"]
    for k in range(15):
        (rinp, rinn), common = impedances[k], levels[k]
        lines += [f"vcm{k} cm{k} 0 {common:.6f}", f"vtp{k} sp{k} cm{k} dc 0", f"vtn{k} cm{k} sn{k} dc 0",
                  f"rinp{k} sp{k} inp{k} {rinp:.1f}", f"rinn{k} sn{k} inn{k} {rinn:.1f}",
                  f"xdut{k} inp{k} inn{k} clk_sample clk_latch q{k} vdd 0 comtaf_comparator",
                  f"xload{k} q{k} 0 0 vdd_clock vdd_clock qload{k} sky130_fd_sc_hd__buf_1",
                  f".ic v(q{k})=0"]
    lines += [".control", "set num_threads=1"]
    for k in range(15):
        lines += [f"let low{k} = {-BRACKET_V}", f"let high{k} = {BRACKET_V}"]
    lines += ["let round = 0", f"while round lt {BISECTION_ROUNDS}"]
    for k in range(15):
        lines += [f"let half{k} = (low{k} + high{k}) / 4", f"alter vtp{k} dc = $&half{k}",
                  f"alter vtn{k} dc = $&half{k}"]
    # results go into shell variables, because destroy takes the transient's vectors with it
    lines += ["tran 20p 5n"]
    for k in range(15):
        lines += [f"let qend{k} = v(q{k})[length(v(q{k})) - 1]", f"set decided{k} = 0",
                  f"if qend{k} gt {vdd / 2}", f"set decided{k} = 1", "end"]
    lines += ["destroy all"]
    for k in range(15):
        lines += [f"if $decided{k} eq 1", f"let high{k} = (low{k} + high{k}) / 2", "else",
                  f"let low{k} = (low{k} + high{k}) / 2", "end"]
    lines += ["let round = round + 1", "end"]
    for k in range(15):
        lines += [f"let offset{k} = (low{k} + high{k}) / 2", f"echo \"comparator {k} $&offset{k}\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def search_deck(header, netlist, vdd, offsets):
    """The logic's searches, decided by DC operating points, then the sweeps."""
    lines = ["comtaf linearity: trim search and DC sweeps"]
    lines += core_fixture(header, netlist, vdd)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"let ocode = {RESET_CODE}", f"let tcode = {RESET_CODE}"]

    # each decision goes into a shell variable, because destroy takes the operating point's vectors with it
    def decide(bit, inp, inn):
        return [f"let decision = v({inp}) - v({inn})", "set decided = 0",
                f"if decision gt {offsets[bit]:.7e}", "set decided = 1", "end", "destroy all"]

    def codes():
        return [*set_code("o", "ocode", vdd), *set_code("t", "tcode", vdd)]

    def sweep(name):
        return [*codes(),
                f"dc vin {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}",
                *[f"let d{k} = v({inp}) - v({inn})" for k, (inp, inn) in enumerate(INPUTS)],
                f"wrdata {name}.txt " + " ".join(f"d{k}" for k in range(15)), "destroy all"]

    # offset before trim
    lines += sweep("before")

    # offset search, inputs shorted
    lines += ["alter vin dc = 0", "let ocode = 0", "let trial = 16", "while trial ge 1",
              "let ocode = ocode + trial", *codes(), "op",
              *decide(7, "dn", "dp"), "if $decided eq 1", "let ocode = ocode - trial", "end",
              "let trial = trial / 2", "end", "let first_offset = ocode"]
    lines += sweep("after_offset")

    # gain search, +175 mV at the input
    lines += ["alter vin dc = 0.175", "let tcode = 0", "let trial = 16", "while trial ge 1",
              "let tcode = tcode + trial", *codes(), "op",
              *decide(14, "dn", "tp7"), "if $decided eq 0", "let tcode = tcode - trial", "end",
              "let trial = trial / 2", "end"]
    lines += sweep("after_gain")

    # touch-up in a window of eight codes from four below the first result
    lines += ["alter vin dc = 0", "let base = ocode - 4", "if ocode lt 4", "let base = 0", "end",
              "if ocode gt 28", "let base = 24", "end", "let fine = 0", "let trial = 4", "while trial ge 1",
              "let fine = fine + trial", "let ocode = base + fine", *codes(),
              "op", *decide(7, "dn", "dp"), "if $decided eq 1", "let fine = fine - trial", "end",
              "let trial = trial / 2", "end", "let ocode = base + fine"]
    lines += sweep("after_touch_up")

    # half steps on, as once calibration is done
    lines += [f"alter vcentre dc = {vdd}"]
    lines += sweep("final")
    lines += ["echo \"codes $&first_offset $&ocode $&tcode\""]

    # top transition one tail code up, for the trim's step
    lines += ["let tcode = tcode + 1", "if tcode gt 31", "let tcode = 31", "end"]
    lines += sweep("next_tail")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def transitions_from(path, offsets):
    wave = read_wrdata(path, 15, single_scale=True)
    shifted = wave.values - np.asarray(offsets)[:, None]
    return transitions(wave.scale, shifted)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    fractions = tap_fractions(Path(netlist).read_text())

    # comparator input levels at their transitions
    run(folder, "levels", levels_deck(header, netlist, vdd))
    wave = read_wrdata(folder / "levels.txt", 30, single_scale=True)
    crossings = transitions(wave.scale, wave.values[0::2])
    levels, impedances = [], []
    for k, (inp, inn) in enumerate(INPUTS):
        levels.append(float(np.interp(crossings[k], wave.scale, wave.values[2 * k + 1])))
        impedance = [RL_OHM if name.startswith("d") else fractions[int(name[2:]) - 1] * RL_OHM
                     for name in (inp, inn)]
        impedances.append(impedance)

    # comparator offsets
    text = run(folder, "comparators", comparator_deck(header, netlist, vdd, levels, impedances))
    offsets = [None] * 15
    for match in re.finditer(r"^comparator (\d+) (\S+)$", text, re.MULTILINE):
        offsets[int(match.group(1))] = float(match.group(2))
    if any(value is None for value in offsets):
        raise BenchError("a comparator offset is missing")
    if any(abs(value) > 0.98 * BRACKET_V for value in offsets):
        raise BenchError("a comparator offset lies outside the bisection bracket")

    # searches and sweeps
    text = run(folder, "search", search_deck(header, netlist, vdd, offsets))
    match = re.search(r"^codes (\S+) (\S+) (\S+)$", text, re.MULTILINE)
    if not match:
        raise BenchError("the search printed no codes")
    first_offset, offset_code, tail_code = (int(round(float(value))) for value in match.groups())

    before = transitions_from(folder / "before.txt", offsets)
    after_offset = transitions_from(folder / "after_offset.txt", offsets)
    after_gain = transitions_from(folder / "after_gain.txt", offsets)
    after_touch_up = transitions_from(folder / "after_touch_up.txt", offsets)
    final = transitions_from(folder / "final.txt", offsets)
    next_tail = transitions_from(folder / "next_tail.txt", offsets)
    result = linearity(final)
    offset_mv, _ = offset_and_full_scale(final)

    print(f"dnl_lsb = {result.worst_dnl:.4f}")
    print(f"inl_lsb = {result.worst_inl:.4f}")
    print(f"offset_mv = {offset_mv:.4f}")
    print(f"offset_before_mv = {before[7] * 1e3:.4f}")
    print(f"offset_after_offset_search_mv = {after_offset[7] * 1e3:.4f}")
    print(f"offset_after_gain_search_mv = {after_gain[7] * 1e3:.4f}")
    print(f"offset_after_touch_up_mv = {after_touch_up[7] * 1e3:.4f}")
    print(f"offset_trim = {offset_code}")
    print(f"first_offset_trim = {first_offset}")
    print(f"tail_trim = {tail_code}")
    print(f"t14_mv = {final[14] * 1e3:.4f}")
    print(f"fs_error_lsb = {(final[14] - 0.175) / 0.025:.4f}")
    print(f"t14_next_tail_mv = {next_tail[14] * 1e3:.4f}")
    print(f"worst_comparator_offset_mv = {max(abs(value) for value in offsets) * 1e3:.4f}")
    for k in range(15):
        print(f"# transition {k} {final[k] * 1e3:+9.4f} mV, comparator offset {offsets[k] * 1e3:+.4f} mV")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)
