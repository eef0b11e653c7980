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
KIT_BLACKBOX = "sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd__blackbox_pp.v"
KIT_VERILOG = ["sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v",
               "sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v"]
DONT_USE = ["sky130_fd_sc_hd__lpflow_*", "sky130_fd_sc_hd__probe*"]
EDGE_S = 100e-12
EDGE_GRID_S = 50e-12

# the flow's routed block and what it was built from
FLOW_DIR = ROOT / "build" / "flow"
ROUTED_ODB = FLOW_DIR / "orfs" / "results" / "sky130hd" / "comtaf_logic" / "base" / "6_final.odb"
ROUTED_SPEF = FLOW_DIR / "sta" / "typical.spef"
FLOW_SOURCES = [LOGIC_RTL, ROOT / "flow" / "config.mk", ROOT / "flow" / "comtaf_logic.sdc"]
FLOW_SDC = ROOT / "flow" / "comtaf_logic.sdc"
POWER_TCL = ROOT / "flow" / "power.tcl"

# the sine bench's record: 125 MS/s, the logic's calibration, then 64 samples of 55.3 MHz
PERIOD = 8e-9
KIND = "sine"
# the sine bench's stimulus, its first 32 samples after calibration, 14.2 periods of the input
SAMPLES = 32
FIRST_SAMPLE = convert.FIRST_SAMPLE

# logic ports as Yosys names them
THERM = [f"therm[{k}]" for k in range(15)]
CODE = [f"code[{b}]" for b in range(4)]
OFFSET_BITS = 6
TAIL_BITS = 5
TRIMS = [f"offset_trim[{b}]" for b in range(OFFSET_BITS)] + [f"tail_trim[{b}]" for b in range(TAIL_BITS)]
LOGIC_INPUTS = ["clk", "rst_n", *THERM]
LOGIC_OUTPUTS = [*CODE, *TRIMS, "cal_short", "cal_ref", "cal_done", "cal_error"]

# write_spice puts the cells' supply pins on these nodes
LOGIC_SUPPLY = "vdd_logic"
RAILS = {"VGND": "0", "VNB": "0", "VPWR": LOGIC_SUPPLY, "VPB": LOGIC_SUPPLY}
FLOP_PINS = {"CLK", "CLK_N", "D", "RESET_B", "SET_B", "Q", "Q_N"}

# The gate-level logic calibrates on the replay bench's fixed mid-scale word. Its trims drive nothing here,
# because the analog record holds the search's trims through sources.
RESET_CYCLES = 2
CALIBRATION_CYCLES = 100
CALIBRATION_WORD = 0x007F

# Five samples of 55.3 MHz at 125 MS/s span 2.2 periods of the input, so the logic window visits both halves
# of the sine and about half the codes a period. The window starts at the second recorded word,
# so the flops loaded from the gate-level run already hold the first one, and every register and code
# that changes inside the window follows the record.
LOGIC_CYCLES = 5
WINDOW_WORD = 1

VVP_FAILURE = r"^(\S+:\d+:\s*)?(warning|error)\b"


def cpu_seconds(who=resource.RUSAGE_CHILDREN):
    usage = resource.getrusage(who)
    return usage.ru_utime + usage.ru_stime


def run_tool(folder, name, command, failure=None, env=None):
    """One tool run in folder, logged to name.log; returns its output and the CPU seconds it took."""
    before = cpu_seconds()
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, check=False,
                            env=None if env is None else {**os.environ, **env}, timeout=600)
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


def kit_path(name):
    path = Path(os.environ["PDK_ROOT"]) / name
    if not path.is_file():
        raise BenchError(f"no kit file at {path}")
    return path


def includes_kit(header_text):
    return any(Path(name).name == Path(KIT_SPICE).name
               for name in re.findall(r"^\s*\.include\s+\"?([^\"\s]+)", header_text, re.IGNORECASE | re.MULTILINE))


def spice_name(name):
    """Node name that write_spice gives a Verilog net."""
    return re.sub(r"[$\\\[\]()<>=]", "_", name.lstrip("\\"))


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


# kit cells

class Pin(NamedTuple):
    name: str
    output: bool


def kit_cells(spice_path, blackbox_path):
    """Pins of every kit cell in the order of its .subckt line, each marked as an output or not."""
    outputs = {}
    for cell, body in re.findall(r"^module\s+(sky130_fd_sc_hd__\w+)\s*\(.*?\);(.*?)^endmodule",
                                 Path(blackbox_path).read_text(), re.DOTALL | re.MULTILINE):
        outputs[cell] = set(re.findall(r"^\s*output\s+(\w+)", body, re.MULTILINE))
    cells = {}
    for line in Path(spice_path).read_text().splitlines():
        match = re.match(r"\s*\.subckt\s+(sky130_fd_sc_hd__\S+)\s+(.*)", line, re.IGNORECASE)
        if match and match.group(1) in outputs:
            cells[match.group(1)] = [Pin(pin, pin in outputs[match.group(1)]) for pin in match.group(2).split()]
    if not cells:
        raise BenchError(f"no kit cells in {spice_path} with a module in {blackbox_path}")
    return cells


def cell_stubs(cells):
    """Blackbox modules of the kit cells with their pins in .subckt order, so that write_spice connects
    them as the kit's netlist expects. Supply pins default to their rails."""
    rails = {"VGND": "1'b0", "VNB": "1'b0", "VPWR": "1'b1", "VPB": "1'b1"}
    lines = []
    for cell, pins in cells.items():
        ports = [f"input {pin.name} = {rails[pin.name]}" if pin.name in rails
                 else f"{'output' if pin.output else 'input'} {pin.name}" for pin in pins]
        lines += ["(* blackbox *)", f"module {cell}({', '.join(ports)});", "endmodule"]
    return "\n".join(lines) + "\n"


# logic synthesis and netlist

# From the mapped design to logic.spice at the deck's top level: ports split into bits, which write_spice
# names as it names the Verilog bits, and the Liberty cells swapped for kit_cells.v, so that every cell's
# pins follow its .subckt line and its supply pins are on the rails.
SPICE_STEPS = ["splitnets -ports", "delete A:blackbox", "read_verilog -sv kit_cells.v",
               "hierarchy -check -top comtaf_logic", f"write_spice -neg 0 -pos {LOGIC_SUPPLY} logic.spice"]


def synthesise(folder, cells):
    """comtaf_logic mapped to kit cells by Yosys, as Verilog with bus ports (logic.v) and as SPICE
    (logic.spice); returns both texts and the CPU seconds taken. Internal nets get public names, one bit
    each, so that both netlists name them alike."""
    liberty = kit_path(LIBERTY)
    dont_use = " ".join(f"-dont_use {name}" for name in DONT_USE)
    script = [f"read_liberty -lib {liberty}",
              f"read_slang {LOGIC_RTL}",
              "synth -top comtaf_logic -flatten",
              f"dfflibmap -liberty {liberty} {dont_use}",
              f"abc -liberty {liberty} {dont_use}",
              "opt_clean -purge",
              "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
              "opt_clean -purge",
              "check -assert",
              f"stat -liberty {liberty}",
              "rename -enumerate",
              "splitnets",
              "opt_clean -purge",
              "write_verilog -noattr -noexpr logic.v",
              *SPICE_STEPS]
    folder.joinpath("kit_cells.v").write_text(cell_stubs(cells))
    folder.joinpath("synth.ys").write_text("\n".join(script) + "\n")
    for name in ("logic.v", "logic.spice"):
        folder.joinpath(name).unlink(missing_ok=True)
    _, seconds = run_tool(folder, "yosys", ["yosys", "-q", "-l", "synth.log", "-s", "synth.ys"])
    if not (folder.joinpath("logic.v").is_file() and folder.joinpath("logic.spice").is_file()):
        raise BenchError(f"Yosys wrote no netlist, see {folder / 'synth.log'}")
    return folder.joinpath("logic.v").read_text(), folder.joinpath("logic.spice").read_text(), seconds


class Cell(NamedTuple):
    name: str
    cell: str
    nodes: dict


def spice_cells(text, cells):
    """Every cell line of the written netlist, checked against the kit: each pin connected, supplies on
    their rails and no signal on a rail (constants are tie cells), only outputs left open."""
    found = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        words = line.split()
        if not re.fullmatch(r"X\d+", words[0]) or len(words) < 3:
            raise BenchError(f"the SPICE netlist holds a line that is not a cell: {line!r}")
        name, nodes, cell = words[0], words[1:-1], words[-1]
        if cell not in cells or "lpflow" in cell:
            raise BenchError(f"{name} is {cell}, not a plain sky130_fd_sc_hd cell of the kit")
        pins = cells[cell]
        if len(nodes) != len(pins):
            raise BenchError(f"{name} connects {len(nodes)} nodes to the {len(pins)} pins of {cell}")
        for pin, node in zip(pins, nodes):
            if pin.name in RAILS:
                if node != RAILS[pin.name]:
                    raise BenchError(f"{name}.{pin.name} is on {node}, not {RAILS[pin.name]}")
            elif node in RAILS.values():
                raise BenchError(f"{name}.{pin.name} is tied to the rail {node}")
            elif node.startswith("_NC") and not pin.output:
                raise BenchError(f"input {name}.{pin.name} of {cell} is not connected")
        found.append(Cell(name, cell, {pin.name: node for pin, node in zip(pins, nodes)}))
    if not found:
        raise BenchError("the SPICE netlist holds no cells")
    return found


def verilog_nets(verilog):
    """Verilog bit of every node of the written SPICE netlist."""
    nets = {}
    for high, low, name in re.findall(r"^\s*(?:wire|input|output)\s+(?:\[(\d+):(\d+)\]\s*)?(\\\S+|\w+)\s*;",
                                      verilog, re.MULTILINE):
        if high:
            bits = [(f"{name}[{bit}]", f"{name}[{bit}]") for bit in range(int(low), int(high) + 1)]
        else:
            bits = [(name.lstrip("\\"), verilog_name(name.lstrip("\\")))]
        for bit, reference in bits:
            node = spice_name(bit)
            if nets.setdefault(node, reference) != reference:
                raise BenchError(f"nets {nets[node]} and {reference} both become node {node}")
    return nets


class Flop(NamedTuple):
    name: str
    clock_pin: str
    clock: str
    outputs: list


def flop_clock(cell, pins):
    """Clock pin of a flop whose state the bench can load, None for a cell without state."""
    signals = {pin.name for pin in pins} - set(RAILS)
    clocks = signals & {"CLK", "CLK_N"}
    if not clocks and not signals & {"GATE", "GATE_N"}:
        return None
    if len(clocks) != 1 or not {"D", "Q"} <= signals or not signals <= FLOP_PINS:
        raise BenchError(f"{cell} holds state but is not a plain D flop, so its state cannot be loaded")
    return clocks.pop()


def flops_of(found, cells):
    """Every flop of the netlist with its clock node and its connected output nodes."""
    flops = []
    for item in found:
        clock = flop_clock(item.cell, cells[item.cell])
        if clock:
            outputs = [item.nodes[pin] for pin in ("Q", "Q_N")
                       if pin in item.nodes and not item.nodes[pin].startswith("_NC")]
            flops.append(Flop(item.name, clock, item.nodes[clock], outputs))
    if not flops:
        raise BenchError("the netlist holds no flops")
    held = {node for flop in flops for node in flop.outputs}
    for flop in flops:
        if flop.clock in held:
            raise BenchError(f"flop {flop.name} is clocked by a flop, so the flop outputs cannot be held")
    return flops


# gate-level calibration

class GateLevel(NamedTuple):
    code: np.ndarray
    trims: np.ndarray
    done: np.ndarray
    clocks_before: str
    clocks_after: str
    outputs: str


def verilog_name(name):
    return name if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", name) else f"\\{name} "


def gate_bench(clocks, outputs, cycles, state_cycle):
    """Icarus testbench of the mapped netlist, one line of gate_stimulus.txt for each falling clock edge.
    It prints the flops' clock nets on both sides of the falling edge that starts the logic window, and
    their output nets before it."""
    def nets(references):
        return "{" + ", ".join(f"logic_gates.{reference}" for reference in references) + "}"

    # Inputs a unit after the rising edge, outputs two units after the falling edge. The kit's
    # functional models give their flops a unit of delay and their gates none.
    return "\n".join([
        "`timescale 1ns / 1ps", "module power_gate_bench;",
        "    reg clk = 1'b1;", "    reg rst_n = 1'b0;", f"    reg [{len(THERM) - 1}:0] therm = 0;",
        f"    wire [{len(CODE) - 1}:0] code;", f"    wire [{OFFSET_BITS - 1}:0] offset_trim;",
        f"    wire [{TAIL_BITS - 1}:0] tail_trim;", "    wire cal_short, cal_ref, cal_done, cal_error;",
        f"    reg [{len(THERM)}:0] stimulus [0:{cycles - 1}];", "    integer k;", "",
        "    comtaf_logic logic_gates (.*);", "",
        "    initial begin",
        "        $readmemb(\"gate_stimulus.txt\", stimulus);",
        f"        for (k = 0; k < {cycles}; k = k + 1) begin",
        "            #1 {rst_n, therm} = stimulus[k];",
        f"            #2 if (k == {state_cycle}) $display(\"before %b %b\", {nets(clocks)}, {nets(outputs)});",
        "            #1 clk = 1'b0;",
        "            #2 $display(\"cycle %0d %b %b %b %b\", k, code, offset_trim, tail_trim, cal_done);",
        f"            if (k == {state_cycle}) $display(\"after %b\", {nets(clocks)});",
        "            #2 clk = 1'b1;", "        end",
        "        $display(\"end\");", "        $finish;", "    end", "endmodule", ""])


def read_gate_level(text, cycles, clock_count, output_count):
    """Outputs after every falling edge, and the flops' clock nets around one edge with their outputs before."""
    rows, state, ended = {}, {}, False
    try:
        for line in text.splitlines():
            words = line.split()
            if not words or re.search(r"\$finish called", line):
                continue
            if words[0] == "cycle" and len(words) == 6 and not ended:
                rows[int(words[1])] = [int(value, 2) for value in words[2:]]
            elif words[0] == "before" and len(words) == 3 and not ended:
                state["before"], state["outputs"] = words[1:]
            elif words[0] == "after" and len(words) == 2 and not ended:
                state["after"] = words[1]
            elif words == ["end"]:
                ended = True
            else:
                raise ValueError
    except ValueError:
        raise BenchError(f"cannot read the gate-level line {line!r}") from None
    if not ended or sorted(rows) != list(range(cycles)):
        raise BenchError(f"the gate-level run gave {len(rows)} cycles of {cycles}")
    lengths = {"before": clock_count, "after": clock_count, "outputs": output_count}
    if set(state) != set(lengths) or any(not re.fullmatch(f"[01]{{{lengths[key]}}}", state[key]) for key in lengths):
        raise BenchError(f"the gate-level run gave no state of {clock_count} flop clocks and {output_count} outputs")
    code, offset, tail, done = np.array([rows[k] for k in range(cycles)]).T
    return GateLevel(code, offset | tail << OFFSET_BITS, done, state["before"], state["after"], state["outputs"])


def gate_level(folder, verilog_path, clocks, outputs, stimulus, state_cycle):
    """Mapped netlist on the kit's functional cell models, one cycle for each word of stimulus."""
    models = [kit_path(name) for name in KIT_VERILOG]
    folder.joinpath("gate_stimulus.txt").write_text("".join(f"{value:0{len(THERM) + 1}b}\n" for value in stimulus))
    folder.joinpath("gate_bench.v").write_text(gate_bench(clocks, outputs, len(stimulus), state_cycle))
    _, compile_seconds = run_tool(folder, "gate_compile",
                                  ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", "gate_bench.vvp",
                                   "gate_bench.v", str(verilog_path), *map(str, models)], VVP_FAILURE)
    output, run_seconds = run_tool(folder, "gate_run", ["vvp", "-n", "gate_bench.vvp"], VVP_FAILURE)
    return read_gate_level(output, len(stimulus), len(clocks), len(outputs)), compile_seconds + run_seconds


def holds(flops, outputs, gate):
    """Node and level that each flop output is held at until the flops have taken their next state."""
    for flop, before, after in zip(flops, gate.clocks_before, gate.clocks_after):
        if (before, after) != (("0", "1") if flop.clock_pin == "CLK" else ("1", "0")):
            raise BenchError(f"flop {flop.name} sees {flop.clock_pin} go from {before} to {after} at the falling "
                             "edge of clk, not its active edge")
    return [(node, int(level)) for node, level in zip(outputs, gate.outputs)]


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


def recorded(port):
    """The record's name of a logic input (therm0 for therm[0])."""
    return re.sub(r"[\[\]]", "", port)


CODE_NODES = [spice_name(port) for port in CODE]
TRIM_NODES = [spice_name(port) for port in TRIMS]
LOGIC_SIGNALS = ["supply", *CODE_NODES, *TRIM_NODES, "cal_done"]


def logic_deck(header, netlist_file, held, record, begin, release, stop, vdd):
    kit = [] if includes_kit(Path(header).read_text()) else [f".include {kit_path(KIT_SPICE)}"]
    deck = ["comtaf power: synthesised logic on its own supply", f".include {header}", *kit,
            f".include {netlist_file}",
            "* KLU factors this many small cells about four times faster than Sparse. Gear because the",
            "* trapezoidal rule rang on the supply and once flipped a code flop in a 0.7 ns step.",
            ".option klu method=gear",
            f"vlogic {LOGIC_SUPPLY} 0 {{vdd}}",
            "vdrive vdd_drive 0 {vdd}"]

    # Inputs from the converter record, each through a kit buffer on the drive supply. The clock instead goes
    # through a clkbuf_4 on the logic supply, which stands in for the clock tree that the flow would add.
    # Every input is rebuilt as clean 100 ps edges at its crossings on a 50 ps grid, because each PWL corner
    # is a breakpoint and the recorded edges, wiggles included, cut the time step to about 80 ps.
    # The record holds no reset, which stays released through the window.
    for port in LOGIC_INPUTS:
        node = spice_name(port)
        if port == "rst_n":
            deck.append(f"v{node} {node}_pwl 0 {vdd}")
        else:
            time, values = window_of(record, recorded(port), begin, stop)
            deck += pwl_source(f"v{node}", f"{node}_pwl", time, values, vdd)
        if port == "clk":
            deck.append(f"xclock clk_pwl 0 0 {LOGIC_SUPPLY} {LOGIC_SUPPLY} clk sky130_fd_sc_hd__clkbuf_4")
        else:
            deck.append(f"xdrive_{node} {node}_pwl 0 0 vdd_drive vdd_drive {node} sky130_fd_sc_hd__buf_1")

    # The run starts with clk high and every flop output held at its gate-level state, so the operating
    # point gives the flops their next state at D. The holds open after the falling edge has taken it.
    # They are switches rather than .ic because ngspice slows every operating-point iteration for each
    # .ic node, and .ic on the nets alone cost more than a quarter of the window's run.
    deck += ["vclamp clamp_high 0 {vdd}",
             f"vhold clamp_hold 0 pwl(0 {vdd} {release - begin:.6e} {vdd} {release - begin + EDGE_S:.6e} 0)",
             f".model clamp sw vt={vdd / 2} vh=0 ron=1 roff=1e12"]
    deck += [f"sclamp{index} {node} {'clamp_high' if level else '0'} clamp_hold 0 clamp"
             for index, (node, level) in enumerate(held)]

    # every output loaded by a buffer, as in comtaf_adc
    for port in LOGIC_OUTPUTS:
        node = spice_name(port)
        deck.append(f"xload_{node} {node} 0 0 vdd_drive vdd_drive load_{node} sky130_fd_sc_hd__buf_1")

    saved = [f"v({name})" for name in LOGIC_SIGNALS[1:]]
    deck += [".control", "set num_threads=1", "save i(vlogic) " + " ".join(saved), f"tran 1n {stop - begin:.6e}",
             "set wr_vecnames", "set wr_singlescale", "let supply = -i(vlogic)",
             "wrdata logic.txt supply " + " ".join(saved), ".endc", ".end"]
    return "\n".join(deck) + "\n"


# OpenROAD's figure

def input_vcd(record, begin, stop, vdd):
    """VCD of the logic's inputs from begin to stop on the edges that drive the transistor-level window,
    in picoseconds from begin, reset released."""
    ids = {port: chr(ord("a") + index) for index, port in enumerate(LOGIC_INPUTS)}
    changes = {}
    start = {"rst_n": 1}
    for port in LOGIC_INPUTS:
        if port == "rst_n":
            continue
        time, values = window_of(record, recorded(port), begin, stop)
        high, edges = clean_edges(time, values, vdd / 2)
        start[port] = int(high)
        for index, moment in enumerate(edges):
            level = int(high) ^ (index + 1) % 2
            changes.setdefault(round(moment * 1e12), []).append(f"{level}{ids[port]}")
    end = round((stop - begin) * 1e12)
    lines = ["$timescale 1ps $end", "$scope module comtaf_logic $end"]
    for port in LOGIC_INPUTS:
        name = re.sub(r"\[", " [", port)
        lines.append(f"$var wire 1 {ids[port]} {name} $end")
    lines += ["$upscope $end", "$enddefinitions $end", "#0", "$dumpvars",
              *[f"{start[port]}{ids[port]}" for port in LOGIC_INPUTS], "$end"]
    for moment in sorted(changes):
        lines += [f"#{moment}", *changes[moment]]
    lines.append(f"#{end}")
    return "\n".join(lines) + "\n"


def routed_block():
    """The flow's routed block and its extraction, if build/flow holds them newer than the logic's sources."""
    if not (ROUTED_ODB.is_file() and ROUTED_SPEF.is_file()):
        return None
    built = min(ROUTED_ODB.stat().st_mtime, ROUTED_SPEF.stat().st_mtime)
    return None if any(source.stat().st_mtime > built for source in FLOW_SOURCES) else (ROUTED_ODB, ROUTED_SPEF)


def flow_power(folder, vcd_path, netlist_path, routed):
    """Total power of OpenROAD's report_power at tt with the inputs' activity from the VCD, on the routed
    block (its database and extraction) or else on the synthesised netlist with bus ports."""
    cell_lef = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
    tech_lef = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
    env = {"LIBERTY": str(kit_path(LIBERTY)), "SDC": str(FLOW_SDC), "VCD": str(vcd_path), "REPORT_DIR": str(folder)}
    if routed:
        env.update(DESIGN_ODB=str(routed[0]), DESIGN_SPEF=str(routed[1]))
    else:
        env.update(DESIGN_NETLIST=str(netlist_path), TECH_LEF=str(kit_path(tech_lef)), CELL_LEF=str(kit_path(cell_lef)))
    output, seconds = run_tool(folder, "openroad", ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                                                    str(POWER_TCL)], r"^(\[ERROR|Error)|\[WARNING STA-14\d\d\]", env)
    annotated = re.findall(r"^Annotated (\d+) pin activities", output, re.MULTILINE)
    if annotated != [str(len(LOGIC_INPUTS))]:
        raise BenchError(f"OpenROAD took the activity of {' '.join(annotated) or 'no'} pins from the VCD, not of the "
                         f"{len(LOGIC_INPUTS)} inputs, see {folder / 'openroad.log'}")
    total = re.findall(r"^logic_power_w = (\S+)$", output, re.MULTILINE)
    if len(total) != 1:
        raise BenchError(f"OpenROAD gave no power, see {folder / 'openroad.log'}")
    watts = float(total[0])
    if not 0 < watts < 1:
        raise BenchError(f"OpenROAD gave a logic power of {watts} W")
    return watts, seconds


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
    held = word(logic, TRIM_NODES, logic.scale, level)
    if np.any(held != trims):
        moved = held[held != trims][0]
        raise BenchError(f"the trims move to {moved:#05x} in the logic window, away from {trims:#05x} of the "
                         "gate-level run")

    gates = word(logic, CODE_NODES, edges, level)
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
        title = "comtaf power: the converter with its logic, calibration and then the sine bench's conversion"
        _, converter_seconds = run(folder, "record", convert.calibrated_deck(
            title, header, netlist, PERIOD, convert.stimulus(PERIOD), SAMPLES))
        source = folder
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
    cells = kit_cells(kit_path(KIT_SPICE), kit_path(KIT_BLACKBOX))
    verilog, spice, synthesis_seconds = synthesise(folder, cells)
    found = spice_cells(spice, cells)
    flops = flops_of(found, cells)
    nets = verilog_nets(verilog)
    outputs = list(dict.fromkeys(node for flop in flops for node in flop.outputs))
    ports = {spice_name(port) for port in LOGIC_INPUTS + LOGIC_OUTPUTS}
    missing = sorted(({flop.clock for flop in flops} | set(outputs) | ports) - set(nets))
    if missing:
        raise BenchError(f"the mapped Verilog lacks nets {' '.join(missing[:5])}")

    # Reset and calibration on the kit's functional models, because at transistor level they would cost
    # about eight times the window that we take the power from.
    stimulus, first_cycle = gate_stimulus(values)
    state_cycle = first_cycle + WINDOW_WORD
    gate, gate_seconds = gate_level(folder, folder / "logic.v", [nets[flop.clock] for flop in flops],
                                    [nets[node] for node in outputs], stimulus, state_cycle)
    check_gate_level(gate, values, codes, first_cycle, state_cycle)
    held = holds(flops, outputs, gate)

    # Conversion window at transistor level, from the high clock phase before the falling edge that
    # registers the window's first word, with the flops held at the gate-level state until a nanosecond
    # after that edge.
    state_edge = falling[FIRST_SAMPLE + 1 + WINDOW_WORD]
    begin = state_edge - PERIOD / 4
    release = state_edge + 1e-9
    logic_start = edge_near(rising, state_edge + PERIOD / 2, PERIOD)
    window_edges = np.array([edge_near(rising, logic_start + k * PERIOD, PERIOD)
                             for k in range(1, LOGIC_CYCLES + 1)])
    logic_finish = window_edges[-1]
    logic_stop = logic_finish + 0.5e-9
    _, logic_seconds = run(folder, "logic", logic_deck(header, folder / "logic.spice", held, record,
                                                      begin, release, logic_stop, vdd))
    logic = read_logic(folder / "logic.txt", LOGIC_SIGNALS, logic_stop - begin)
    logic = WrData(logic.names, logic.scale + begin, logic.values)

    # the code at a rising edge is that of the word registered a cycle and a half before
    window = slice(WINDOW_WORD, WINDOW_WORD + LOGIC_CYCLES)
    check_window(logic, window_edges, level, int(gate.trims[state_cycle]), codes[window], values[window])

    # OpenROAD on the same window's inputs
    folder.joinpath("inputs.vcd").write_text(input_vcd(record, logic_start, logic_finish, vdd))
    routed = routed_block()
    flow_watts, flow_seconds = flow_power(folder, folder / "inputs.vcd", folder / "logic.v", routed)

    analog = average_power(record.scale, record["supply"], vdd, start, finish)
    ibias = average_power(record.scale, record["ibias"], vdd, start, finish)
    logic_power = average_power(logic.scale, logic["supply"], vdd, logic_start, logic_finish)
    window_rate = toggle_rate(values[WINDOW_WORD:WINDOW_WORD + LOGIC_CYCLES + 1])
    record_rate = toggle_rate(values)
    total_seconds = cpu_seconds() + cpu_seconds(resource.RUSAGE_SELF) - start_seconds
    flow_name = "logic_flow_mw" if routed else "logic_netlist_mw"

    # analog_mw holds the ibias branch too, because the fixture's 25 uA source draws from vdd
    print(f"analog_mw = {analog * 1e3:.4f}")
    print(f"ibias_mw = {ibias * 1e3:.4f}")
    print(f"logic_mw = {logic_power * 1e3:.4f}")
    print(f"power_mw = {(analog + logic_power) * 1e3:.4f}")
    print(f"logic_cells = {len(found)}")
    print(f"{flow_name} = {flow_watts * 1e3:.4f}")
    print(f"# logic over the same window: {logic_power * 1e3:.4f} mW as kit cells at transistor level (logic_mw), "
          f"{flow_watts * 1e3:.4f} mW from OpenROAD's report_power ({flow_name})")
    if routed:
        print(f"# {flow_name} is the flow's routed block in {FLOW_DIR}, tt Liberty and typical extraction, with "
              "the inputs' activity from the window's VCD carried through the logic by OpenSTA")
    else:
        print(f"# {flow_name} is the bench's synthesised netlist with the tt Liberty, without wires or a clock "
              f"tree, because {FLOW_DIR} holds no routed block built from the current sources (make flow); the "
              "inputs' activity is from the window's VCD, carried through the logic by OpenSTA")
    print(f"# analog {start * 1e9:.3f} to {finish * 1e9:.3f} ns, {SAMPLES} samples; logic {logic_start * 1e9:.3f} "
          f"to {logic_finish * 1e9:.3f} ns, {LOGIC_CYCLES} samples")
    print(f"# thermometer bits that change a cycle: {window_rate:.2f} in the logic window, {record_rate:.2f} over the "
          "record")
    print(f"# CPU seconds: calibration and record {converter_seconds:.0f}, replay {replay_seconds:.0f}, "
          f"synthesis {synthesis_seconds:.0f}, gate level {gate_seconds:.0f}, logic window {logic_seconds:.0f}, "
          f"OpenROAD {flow_seconds:.0f}, total {total_seconds:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, KeyError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
