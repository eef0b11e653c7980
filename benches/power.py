#!/usr/bin/env python3
"""Supply power of the converter and its synthesised logic on the sine stimulus at 125 MS/s."""

import argparse
import os
import re
import resource
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.errors import MeasureError  # noqa: E402
from measure.power import average_power  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402
from measure.waveform import rising_edges, word  # noqa: E402

SINE_DECK = ROOT / "benches" / "sine.sp"
SIGNOFF_CONFIG = ROOT / "signoff" / "comtaf.toml"
LOGIC_RTL = ROOT / "rtl" / "comtaf_logic.sv"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
DONT_USE = ["sky130_fd_sc_hd__lpflow_*", "sky130_fd_sc_hd__probe*"]
ADC_KIT_CELLS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1"]
EDGE_S = 100e-12
EDGE_GRID_S = 50e-12

THERM = [f"therm{k}" for k in range(15)]
CODE = [f"code{b}" for b in range(4)]
TRIMS = [f"off{b}" for b in range(5)] + [f"tail{b}" for b in range(5)]
CONVERTER_SIGNALS = ["supply", "ibias_branch", "clk", "rst_n", *THERM, *CODE, *TRIMS, "cal_done"]
LOGIC_SIGNALS = ["supply", *CODE, *TRIMS, "cal_done"]
LOGIC_INPUTS = ["clk", "rst_n", *THERM]
LOGIC_OUTPUTS = [*CODE, *TRIMS, "cal_short", "cal_ref", "cal_done", "cal_error"]
PORT_NODES = {"therm": "therm", "code": "code", "offset_trim": "off", "tail_trim": "tail"}
LATENCY_CYCLES = 2


class BenchError(RuntimeError):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise BenchError(f"cannot read {text!r} as a number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def sine_record():
    """Clock period, first strobe and sample count of the sine bench's record, from its post command."""
    config = tomllib.loads(SIGNOFF_CONFIG.read_text())
    benches = [bench for bench in config.get("bench", []) if bench.get("name") == "sine"]
    if len(benches) != 1 or "post" not in benches[0]:
        raise BenchError(f"{SIGNOFF_CONFIG} has no single sine bench with a post command")
    parser = argparse.ArgumentParser(add_help=False)
    for option in ("--period", "--first", "--count"):
        parser.add_argument(option, required=True)
    known, _ = parser.parse_known_args(shlex.split(benches[0]["post"]))
    return float(known.period), int(known.first), int(known.count)


def run(folder, name, text):
    """One ngspice run in folder; returns its output and the CPU seconds it took."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, check=False)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error|simulation interrupted|no such vector|aborted|"
                                           r"cannot open|could not find", result.stdout + result.stderr,
                                           re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice failed on {name}.sp, see {folder / (name + '.log')}")
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return result.stdout, seconds


def write_spiceinit(folder):
    # the settings signoff gives its own decks, so this run matches the sine bench
    folder.joinpath(".spiceinit").write_text("\n".join([
        "set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa",
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )", ""]))


def inline(path):
    """Deck lines with every .include expanded, relative paths from the project root and $ROOT replaced."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*\.include\s+\"?([^\"\s]+)\"?\s*", line, re.IGNORECASE)
        if match:
            target = Path(match.group(1).replace("$ROOT", str(ROOT)))
            target = target if target.is_absolute() else ROOT / target
            if not target.is_file():
                raise BenchError(f"{path} includes {target}, which is missing")
            lines += [f"* from {target.relative_to(ROOT) if target.is_relative_to(ROOT) else target}",
                      *inline(target)]
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def defined_cells(text):
    return set(re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE))


def includes_kit(header_text):
    return any(Path(name).name == Path(KIT_SPICE).name
               for name in re.findall(r"^\s*\.include\s+\"?([^\"\s]+)", header_text, re.IGNORECASE | re.MULTILINE))


def kit_include(header, cells_elsewhere, needed):
    """The kit's cell netlists, unless the header already brings them or the netlist holds every needed cell."""
    if includes_kit(Path(header).read_text()) or set(needed) <= cells_elsewhere:
        return []
    path = Path(os.environ["PDK_ROOT"]) / KIT_SPICE
    if not path.is_file():
        raise BenchError(f"no kit cell netlists at {path}")
    return [f".include {path}"]


# converter run

def converter_deck(header, netlist, stop_override):
    lines = inline(SINE_DECK)
    title, body = lines[0], lines[1:]

    # drop the sine deck's own control block and keep its transient
    start = next((i for i, line in enumerate(body) if line.strip().lower() == ".control"), None)
    end = next((i for i, line in enumerate(body) if line.strip().lower() == ".endc"), None)
    if start is None or end is None or end < start:
        raise BenchError(f"{SINE_DECK} has no .control block")
    transient = [line for line in body[start:end] if re.match(r"\s*tran\s", line, re.IGNORECASE)]
    if len(transient) != 1:
        raise BenchError(f"{SINE_DECK} holds {len(transient)} tran lines, not one")
    words = transient[0].split()
    if len(words) != 3:
        raise BenchError(f"cannot read the transient {transient[0]!r}")
    step, stop = words[1], (stop_override or words[2])
    body = [line for line in body[:start] + body[end + 1:] if line.strip().lower() != ".end"]

    # the d_cosim library must exist, because d_cosim only warns and runs on with its outputs at 0
    models = [re.search(r'simulation\s*=\s*"([^"]+)"', line) for line in body if "d_cosim" in line.lower()]
    libraries = [match.group(1) for match in models if match]
    if not libraries:
        raise BenchError(f"{SINE_DECK} names no d_cosim library")
    for library in libraries:
        if not Path(library).is_file():
            raise BenchError(f"d_cosim library {library} is missing, run make cosim")

    netlist_text = Path(netlist).read_text()
    deck = [f"comtaf power: converter run of {title.strip()}", f".include {header}", f".include {netlist}",
            *kit_include(header, defined_cells(netlist_text), ADC_KIT_CELLS), *body]

    # the ibias branch is the bench's 25 uA source and its 10 Mohm shunt, both drawing from vdd
    saved = ["v(clk)", "v(rst_n)", *[f"v({name})" for name in [*THERM, *CODE, *TRIMS, "cal_done"]]]
    deck += [".control", "set num_threads=1",
             "save i(vdd) @ibias[current] @ribias[i] " + " ".join(saved),
             f"tran {step} {stop}", "set wr_vecnames", "set wr_singlescale",
             "let supply = -i(vdd)", "let ibias_branch = @ibias[current] + @ribias[i]",
             "wrdata converter.txt supply ibias_branch " + " ".join(saved), ".endc", ".end"]
    return "\n".join(deck) + "\n", spice_number(stop)


def read_record(path, names, stop):
    wave = read_wrdata(path, len(names), single_scale=True)
    written = tuple(name if name in ("supply", "ibias_branch") else f"v({name})" for name in names)
    if wave.names != written:
        raise BenchError(f"{path} holds {' '.join(wave.names) or 'no vector names'}")
    wave = type(wave)(tuple(names), wave.scale, wave.values)
    if wave.scale[-1] < stop * (1 - 1e-6):
        raise BenchError(f"{path} ends at {wave.scale[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    return wave


# logic synthesis and netlist

def synthesise(folder):
    liberty = Path(os.environ["PDK_ROOT"]) / LIBERTY
    if not liberty.is_file():
        raise BenchError(f"no Liberty file at {liberty}")
    dont_use = " ".join(f"-dont_use {name}" for name in DONT_USE)
    script = [f"read_liberty -lib {liberty}",
              f"read_slang {LOGIC_RTL}",
              "synth -top comtaf_logic -flatten",
              f"dfflibmap -liberty {liberty} {dont_use}",
              f"abc -liberty {liberty} {dont_use}",
              "opt_clean -purge",
              "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
              "splitnets -ports",
              "opt_clean -purge",
              "check -assert",
              f"stat -liberty {liberty}",
              "write_verilog -noattr -noexpr logic.v"]
    folder.joinpath("synth.ys").write_text("\n".join(script) + "\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["yosys", "-q", "-l", "synth.log", "-s", "synth.ys"], cwd=folder,
                            capture_output=True, text=True, check=False)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0 or not folder.joinpath("logic.v").is_file():
        raise BenchError(f"Yosys failed, see {folder / 'synth.log'}: {result.stderr.strip()[-300:]}")
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return folder.joinpath("logic.v").read_text(), seconds


def kit_pins(path):
    pins = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.subckt\s+(sky130_fd_sc_hd__\S+)\s+(.*)", line, re.IGNORECASE)
        if match:
            pins[match.group(1)] = match.group(2).split()
    return pins


def node_name(net):
    return re.sub(r"[\[\].]", "_", net.lstrip("\\")).rstrip("_") or "_"


def port_node(port):
    match = re.fullmatch(r"(\w+)\[(\d+)\]", port)
    if not match:
        return port
    if match.group(1) not in PORT_NODES:
        raise BenchError(f"unexpected logic port {port}")
    return f"{PORT_NODES[match.group(1)]}{match.group(2)}"


def gate_netlist(verilog, pins):
    """SPICE subcircuit comtaf_logic_gates from Yosys's mapped Verilog; returns it, its ports and its cell count."""
    header = re.search(r"^module\s+comtaf_logic\s*\((.*?)\);", verilog, re.DOTALL | re.MULTILINE)
    if not header:
        raise BenchError("the mapped netlist has no module comtaf_logic")
    if re.search(r"^\s*assign\b", verilog, re.MULTILINE):
        raise BenchError("the mapped netlist holds assign statements, which the converter does not take")
    ports = [name.strip().lstrip("\\").strip() for name in header.group(1).split(",")]
    nodes = [port_node(port) for port in ports]
    if sorted(nodes) != sorted(LOGIC_INPUTS + LOGIC_OUTPUTS):
        raise BenchError(f"the mapped logic has ports {' '.join(nodes)}")

    names = {}
    lines = [f".subckt comtaf_logic_gates {' '.join(nodes)} vdd vss"]
    instances = re.findall(r"^\s*(\S+)\s+(\S+)\s*\((\s*\..*?)\);", verilog, re.DOTALL | re.MULTILINE)
    for cell, instance, body in instances:
        if cell not in pins:
            raise BenchError(f"cell {cell} of {instance} is not in the kit's SPICE netlists")
        if not cell.startswith("sky130_fd_sc_hd__") or "lpflow" in cell:
            raise BenchError(f"cell {cell} is not a plain sky130_fd_sc_hd cell")
        connections = dict(re.findall(r"\.(\w+)\(\s*([^\s()]+)\s*\)", body))
        terminals = []
        for pin in pins[cell]:
            if pin in ("VGND", "VNB"):
                terminals.append("vss")
            elif pin in ("VPWR", "VPB"):
                terminals.append("vdd")
            elif pin in connections:
                net = connections[pin]
                if re.match(r"\d+'", net):
                    raise BenchError(f"{instance}.{pin} is tied to the constant {net}")
                node = port_node(net.lstrip("\\")) if net.lstrip("\\") in ports else node_name(net)
                if names.setdefault(node, net) != net:
                    raise BenchError(f"nets {names[node]} and {net} both become node {node}")
                terminals.append(node)
            else:
                terminals.append(f"open_{node_name(instance)}_{pin}")
        unknown = set(connections) - set(pins[cell])
        if unknown:
            raise BenchError(f"{instance} connects pins {' '.join(sorted(unknown))} that {cell} lacks")
        lines.append(f"x{node_name(instance)} {' '.join(terminals)} {cell}")
    if not instances:
        raise BenchError("the mapped netlist holds no cells")
    lines.append(".ends comtaf_logic_gates")
    return "\n".join(lines) + "\n", nodes, len(instances)


# logic run

def clean_edges(time, values, level):
    """Start state and mid-level crossings of a digital waveform, on a grid, without glitches shorter than an edge."""
    above = values > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    crossings = time[index] + fraction * (time[index + 1] - time[index])
    kept = []
    for tick in np.rint(crossings / EDGE_GRID_S).astype(int):
        if kept and tick - kept[-1] <= round(EDGE_S / EDGE_GRID_S):
            kept.pop()
        else:
            kept.append(int(tick))
    edges = [tick * EDGE_GRID_S for tick in kept]
    high = bool(above[0])
    while edges and edges[0] - EDGE_S / 2 <= time[0]:
        edges.pop(0)
        high = not high
    return high, edges


def pwl_source(name, node, time, values, vdd):
    high, edges = clean_edges(time, values, vdd / 2)
    level = vdd if high else 0.0
    points = [(time[0], level)]
    for crossing in edges:
        points.append((crossing - EDGE_S / 2, level))
        level = vdd - level
        points.append((crossing + EDGE_S / 2, level))
    pairs = [f"{moment:.7e} {value:.4f}" for moment, value in points]
    lines = [f"{name} {node} 0 pwl("]
    for start in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[start:start + 6]))
    lines.append("+ )")
    return lines


def logic_deck(header, gates_file, nodes, record, stop, vdd):
    kit = [] if includes_kit(Path(header).read_text()) else [f".include {Path(os.environ['PDK_ROOT']) / KIT_SPICE}"]
    deck = ["comtaf power: synthesised logic on its own supply", f".include {header}", *kit,
            f".include {gates_file}",
            "* KLU factors this many small cells about four times faster than Sparse. Gear because the",
            "* trapezoidal rule rang on the supply and once flipped a code flop in a 0.7 ns step.",
            ".option klu method=gear",
            "vlogic vdd_logic 0 {vdd}",
            "vdrive vdd_drive 0 {vdd}"]

    # Inputs from the converter run, each through a kit buffer on the drive supply. The clock instead goes
    # through a clkbuf_4 on the logic supply, which stands in for the clock tree that the flow would add.
    # Every input is rebuilt as clean 100 ps edges at its crossings on a 50 ps grid, because each PWL corner
    # is a breakpoint and the recorded edges, wiggles included, cut the time step to about 80 ps.
    for name in LOGIC_INPUTS:
        deck += pwl_source(f"v{name}", f"{name}_pwl", record.scale, record[name], vdd)
        if name == "clk":
            deck.append("xclock clk_pwl 0 0 vdd_logic vdd_logic clk sky130_fd_sc_hd__clkbuf_4")
        else:
            deck.append(f"xdrive_{name} {name}_pwl 0 0 vdd_drive vdd_drive {name} sky130_fd_sc_hd__buf_1")

    # every output loaded by a buffer, as in comtaf_adc
    deck.append(f"xlogic {' '.join(nodes)} vdd_logic 0 comtaf_logic_gates")
    for name in LOGIC_OUTPUTS:
        deck.append(f"xload_{name} {name} 0 0 vdd_drive vdd_drive load_{name} sky130_fd_sc_hd__buf_1")

    saved = [f"v({name})" for name in [*CODE, *TRIMS, "cal_done"]]
    deck += [".control", "set num_threads=1", "save i(vlogic) " + " ".join(saved), f"tran 1n {stop:.6e}",
             "set wr_vecnames", "set wr_singlescale", "let supply = -i(vlogic)",
             "wrdata logic.txt supply " + " ".join(saved), ".endc", ".end"]
    return "\n".join(deck) + "\n"


# checks


def edge_near(edges, time, period):
    near = edges[np.abs(edges - time) < period / 4]
    if near.size != 1:
        raise BenchError(f"no single rising clock edge near {time * 1e9:.2f} ns")
    return float(near[0])


def calibrated(wave, level, what):
    done = rising_edges(wave.scale, wave["cal_done"], level)
    if done.size != 1:
        raise BenchError(f"cal_done rose {done.size} times in the {what} run, not once")
    return float(done[0])


def check_logic(converter, logic, edges, level, period):
    """The gates must calibrate to the trims of the d_cosim logic and encode every word of the record."""
    converter_done = calibrated(converter, level, "converter")
    logic_done = calibrated(logic, level, "logic")
    if abs(logic_done - converter_done) > period / 2:
        raise BenchError(f"cal_done rose at {logic_done * 1e9:.2f} ns in the logic run but at "
                         f"{converter_done * 1e9:.2f} ns in the converter run")
    end = converter.scale[-1]
    trims = [int(word(wave, TRIMS, end, level)) for wave in (converter, logic)]
    if trims[0] != trims[1]:
        raise BenchError(f"the trims end at {trims[1]:#05x} in the logic run but at {trims[0]:#05x} with d_cosim")

    # code at a rising edge counts the word taken at the falling edge a cycle and a half before
    ones = sum(np.interp(edges - (LATENCY_CYCLES - 0.5) * period, converter.scale, converter[name]) > level
               for name in THERM)
    gates = word(logic, CODE, edges, level)
    cosim = word(converter, CODE, edges, level)
    wrong = int(np.count_nonzero((gates != ones) | (gates != cosim)))
    if wrong:
        raise BenchError(f"the gate-level logic gives {wrong} codes of {edges.size} that differ from the "
                         "thermometer words or from d_cosim")
    return trims[1]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--stop", help="development only: end the converter run early (for example 100n)")
    parser.add_argument("--record", type=Path,
                        help="development only: take the converter run's record from this file, not a simulation")
    args = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    level = vdd / 2
    period, first, count = sine_record()
    write_spiceinit(folder)

    # converter with d_cosim logic
    deck, stop = converter_deck(header, netlist, args.stop)
    if args.record:
        record_path, converter_seconds = args.record.resolve(), 0.0
    else:
        _, converter_seconds = run(folder, "converter", deck)
        record_path = folder / "converter.txt"
    converter = read_record(record_path, CONVERTER_SIGNALS, stop)
    calibrated(converter, level, "converter")

    # conversion window, whole cycles from the first strobe of the record
    clock_edges = rising_edges(converter.scale, converter["clk"], level)
    start = edge_near(clock_edges, first * period, period)
    finish = edge_near(clock_edges, (first + count) * period, period)
    strobes = np.array([edge_near(clock_edges, (first + k) * period, period) for k in range(count)])
    if converter.scale[-1] < strobes[-1] + (LATENCY_CYCLES + 0.25) * period:
        raise BenchError("the record ends before the last sample's code")

    # The d_cosim logic draws nothing from vdd, so we synthesise it to kit cells and rerun it at transistor
    # level on its own supply, driven by the words of the converter run.
    verilog, synthesis_seconds = synthesise(folder)
    kit = kit_pins(Path(os.environ["PDK_ROOT"]) / KIT_SPICE)
    gates, nodes, cells = gate_netlist(verilog, kit)
    folder.joinpath("logic_gates.spice").write_text(gates)
    _, logic_seconds = run(folder, "logic", logic_deck(header, folder / "logic_gates.spice", nodes, converter,
                                                      converter.scale[-1], vdd))
    logic = read_record(folder / "logic.txt", LOGIC_SIGNALS, converter.scale[-1])
    check_logic(converter, logic, strobes + LATENCY_CYCLES * period, level, period)

    analog = average_power(converter.scale, converter["supply"], vdd, start, finish)
    ibias = average_power(converter.scale, converter["ibias_branch"], vdd, start, finish)
    logic_power = average_power(logic.scale, logic["supply"], vdd, start, finish)

    # analog_mw holds the ibias branch too, because the bench's 25 uA source draws from vdd
    print(f"analog_mw = {analog * 1e3:.4f}")
    print(f"ibias_mw = {ibias * 1e3:.4f}")
    print(f"logic_mw = {logic_power * 1e3:.4f}")
    print(f"power_mw = {(analog + logic_power) * 1e3:.4f}")
    print(f"logic_cells = {cells}")
    print(f"# window {start * 1e9:.3f} to {finish * 1e9:.3f} ns, {count} samples")
    print(f"# CPU seconds: converter {converter_seconds:.0f}, synthesis {synthesis_seconds:.0f}, "
          f"logic {logic_seconds:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, KeyError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
