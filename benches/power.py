#!/usr/bin/env python3
"""Supply power of the converter and its synthesised logic on the sine stimulus at 125 MS/s."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import convert  # noqa: E402
from linearity import BenchError  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.power import average_power  # noqa: E402
from measure.waveform import rising_edges, values_at, word  # noqa: E402
from measure.wrdata import WrData, read_record  # noqa: E402

LOGIC_RTL = ROOT / "rtl" / "comtaf_logic.sv"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_VERILOG = ["sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v",
               "sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v"]
DONT_USE = ["sky130_fd_sc_hd__lpflow_*", "sky130_fd_sc_hd__probe*"]
EDGE_S = 100e-12
EDGE_GRID_S = 50e-12

# the sine bench's record: 125 MS/s, the logic's calibration, then 64 samples of 55.3 MHz
PERIOD = 8e-9
KIND = "sine"
SAMPLES = convert.SINE_SAMPLES
FIRST_SAMPLE = convert.FIRST_SAMPLE

THERM = [f"therm{k}" for k in range(15)]
CODE = [f"code{b}" for b in range(4)]
OFFSET_BITS = 6
TAIL_BITS = 5
TRIMS = [f"off{b}" for b in range(OFFSET_BITS)] + [f"tail{b}" for b in range(TAIL_BITS)]
LOGIC_SIGNALS = ["supply", *CODE, *TRIMS, "cal_done"]
LOGIC_INPUTS = ["clk", "rst_n", *THERM]
LOGIC_OUTPUTS = [*CODE, *TRIMS, "cal_short", "cal_ref", "cal_done", "cal_error"]
PORT_NODES = {"therm": "therm", "code": "code", "offset_trim": "off", "tail_trim": "tail"}
SUPPLY_PINS = {"VGND": "vss", "VNB": "vss", "VPWR": "vdd", "VPB": "vdd"}
FLOP_PINS = {"CLK", "CLK_N", "D", "RESET_B", "SET_B", "Q", "Q_N"}

# The gate-level logic calibrates on the replay bench's fixed mid-scale word. Its trims drive nothing here,
# because the analog record holds the search's trims through sources.
RESET_CYCLES = 2
CALIBRATION_CYCLES = 100
CALIBRATION_WORD = 0x007F

# Nine samples of 55.3 MHz at 125 MS/s span 3.98 periods of the input, so the logic window visits the
# whole sine about as evenly as the 64-sample record does. The window starts at the second recorded word,
# so the flops loaded from the gate-level run already hold the first one, and every register and code
# that changes inside the window follows the record.
LOGIC_CYCLES = 9
WINDOW_WORD = 1

VVP_FAILURE = r"^\s*(warning|error)\b"


def cpu_seconds(who=resource.RUSAGE_CHILDREN):
    usage = resource.getrusage(who)
    return usage.ru_utime + usage.ru_stime


def run_tool(folder, name, command, failure=None):
    """One tool run in folder, logged to name.log; returns its output and the CPU seconds it took."""
    before = cpu_seconds()
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, check=False)
    seconds = cpu_seconds() - before
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or (failure and re.search(failure, result.stdout + result.stderr,
                                                         re.IGNORECASE | re.MULTILINE)):
        raise BenchError(f"{Path(command[0]).name} failed on {name}, see {log}")
    return result.stdout, seconds


def run(folder, name, text):
    """One ngspice run of the deck text in folder, as the conversion bench runs its decks; returns its output
    and the CPU seconds it took."""
    before = cpu_seconds()
    output = convert.run(folder, name, text)
    return output, cpu_seconds() - before


def includes_kit(header_text):
    return any(Path(name).name == Path(KIT_SPICE).name
               for name in re.findall(r"^\s*\.include\s+\"?([^\"\s]+)", header_text, re.IGNORECASE | re.MULTILINE))


# converter record

def read_logic(path, names, stop):
    written = [name if name == "supply" else f"v({name})" for name in names]
    wave = read_record(path, written, names, "the logic deck writes")
    if wave.scale[-1] < stop * (1 - 1e-6):
        raise BenchError(f"{path} ends at {wave.scale[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    return wave


def packed(words):
    """Thermometer words as integers, bit 0 first, from rows of fifteen bits."""
    rows = np.asarray(words)
    if rows.ndim != 2 or rows.shape[1] != len(THERM) or rows.shape[0] < 1 or not np.isin(rows, (0, 1)).all():
        raise BenchError(f"the recorded words are not rows of {len(THERM)} bits")
    return rows.astype(int) @ (1 << np.arange(len(THERM)))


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
    folder.joinpath("logic.v").unlink(missing_ok=True)
    _, seconds = run_tool(folder, "yosys", ["yosys", "-q", "-l", "synth.log", "-s", "synth.ys"])
    if not folder.joinpath("logic.v").is_file():
        raise BenchError(f"Yosys wrote no netlist, see {folder / 'synth.log'}")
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


def module_ports(verilog):
    header = re.search(r"^module\s+comtaf_logic\s*\((.*?)\);", verilog, re.DOTALL | re.MULTILINE)
    if not header:
        raise BenchError("the mapped netlist has no module comtaf_logic")
    return [name.strip().lstrip("\\").strip() for name in header.group(1).split(",")]


def cell_instances(verilog):
    """Cell, instance and pin connections of every cell in the mapped netlist, nets as written."""
    return [(cell, instance, dict(re.findall(r"\.(\w+)\(\s*([^\s()]+)\s*\)", body)))
            for cell, instance, body in re.findall(r"^\s*(\S+)\s+(\S+)\s*\((\s*\..*?)\);", verilog,
                                                   re.DOTALL | re.MULTILINE)]


def net_node(net, ports):
    name = net.lstrip("\\")
    return port_node(name) if name in ports else node_name(net)


def gate_netlist(verilog, pins):
    """SPICE subcircuit comtaf_logic_gates from Yosys's mapped Verilog; returns it, its ports and its cell count."""
    ports = module_ports(verilog)
    if re.search(r"^\s*assign\b", verilog, re.MULTILINE):
        raise BenchError("the mapped netlist holds assign statements, which the converter does not take")
    nodes = [port_node(port) for port in ports]
    if sorted(nodes) != sorted(LOGIC_INPUTS + LOGIC_OUTPUTS):
        raise BenchError(f"the mapped logic has ports {' '.join(nodes)}")

    names = {}
    lines = [f".subckt comtaf_logic_gates {' '.join(nodes)} vdd vss"]
    instances = cell_instances(verilog)
    for cell, instance, connections in instances:
        if cell not in pins:
            raise BenchError(f"cell {cell} of {instance} is not in the kit's SPICE netlists")
        if not cell.startswith("sky130_fd_sc_hd__") or "lpflow" in cell:
            raise BenchError(f"cell {cell} is not a plain sky130_fd_sc_hd cell")
        terminals = []
        for pin in pins[cell]:
            if pin in SUPPLY_PINS:
                terminals.append(SUPPLY_PINS[pin])
            elif pin in connections:
                net = connections[pin]
                if re.match(r"\d+'", net):
                    raise BenchError(f"{instance}.{pin} is tied to the constant {net}")
                node = net_node(net, ports)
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


class Flop(NamedTuple):
    instance: str
    cell: str
    clock: str
    output: str
    inverted: str


def flop_clock(cell, pins):
    """Clock pin of a flop whose state the bench can load, None for a cell without state."""
    signals = set(pins) - set(SUPPLY_PINS)
    clocks = signals & {"CLK", "CLK_N"}
    if not clocks and not signals & {"GATE", "GATE_N"}:
        return None
    if len(clocks) != 1 or not {"D", "Q"} <= signals or not signals <= FLOP_PINS:
        raise BenchError(f"{cell} holds state but is not a plain D flop, so its state cannot be loaded")
    return clocks.pop()


def flop_instances(verilog, pins):
    """Instance, cell, clock pin and output nets (Q, then Q_N or None) of every flop in the mapped netlist."""
    flops, clock_nets = [], []
    for cell, instance, connections in cell_instances(verilog):
        if cell not in pins:
            raise BenchError(f"cell {cell} of {instance} is not in the kit's SPICE netlists")
        clock = flop_clock(cell, pins[cell])
        if clock:
            flops.append(Flop(instance.lstrip("\\"), cell, clock, connections.get("Q"), connections.get("Q_N")))
            clock_nets.append(connections.get(clock))
    if not flops:
        raise BenchError("the mapped netlist holds no flops")
    outputs = {net for flop in flops for net in (flop.output, flop.inverted) if net}
    for flop, net in zip(flops, clock_nets):
        if net in outputs:
            raise BenchError(f"flop {flop.instance} is clocked by a flop, so the flop outputs cannot be held")
    return flops


# gate-level calibration

class GateLevel(NamedTuple):
    code: np.ndarray
    trims: np.ndarray
    done: np.ndarray
    state: dict


def verilog_name(name):
    return name if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", name) else f"\\{name} "


def gate_bench(ports, flops, cycles, state_cycle):
    """Icarus testbench of the mapped netlist, one line of gate_stimulus.txt for each falling clock edge."""
    widths = {}
    for port in ports:
        match = re.fullmatch(r"(\w+)\[(\d+)\]", port)
        name, bit = (match.group(1), int(match.group(2))) if match else (port, 0)
        widths[name] = max(widths.get(name, 0), bit + 1)
    missing = {"clk", "rst_n", "therm", "code", "offset_trim", "tail_trim", "cal_done"} - set(widths)
    if missing:
        raise BenchError(f"the mapped logic lacks ports {' '.join(sorted(missing))}")
    if widths["therm"] != len(THERM) or widths["offset_trim"] != OFFSET_BITS or widths["tail_trim"] != TAIL_BITS:
        raise BenchError("the mapped logic's therm and trim widths differ from the bench's")

    def declare(kind, name):
        width = f"[{widths[name] - 1}:0] " if widths[name] > 1 else ""
        return f"    {kind} {width}{name};"

    lines = ["`timescale 1ns / 1ps", "module power_gate_bench;",
             "    reg clk = 1'b1;", "    reg rst_n = 1'b0;", f"    reg [{len(THERM) - 1}:0] therm = 0;"]
    lines += [declare("wire", name) for name in widths if name not in ("clk", "rst_n", "therm")]
    lines += [f"    reg [{len(THERM)}:0] stimulus [0:{cycles - 1}];", "    integer k;", "",
              "    comtaf_logic logic_gates ("]
    connections = []
    for port in ports:
        match = re.fullmatch(r"(\w+)\[(\d+)\]", port)
        connections.append(f"        .{verilog_name(port)}({match.group(1)}[{match.group(2)}])" if match
                           else f"        .{port}({port})")
    lines += [",\n".join(connections), "    );", ""]

    # Inputs a unit after the rising edge, outputs two units after the falling edge. The kit's
    # functional models give their flops a unit of delay and their gates none. Each flop's clock
    # pin is read on both sides of the falling edge that starts the logic window.
    paths = [(flop.instance, f"logic_gates.{verilog_name(flop.instance)}", flop.clock) for flop in flops]
    lines += ["    initial begin",
              "        $readmemb(\"gate_stimulus.txt\", stimulus);",
              f"        for (k = 0; k < {cycles}; k = k + 1) begin",
              "            #1 {rst_n, therm} = stimulus[k];",
              f"            #2 if (k == {state_cycle}) begin"]
    lines += [f"                $display(\"flop {name} %b %b\", {path}.{clock}, {path}.Q);"
              for name, path, clock in paths]
    lines += ["            end",
              "            #1 clk = 1'b0;",
              "            #2 $display(\"cycle %0d %b %b %b %b\", k, code, offset_trim, tail_trim, cal_done);",
              f"            if (k == {state_cycle}) begin"]
    lines += [f"                $display(\"clock {name} %b\", {path}.{clock});" for name, path, clock in paths]
    lines += ["            end", "            #2 clk = 1'b1;", "        end",
              "        $display(\"end\");", "        $finish;", "    end", "endmodule", ""]
    return "\n".join(lines)


def read_gate_level(text, cycles, flops):
    """Outputs after every falling edge, and each flop's clock pin before and after one edge with its Q before."""
    rows, before, after, ended = {}, {}, {}, False
    try:
        for line in text.splitlines():
            words = line.split()
            if not words or re.search(r"\$finish called", line):
                continue
            if words[0] == "cycle" and len(words) == 6 and not ended:
                rows[int(words[1])] = [int(value, 2) for value in words[2:]]
            elif words[0] == "flop" and len(words) == 4 and not ended:
                before[words[1]] = (int(words[2], 2), int(words[3], 2))
            elif words[0] == "clock" and len(words) == 3 and not ended:
                after[words[1]] = int(words[2], 2)
            elif words == ["end"]:
                ended = True
            else:
                raise ValueError
    except ValueError:
        raise BenchError(f"cannot read the gate-level line {line!r}") from None
    if not ended or sorted(rows) != list(range(cycles)):
        raise BenchError(f"the gate-level run gave {len(rows)} cycles of {cycles}")
    names = {flop.instance for flop in flops}
    if set(before) != names or set(after) != names:
        raise BenchError(f"the gate-level run gave the state of {len(set(before) & set(after))} flops of {len(flops)}")
    code, offset, tail, done = np.array([rows[k] for k in range(cycles)]).T
    state = {name: (before[name][0], after[name], before[name][1]) for name in names}
    return GateLevel(code, offset | tail << OFFSET_BITS, done, state)


def gate_level(folder, verilog_path, ports, flops, stimulus, state_cycle):
    """Mapped netlist on the kit's functional cell models, one cycle for each word of stimulus."""
    models = [Path(os.environ["PDK_ROOT"]) / name for name in KIT_VERILOG]
    for model in models:
        if not model.is_file():
            raise BenchError(f"no kit Verilog models at {model}")
    folder.joinpath("gate_stimulus.txt").write_text("".join(f"{value:0{len(THERM) + 1}b}\n" for value in stimulus))
    folder.joinpath("gate_bench.v").write_text(gate_bench(ports, flops, len(stimulus), state_cycle))
    _, compile_seconds = run_tool(folder, "gate_compile",
                                  ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", "gate_bench.vvp",
                                   "gate_bench.v", str(verilog_path), *map(str, models)])
    output, run_seconds = run_tool(folder, "gate_run", ["vvp", "-n", "gate_bench.vvp"], VVP_FAILURE)
    return read_gate_level(output, len(stimulus), flops), compile_seconds + run_seconds


# flop state for the transistor-level window

def clamps(flops, state, ports):
    """Node and level that each flop output is held at until the flops have taken their next state."""
    held = []
    for flop in flops:
        before, after, bit = state[flop.instance]
        if (before, after) != ((0, 1) if flop.clock == "CLK" else (1, 0)):
            raise BenchError(f"flop {flop.instance} sees {flop.clock} go from {before} to {after} at the falling "
                             "edge of clk, not its active edge")
        for net, level in ((flop.output, bit), (flop.inverted, 1 - bit)):
            if net is not None:
                held.append((net_node(net, ports), level))
    return held


def loaded_netlist(gates, held):
    """comtaf_logic_gates with a switch from each held node to clamp_high or vss, closed while clamp_hold is high."""
    lines = gates.rstrip("\n").split("\n")
    if not lines[0].startswith(".subckt comtaf_logic_gates ") or lines[-1] != ".ends comtaf_logic_gates":
        raise BenchError("the gate netlist is not the subcircuit comtaf_logic_gates")
    header = lines[0].replace("comtaf_logic_gates", "comtaf_logic_loaded", 1) + " clamp_high clamp_hold"
    switches = [f"sclamp{index} {node} {'clamp_high' if level else 'vss'} clamp_hold vss clamp"
                for index, (node, level) in enumerate(held)]
    return "\n".join([header, *lines[1:-1], *switches, ".ends comtaf_logic_loaded"]) + "\n"


# transistor-level logic window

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


def window_of(wave, name, begin, stop):
    """One recorded vector from begin to stop, on a time axis that starts at begin."""
    inside = (wave.scale > begin) & (wave.scale < stop)
    time = np.concatenate([[begin], wave.scale[inside], [stop]])
    values = np.concatenate([values_at(wave, name, [begin]), wave[name][inside], values_at(wave, name, [stop])])
    return time - begin, values


def logic_deck(header, loaded_file, nodes, record, begin, release, stop, vdd):
    kit = [] if includes_kit(Path(header).read_text()) else [f".include {Path(os.environ['PDK_ROOT']) / KIT_SPICE}"]
    deck = ["comtaf power: synthesised logic on its own supply", f".include {header}", *kit,
            f".include {loaded_file}",
            "* KLU factors this many small cells about four times faster than Sparse. Gear because the",
            "* trapezoidal rule rang on the supply and once flipped a code flop in a 0.7 ns step.",
            ".option klu method=gear",
            "vlogic vdd_logic 0 {vdd}",
            "vdrive vdd_drive 0 {vdd}"]

    # Inputs from the converter record, each through a kit buffer on the drive supply. The clock instead goes
    # through a clkbuf_4 on the logic supply, which stands in for the clock tree that the flow would add.
    # Every input is rebuilt as clean 100 ps edges at its crossings on a 50 ps grid, because each PWL corner
    # is a breakpoint and the recorded edges, wiggles included, cut the time step to about 80 ps.
    # The record holds no reset, which stays released through the window.
    for name in LOGIC_INPUTS:
        if name == "rst_n":
            deck.append(f"v{name} {name}_pwl 0 {vdd}")
        else:
            time, values = window_of(record, name, begin, stop)
            deck += pwl_source(f"v{name}", f"{name}_pwl", time, values, vdd)
        if name == "clk":
            deck.append("xclock clk_pwl 0 0 vdd_logic vdd_logic clk sky130_fd_sc_hd__clkbuf_4")
        else:
            deck.append(f"xdrive_{name} {name}_pwl 0 0 vdd_drive vdd_drive {name} sky130_fd_sc_hd__buf_1")

    # The run starts with clk high and every flop output held at its gate-level state, so the operating
    # point gives the flops their next state at D. The holds open after the falling edge has taken it.
    # They are switches rather than .ic because ngspice slows every operating-point iteration for each
    # .ic node, and .ic on the nets alone cost more than a quarter of the window's run.
    deck += ["vclamp clamp_high 0 {vdd}",
             f"vhold clamp_hold 0 pwl(0 {vdd} {release - begin:.6e} {vdd} {release - begin + EDGE_S:.6e} 0)",
             f".model clamp sw vt={vdd / 2} vh=0 ron=1 roff=1e12"]

    # every output loaded by a buffer, as in comtaf_adc
    deck.append(f"xlogic {' '.join(nodes)} vdd_logic 0 clamp_high clamp_hold comtaf_logic_loaded")
    for name in LOGIC_OUTPUTS:
        deck.append(f"xload_{name} {name} 0 0 vdd_drive vdd_drive load_{name} sky130_fd_sc_hd__buf_1")

    saved = [f"v({name})" for name in [*CODE, *TRIMS, "cal_done"]]
    deck += [".control", "set num_threads=1", "save i(vlogic) " + " ".join(saved), f"tran 1n {stop - begin:.6e}",
             "set wr_vecnames", "set wr_singlescale", "let supply = -i(vlogic)",
             "wrdata logic.txt supply " + " ".join(saved), ".endc", ".end"]
    return "\n".join(deck) + "\n"


# gate-level stimulus

def gate_stimulus(values):
    """{rst_n, therm} at each falling edge of the gate-level run, and the cycle that takes the first word."""
    released = 1 << len(THERM)
    stimulus = [CALIBRATION_WORD] * RESET_CYCLES + [released | CALIBRATION_WORD] * CALIBRATION_CYCLES
    first = len(stimulus)
    stimulus += [released | int(value) for value in values]

    # one more cycle brings out the last word's code
    stimulus.append(released | CALIBRATION_WORD)
    return stimulus, first


# checks

def edge_near(edges, time, period):
    near = edges[np.abs(edges - time) < period / 4]
    if near.size != 1:
        raise BenchError(f"no single rising clock edge near {time * 1e9:.2f} ns")
    return float(near[0])


def ones(values):
    return np.array([bin(int(value)).count("1") for value in values])


def check_gate_level(gate, values, codes, first, state_cycle):
    """Calibrated before the first recorded word, the gates must code every word as the replay and the count do."""
    count = len(values)
    if len(codes) != count:
        raise BenchError(f"the replay gave {len(codes)} codes for {count} words")
    if gate.code.size < first + count + 1:
        raise BenchError(f"the gate-level run gave {gate.code.size} cycles, where the record needs {first + count + 1}")
    if not first <= state_cycle < first + count:
        raise BenchError(f"cycle {state_cycle} of the logic window is outside the recorded words")
    if not np.all(gate.done[first - 1:first + count + 1]):
        raise BenchError("the gate-level logic has not calibrated by the first recorded word, or cal_done falls")
    trims = gate.trims[first - 1:first + count + 1]
    if np.any(trims != trims[0]):
        raise BenchError("the gate-level trims move after calibration")

    got = gate.code[first + 1:first + count + 1]
    expected = ones(values)
    wrong = np.nonzero((got != codes) | (got != expected))[0]
    if wrong.size:
        k = wrong[0]
        raise BenchError(f"the gate-level logic gives {wrong.size} codes of {count} that differ from the thermometer "
                         f"words or from the replay, first sample {k} (code {got[k]}, replay {codes[k]}, "
                         f"{expected[k]} ones)")


def toggle_rate(values):
    """Mean count of bits that change from one word to the next."""
    changes = np.bitwise_xor(values[1:], values[:-1])
    if changes.size == 0:
        raise BenchError("no two words to compare")
    return float(np.mean([bin(int(change)).count("1") for change in changes]))


def check_window(logic, edges, level, trims, codes, values):
    """The transistor-level gates must hold cal_done and the gate-level trims, and code every word."""
    if np.any(logic["cal_done"] < level):
        raise BenchError("cal_done falls in the logic window")
    held = word(logic, TRIMS, logic.scale, level)
    if np.any(held != trims):
        moved = held[held != trims][0]
        raise BenchError(f"the trims move to {moved:#05x} in the logic window, away from {trims:#05x} of the "
                         "gate-level run")

    gates = word(logic, CODE, edges, level)
    wrong = int(np.count_nonzero((gates != codes) | (gates != ones(values))))
    if wrong:
        raise BenchError(f"the transistor-level logic gives {wrong} codes of {edges.size} that differ from the "
                         "thermometer words or from the replay")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--record", type=Path,
                        help="development only: take record.txt and calibration.txt from this folder of an "
                             "earlier run, not from a simulation")
    args = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    level = vdd / 2
    start_seconds = cpu_seconds() + cpu_seconds(resource.RUSAGE_SELF)

    # the converter with its logic through d_cosim, calibrating and then converting, as in the sine bench
    if args.record:
        source, converter_seconds = args.record.resolve(), 0.0
    else:
        if not convert.COSIM_LIBRARY.is_file():
            raise BenchError(f"{convert.COSIM_LIBRARY} is missing, run make cosim")
        before = cpu_seconds()
        title = "comtaf power: the converter with its logic, calibration and then the sine bench's conversion"
        run(folder, "record", convert.calibrated_deck(title, header, netlist, PERIOD,
                                                      convert.stimulus(PERIOD), SAMPLES))
        source, converter_seconds = folder, cpu_seconds() - before
    _, record, (_, _, words, _) = convert.calibrated_samples(source, vdd, PERIOD, SAMPLES)
    values = packed(words)
    before = cpu_seconds()
    codes = convert.replay(folder, words)
    replay_seconds = cpu_seconds() - before

    # Sample n is held at the n-th falling clock edge and strobed at the next rising one, and its word is
    # registered by the logic at the falling edge after that.
    falling = rising_edges(record.scale, -record["clk"], -level)
    rising = rising_edges(record.scale, record["clk"], level)
    start = edge_near(rising, falling[FIRST_SAMPLE] + PERIOD / 2, PERIOD)
    finish = edge_near(rising, falling[FIRST_SAMPLE + SAMPLES] + PERIOD / 2, PERIOD)

    # The logic in the record is the fixture's sources, so we synthesise it to kit cells and run it on
    # the recorded words.
    verilog, synthesis_seconds = synthesise(folder)
    kit = kit_pins(Path(os.environ["PDK_ROOT"]) / KIT_SPICE)
    gates, nodes, cells = gate_netlist(verilog, kit)
    folder.joinpath("logic_gates.spice").write_text(gates)
    flops = flop_instances(verilog, kit)

    # Reset and calibration on the kit's functional models, because at transistor level they would cost
    # about eight times the window that we take the power from.
    stimulus, first_cycle = gate_stimulus(values)
    state_cycle = first_cycle + WINDOW_WORD
    ports = module_ports(verilog)
    gate, gate_seconds = gate_level(folder, folder / "logic.v", ports, flops, stimulus, state_cycle)
    check_gate_level(gate, values, codes, first_cycle, state_cycle)

    # Conversion window at transistor level, from the high clock phase before the falling edge that
    # registers the window's first word, with the flops held at the gate-level state until a nanosecond
    # after that edge.
    folder.joinpath("logic_loaded.spice").write_text(loaded_netlist(gates, clamps(flops, gate.state, ports)))
    state_edge = falling[FIRST_SAMPLE + 1 + WINDOW_WORD]
    begin = state_edge - PERIOD / 4
    release = state_edge + 1e-9
    logic_start = edge_near(rising, state_edge + PERIOD / 2, PERIOD)
    window_edges = np.array([edge_near(rising, logic_start + k * PERIOD, PERIOD)
                             for k in range(1, LOGIC_CYCLES + 1)])
    logic_finish = window_edges[-1]
    logic_stop = logic_finish + 0.5e-9
    _, logic_seconds = run(folder, "logic", logic_deck(header, folder / "logic_loaded.spice", nodes, record,
                                                      begin, release, logic_stop, vdd))
    logic = read_logic(folder / "logic.txt", LOGIC_SIGNALS, logic_stop - begin)
    logic = WrData(logic.names, logic.scale + begin, logic.values)

    # the code at a rising edge is that of the word registered a cycle and a half before
    window = slice(WINDOW_WORD, WINDOW_WORD + LOGIC_CYCLES)
    check_window(logic, window_edges, level, int(gate.trims[state_cycle]), codes[window], values[window])

    analog = average_power(record.scale, record["supply"], vdd, start, finish)
    ibias = average_power(record.scale, record["ibias"], vdd, start, finish)
    logic_power = average_power(logic.scale, logic["supply"], vdd, logic_start, logic_finish)
    window_rate = toggle_rate(values[WINDOW_WORD:WINDOW_WORD + LOGIC_CYCLES + 1])
    record_rate = toggle_rate(values)
    total_seconds = cpu_seconds() + cpu_seconds(resource.RUSAGE_SELF) - start_seconds

    # analog_mw holds the ibias branch too, because the fixture's 25 uA source draws from vdd
    print(f"analog_mw = {analog * 1e3:.4f}")
    print(f"ibias_mw = {ibias * 1e3:.4f}")
    print(f"logic_mw = {logic_power * 1e3:.4f}")
    print(f"power_mw = {(analog + logic_power) * 1e3:.4f}")
    print(f"logic_cells = {cells}")
    print(f"# analog {start * 1e9:.3f} to {finish * 1e9:.3f} ns, {SAMPLES} samples; logic {logic_start * 1e9:.3f} "
          f"to {logic_finish * 1e9:.3f} ns, {LOGIC_CYCLES} samples")
    print(f"# thermometer bits that change a cycle: {window_rate:.2f} in the logic window, {record_rate:.2f} over the "
          "record")
    print(f"# CPU seconds: calibration and record {converter_seconds:.0f}, replay {replay_seconds:.0f}, "
          f"synthesis {synthesis_seconds:.0f}, gate level {gate_seconds:.0f}, logic window {logic_seconds:.0f}, "
          f"total {total_seconds:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, KeyError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
