import importlib.util
import os
import re
import shlex
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from measure import WrData

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "power.py"
spec = importlib.util.spec_from_file_location("power_bench", SCRIPT)
power = importlib.util.module_from_spec(spec)
spec.loader.exec_module(power)

sys.path.insert(0, str(ROOT / "benches"))
from linearity import LEAF_FILES, TrimSearch  # noqa: E402

PORTS = (["clk", "rst_n"] + [f"therm[{k}]" for k in range(15)] + [f"code[{b}]" for b in range(4)]
         + [f"offset_trim[{b}]" for b in range(6)] + [f"tail_trim[{b}]" for b in range(5)]
         + ["cal_short", "cal_ref", "cal_done", "cal_error"])
PINS = {"sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
        "sky130_fd_sc_hd__conb_1": ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"],
        "sky130_fd_sc_hd__dfrtn_1": ["CLK_N", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
        "sky130_fd_sc_hd__dfstp_1": ["CLK", "D", "SET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
        "sky130_fd_sc_hd__dlxtn_1": ["D", "GATE_N", "VGND", "VNB", "VPB", "VPWR", "Q"],
        "sky130_fd_sc_hd__sdfxtp_1": ["CLK", "D", "SCD", "SCE", "VGND", "VNB", "VPB", "VPWR", "Q"]}
PERIOD = 8e-9
LEVEL = 0.9

# cal_done edges as the logic's header gives them, with the reference and without
DONE_EDGES = [int(edge) for edge in re.findall(r"cal_done rises at edge (\d+)", power.LOGIC_RTL.read_text())]


def mapped(body, ports=PORTS):
    header = ", ".join(f"\\{port} " if "[" in port else port for port in ports)
    return f"module comtaf_logic({header});\n  wire _001_;\n{body}\nendmodule\n"


FLOP = """  sky130_fd_sc_hd__dfrtn_1 _100_ (
    .CLK_N(clk),
    .D(\\therm[3] ),
    .Q(\\window_base[0] ),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__inv_1 _101_ (
    .A(\\window_base[0] ),
    .Y(\\code[2] )
  );
  sky130_fd_sc_hd__conb_1 _102_ (
    .HI(_001_)
  );"""


def test_the_record_is_the_sine_bench():
    config = tomllib.loads((ROOT / "signoff" / "comtaf.toml").read_text())
    sine = [bench for bench in config["bench"] if bench["name"] == "sine"]
    assert len(sine) == 1
    options = shlex.split(sine[0]["command"])
    assert options[:2] == ["python3", "benches/convert.py"]
    assert options[options.index("--kind") + 1] == power.KIND == "sine"
    assert float(options[options.index("--period") + 1]) == pytest.approx(power.PERIOD)
    assert power.PERIOD == pytest.approx(1 / 125e6)
    assert power.SAMPLES == 64 and power.convert.SINE_HZ == pytest.approx(55.3e6)
    assert power.SAMPLES >= power.WINDOW_WORD + power.LOGIC_CYCLES + 1


def test_trims_are_six_offset_and_five_tail_bits():
    assert power.TRIMS == [f"off{b}" for b in range(6)] + [f"tail{b}" for b in range(5)]
    assert power.LOGIC_SIGNALS.count("off5") == 1


def test_gate_netlist_maps_pins_and_supplies():
    text, nodes, cells = power.gate_netlist(mapped(FLOP), PINS)
    assert cells == 3
    assert nodes[:3] == ["clk", "rst_n", "therm0"]
    assert "off5" in nodes and "tail0" in nodes and "tail5" not in nodes
    lines = text.splitlines()
    assert lines[0].startswith(".subckt comtaf_logic_gates clk rst_n therm0 ")
    assert lines[0].endswith(" cal_error vdd vss")
    assert "x_100 clk therm3 rst_n vss vss vdd vdd window_base_0 sky130_fd_sc_hd__dfrtn_1" in lines
    assert "x_101 window_base_0 vss vss vdd vdd code2 sky130_fd_sc_hd__inv_1" in lines
    assert "x_102 vss vss vdd vdd _001 open__102_LO sky130_fd_sc_hd__conb_1" in lines


@pytest.mark.parametrize("body, ports, message", [
    (FLOP.replace("inv_1", "lpflow_inputiso0n_1"), PORTS, "not in the kit"),
    (FLOP.replace("\\therm[3] ", "1'h0"), PORTS, "constant"),
    (FLOP + "\n  assign \\code[3]  = _001_;", PORTS, "assign"),
    (FLOP, PORTS[:-1], "ports"),
    (FLOP, [port for port in PORTS if port != "offset_trim[5]"], "ports"),
    ("", PORTS, "no cells"),
])
def test_gate_netlist_refuses(body, ports, message):
    with pytest.raises(power.BenchError, match=message):
        power.gate_netlist(mapped(body, ports), PINS)


@pytest.mark.parametrize("cell, clock", [("sky130_fd_sc_hd__dfrtn_1", "CLK_N"), ("sky130_fd_sc_hd__dfstp_1", "CLK"),
                                         ("sky130_fd_sc_hd__inv_1", None), ("sky130_fd_sc_hd__conb_1", None)])
def test_flop_clock(cell, clock):
    assert power.flop_clock(cell, PINS[cell]) == clock


@pytest.mark.parametrize("cell", ["sky130_fd_sc_hd__dlxtn_1", "sky130_fd_sc_hd__sdfxtp_1"])
def test_flop_clock_refuses_state_it_cannot_load(cell):
    with pytest.raises(power.BenchError, match="cannot be loaded"):
        power.flop_clock(cell, PINS[cell])


def test_flop_instances():
    escaped = FLOP.replace("_100_ (", "\\reset_sync[0]$dff  (")
    assert power.flop_instances(mapped(escaped), PINS) == [
        power.Flop("reset_sync[0]$dff", "sky130_fd_sc_hd__dfrtn_1", "CLK_N", "\\window_base[0]", None)]
    with pytest.raises(power.BenchError, match="no flops"):
        power.flop_instances(mapped(FLOP.split("  sky130_fd_sc_hd__inv_1")[1].join(["  sky130_fd_sc_hd__inv_1", ""])),
                             PINS)
    divided = FLOP + """
  sky130_fd_sc_hd__dfrtn_1 _103_ (
    .CLK_N(\\window_base[0] ),
    .D(\\therm[4] ),
    .Q(\\code[3] ),
    .RESET_B(rst_n)
  );"""
    with pytest.raises(power.BenchError, match="_103_ is clocked by a flop"):
        power.flop_instances(mapped(divided), PINS)


def test_gate_bench_connects_every_port_and_reads_every_flop():
    flops = [power.Flop("_100_", "sky130_fd_sc_hd__dfrtn_1", "CLK_N", "_001_", None),
             power.Flop("reset_sync[0]$dff", "sky130_fd_sc_hd__dfstp_1", "CLK", "reset_n", None)]
    text = power.gate_bench(PORTS, flops, 164, 68)
    assert ".\\offset_trim[5] (offset_trim[5])" in text and ".clk(clk)" in text
    assert "wire [5:0] offset_trim;" in text and "wire [4:0] tail_trim;" in text
    assert "reg [15:0] stimulus [0:163];" in text
    assert text.count("if (k == 68) begin") == 2
    assert '$display("flop _100_ %b %b", logic_gates._100_.CLK_N, logic_gates._100_.Q);' in text
    assert '$display("clock _100_ %b", logic_gates._100_.CLK_N);' in text
    assert "logic_gates.\\reset_sync[0]$dff .CLK" in text
    lines = text.splitlines()
    flop_line = lines.index('                $display("flop _100_ %b %b", logic_gates._100_.CLK_N, '
                            'logic_gates._100_.Q);')
    clock_line = lines.index('                $display("clock _100_ %b", logic_gates._100_.CLK_N);')
    assert flop_line < lines.index("            #1 clk = 1'b0;") < clock_line
    with pytest.raises(power.BenchError, match="widths"):
        power.gate_bench([port for port in PORTS if port != "offset_trim[5]"], flops, 164, 68)


FLOPS = [power.Flop("_100_", "sky130_fd_sc_hd__dfrtn_1", "CLK_N", "\\code[2]", None),
         power.Flop("_101_", "sky130_fd_sc_hd__dfstp_1", "CLK", "\\window_base[0]", "_007_")]
STATE = ("flop _100_ 1 1", "flop _101_ 0 0", "clock _100_ 0", "clock _101_ 1")


def gate_output(rows, state=STATE):
    lines = [f"cycle {k} {code:04b} {offset:06b} {tail:05b} {done}"
             for k, (code, offset, tail, done) in enumerate(rows)]
    return "\n".join([*lines[:1], *state, *lines[1:], "end", "gate_bench.v:60: $finish called at 1312000 (1ps)"])


def test_read_gate_level_packs_the_trims():
    gate = power.read_gate_level(gate_output([(3, 0b100000, 0b10000, 0), (15, 0b000001, 0b00011, 1)]), 2, FLOPS)
    assert list(gate.code) == [3, 15]
    assert list(gate.trims) == [0b10000_100000, 0b00011_000001]
    assert list(gate.done) == [0, 1]
    assert gate.state == {"_100_": (1, 0, 1), "_101_": (0, 1, 0)}


@pytest.mark.parametrize("text, message", [
    (gate_output([(3, 32, 16, 0)]).replace("0011", "00x1"), "cannot read"),
    (gate_output([(3, 32, 16, 0)]).replace("end", "VCD warning"), "cannot read"),
    (gate_output([(3, 32, 16, 0)]).replace("\nend", ""), "cycles"),
    (gate_output([(3, 32, 16, 0)]), "cycles"),
    (gate_output([(3, 32, 16, 0)] * 2, state=STATE[:3]), "flops"),
    (gate_output([(3, 32, 16, 0)] * 2, state=STATE[1:]), "flops"),
    (gate_output([(3, 32, 16, 0)] * 2, state=("flop _100_ 1 z", *STATE[1:])), "cannot read"),
])
def test_read_gate_level_refuses(text, message):
    with pytest.raises(power.BenchError, match=message):
        power.read_gate_level(text, 2, FLOPS)


def test_clamps_hold_each_output_at_its_state():
    state = {"_100_": (1, 0, 1), "_101_": (0, 1, 0)}
    assert power.clamps(FLOPS, state, PORTS) == [("code2", 1), ("window_base_0", 0), ("_007", 1)]
    for wrong in [(0, 1, 1), (1, 1, 1), (0, 0, 1)]:
        with pytest.raises(power.BenchError, match="not its active edge"):
            power.clamps(FLOPS, {**state, "_100_": wrong}, PORTS)


def test_loaded_netlist_adds_the_holds():
    gates = (".subckt comtaf_logic_gates clk code2 vdd vss\nx_100 clk a vss vss vdd vdd code2 cell\n"
             ".ends comtaf_logic_gates\n")
    lines = power.loaded_netlist(gates, [("code2", 1), ("_007", 0)]).splitlines()
    assert lines == [".subckt comtaf_logic_loaded clk code2 vdd vss clamp_high clamp_hold",
                     "x_100 clk a vss vss vdd vdd code2 cell",
                     "sclamp0 code2 clamp_high clamp_hold vss clamp",
                     "sclamp1 _007 vss clamp_hold vss clamp",
                     ".ends comtaf_logic_loaded"]
    with pytest.raises(power.BenchError, match="not the subcircuit"):
        power.loaded_netlist(gates.replace(".ends comtaf_logic_gates", ".ends"), [])


def test_clean_edges_snap_to_the_grid_and_drop_glitches():
    time = np.array([0.0, 1.00e-9, 1.10e-9, 3.00e-9, 3.04e-9, 3.08e-9, 3.12e-9, 5.0e-9, 5.1e-9, 8e-9])
    values = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    high, edges = power.clean_edges(time, values, 0.9)
    assert not high
    assert edges == pytest.approx([1.05e-9, 5.05e-9])


def test_clean_edges_fold_an_edge_at_the_start_into_the_state():
    time = np.array([0.0, 0.05e-9, 4e-9, 4.1e-9, 8e-9])
    values = np.array([0.9, 1.8, 1.8, 0.0, 0.0])
    high, edges = power.clean_edges(time, values, 0.9)
    assert high
    assert edges == pytest.approx([4.05e-9])


def test_pwl_source_gives_clean_edges():
    time = np.linspace(0, 40e-9, 4001)
    values = 1.8 * (np.sin(2 * np.pi * time / 16e-9 + 0.3) > 0) + 0.01 * np.sin(2 * np.pi * time / 0.37e-9)
    lines = power.pwl_source("vx", "x", time, values, 1.8)
    assert lines[0] == "vx x 0 pwl(" and lines[-1] == "+ )"
    numbers = np.array([float(word) for line in lines[1:-1] for word in line[2:].split()])
    moments, levels = numbers[0::2], numbers[1::2]
    assert np.all(np.diff(moments) > 0)
    assert set(levels) == {0.0, 1.8}
    assert moments.size == 1 + 2 * 5
    assert np.diff(moments)[1::2] == pytest.approx(np.full(5, 100e-12))


def test_window_of_starts_the_time_axis_at_the_window():
    wave = WrData(("x",), np.array([0.0, 1.0, 2.0, 3.0, 4.0]), np.array([[0.0, 10.0, 20.0, 30.0, 40.0]]))
    time, values = power.window_of(wave, "x", 1.5, 3.25)
    assert time == pytest.approx([0.0, 0.5, 1.5, 1.75])
    assert values == pytest.approx([15.0, 20.0, 30.0, 32.5])


def record_text(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a\n.ends\n" for cell in LEAF_FILES))
    return power.convert.calibrated_deck("title", str(header), str(netlist), power.PERIOD,
                                         power.convert.stimulus(power.PERIOD), power.SAMPLES)


def test_record_deck_writes_the_ibias_branch(tmp_path):
    text = record_text(tmp_path)
    assert "sin(0 0.2 5.530000e+07" in text
    lines = text.splitlines()
    assert "ibias vdd ibias 25u" in lines and "ribias vdd ibias 10meg" in lines
    assert "let ibias_branch = @ibias[current] + @ribias[i]" in lines
    save = [line for line in lines if line.startswith("save ")]
    assert len(save) == 1 and "@ibias[current] @ribias[i]" in save[0]
    written = [line for line in lines if line.startswith("wrdata record.txt ")]
    assert len(written) == 1 and " ibias_branch " in written[0]


def test_logic_record_names_must_match(tmp_path):
    path = tmp_path / "logic.txt"
    path.write_text(" time supply v(code0)\n 0 1e-3 0\n 1e-9 1e-3 1.8\n")
    message = r"holds v\(code0\) in column 3, where the logic deck writes v\(code1\)"
    with pytest.raises(power.MeasureError, match=message):
        power.read_logic(path, ["supply", "code1"], 1e-9)
    assert power.read_logic(path, ["supply", "code0"], 1e-9)["code0"][1] == pytest.approx(1.8)
    with pytest.raises(power.BenchError, match="ends at"):
        power.read_logic(path, ["supply", "code0"], 2e-9)


def test_packed_words():
    rows = np.zeros((3, 15), dtype=int)
    rows[1, :3] = 1
    rows[2, 14] = 1
    assert list(power.packed(rows)) == [0, 0b111, 1 << 14]
    for wrong in (rows[:, :14], rows[:0], np.where(rows, 2, 0), rows[0]):
        with pytest.raises(power.BenchError, match="rows of 15 bits"):
            power.packed(wrong)


def test_gate_stimulus_resets_calibrates_then_plays_the_words():
    stimulus, first = power.gate_stimulus([0b111, 0x7FFF])
    released = 1 << 15
    assert first == power.RESET_CYCLES + power.CALIBRATION_CYCLES
    assert stimulus[:power.RESET_CYCLES] == [power.CALIBRATION_WORD] * power.RESET_CYCLES
    assert set(stimulus[power.RESET_CYCLES:first]) == {released | power.CALIBRATION_WORD}
    assert stimulus[first:] == [released | 0b111, released | 0x7FFF, released | power.CALIBRATION_WORD]
    assert power.CALIBRATION_CYCLES > max(DONE_EDGES) + 2


# A gate-level run of the recorded words: calibrated by the cycle before the first word, then the code
# of word j after cycle FIRST + j + 1.

FIRST = 20
TRIM_WORD = 0b10011_101101
WORDS = np.array([(1 << (k % 16)) - 1 for k in range(12)])


def gate_run(values=WORDS, done_cycle=FIRST - 3):
    cycles = FIRST + len(values) + 1
    cycle = np.arange(cycles)
    codes = np.zeros(cycles, dtype=int)
    codes[FIRST + 1:] = power.ones(values)
    done = (cycle >= done_cycle).astype(int)
    return power.GateLevel(codes, np.where(done, TRIM_WORD, 0b10000_100000), done, {})


def test_check_gate_level_codes_every_word():
    codes = power.ones(WORDS)
    power.check_gate_level(gate_run(), WORDS, codes, FIRST, FIRST + 1)

    with pytest.raises(power.BenchError, match="not calibrated"):
        power.check_gate_level(gate_run(done_cycle=FIRST), WORDS, codes, FIRST, FIRST + 1)
    gate = gate_run()
    fallen = gate.done.copy()
    fallen[FIRST + 5] = 0
    with pytest.raises(power.BenchError, match="cal_done falls"):
        power.check_gate_level(gate._replace(done=fallen), WORDS, codes, FIRST, FIRST + 1)
    moved = gate.trims.copy()
    moved[FIRST + 5] ^= 1
    with pytest.raises(power.BenchError, match="trims move"):
        power.check_gate_level(gate._replace(trims=moved), WORDS, codes, FIRST, FIRST + 1)
    with pytest.raises(power.BenchError, match="12 cycles"):
        power.check_gate_level(gate._replace(code=gate.code[:12]), WORDS, codes, FIRST, FIRST + 1)
    with pytest.raises(power.BenchError, match="outside the recorded words"):
        power.check_gate_level(gate, WORDS, codes, FIRST, FIRST + len(WORDS))
    with pytest.raises(power.BenchError, match="11 codes for 12 words"):
        power.check_gate_level(gate, WORDS, codes[:-1], FIRST, FIRST + 1)


def test_check_gate_level_refuses_codes_unlike_the_replay_or_the_count():
    codes = power.ones(WORDS)
    gate = gate_run()
    wrong = gate.code.copy()
    wrong[FIRST + 4] ^= 1
    with pytest.raises(power.BenchError, match="1 codes of 12 .* first sample 3"):
        power.check_gate_level(gate._replace(code=wrong), WORDS, codes, FIRST, FIRST + 1)
    replayed = codes.copy()
    replayed[7] ^= 2
    with pytest.raises(power.BenchError, match="1 codes of 12 .* first sample 7"):
        power.check_gate_level(gate, WORDS, replayed, FIRST, FIRST + 1)
    bubbles = WORDS.copy()
    bubbles[5] = 0b10000
    with pytest.raises(power.BenchError, match="1 codes of 12 .* first sample 5"):
        power.check_gate_level(gate, bubbles, codes, FIRST, FIRST + 1)


def window_record(edges, codes, trims=TRIM_WORD, **changes):
    """The logic window's outputs, each code from half a period before its edge."""
    time = np.arange(0, edges[-1] + PERIOD, PERIOD / 16)
    index = np.clip(np.searchsorted(edges - PERIOD / 2, time, side="right") - 1, 0, None)
    columns = {f"code{b}": (codes[index] >> b) & 1 for b in range(4)}
    columns.update({name: np.full(time.size, (trims >> b) & 1) for b, name in enumerate(power.TRIMS)})
    columns["cal_done"] = np.ones(time.size)
    for name, flipped in changes.items():
        columns[name] = np.where(flipped(time), 1 - columns[name], columns[name])
    return WrData(tuple(power.LOGIC_SIGNALS), time,
                  np.array([np.zeros(time.size), *[1.8 * columns[name] for name in power.LOGIC_SIGNALS[1:]]]))


def test_check_window_holds_the_trims_and_codes_every_word():
    edges = np.arange(1, 10) * PERIOD + PERIOD / 2
    values = WORDS[1:10]
    codes = power.ones(values)
    power.check_window(window_record(edges, codes), edges, LEVEL, TRIM_WORD, codes, values)

    def late(time):
        return time > 6 * PERIOD

    with pytest.raises(power.BenchError, match="cal_done falls"):
        power.check_window(window_record(edges, codes, cal_done=late), edges, LEVEL, TRIM_WORD, codes, values)
    with pytest.raises(power.BenchError, match="trims move"):
        power.check_window(window_record(edges, codes, tail2=late), edges, LEVEL, TRIM_WORD, codes, values)
    with pytest.raises(power.BenchError, match="trims move to 0x4ed .* away from 0x4ad"):
        power.check_window(window_record(edges, codes), edges, LEVEL, TRIM_WORD ^ 0x040, codes, values)
    with pytest.raises(power.BenchError, match="1 codes of 9"):
        power.check_window(window_record(edges, codes, code3=lambda time: np.abs(time - edges[4]) < PERIOD / 4),
                           edges, LEVEL, TRIM_WORD, codes, values)
    replayed = codes.copy()
    replayed[2] ^= 1
    with pytest.raises(power.BenchError, match="1 codes of 9"):
        power.check_window(window_record(edges, codes), edges, LEVEL, TRIM_WORD, replayed, values)
    bubbles = values.copy()
    bubbles[6] ^= 1 << 14
    with pytest.raises(power.BenchError, match="1 codes of 9"):
        power.check_window(window_record(edges, codes), edges, LEVEL, TRIM_WORD, codes, bubbles)


def test_run_tool_fails_on_a_tool_error(tmp_path):
    with pytest.raises(power.BenchError, match="see"):
        power.run_tool(tmp_path, "false", ["false"])
    with pytest.raises(power.BenchError, match="see"):
        power.run_tool(tmp_path, "echo", ["echo", "WARNING: not enough words"], r"warning")
    assert power.run_tool(tmp_path, "echo", ["echo", "fine"], r"warning")[0] == "fine\n"
    assert (tmp_path / "echo.log").read_text() == "fine\n"

    # a net named like a failure is no failure
    assert power.run_tool(tmp_path, "vvp", ["echo", "clock cal_error_q 1"], power.VVP_FAILURE)
    with pytest.raises(power.BenchError, match="see"):
        power.run_tool(tmp_path, "vvp", ["echo", "WARNING: gate_bench.v:40: $readmemb: not enough words"],
                       power.VVP_FAILURE)


def test_toggle_rate():
    assert power.toggle_rate(np.array([0b000, 0b111, 0b101])) == pytest.approx(2.0)
    assert power.toggle_rate(np.array([0b101, 0b000, 0b111])) == pytest.approx(2.5)
    with pytest.raises(power.BenchError):
        power.toggle_rate(np.array([7]))


# Kit runs: the real logic on the kit's functional models, and the flop cells in ngspice

def kit_header(folder):
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    names = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
             "continuous/models_diodes.spice", "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice", "corners/tt.spice", "corners/tt/specialized_cells.spice",
             "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]
    header = folder / "header.spice"
    header.write_text("\n".join([".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1",
                                 ".param mismatch_factor=1", *[f".include {models / name}" for name in names],
                                 ".temp 27", ".param vdd=1.8",
                                 f".include {Path(os.environ['PDK_ROOT']) / power.KIT_SPICE}", ""]))
    return header


@pytest.fixture(scope="module")
def synthesised(tmp_path_factory):
    folder = tmp_path_factory.mktemp("power_logic")
    verilog, _ = power.synthesise(folder)
    kit = power.kit_pins(Path(os.environ["PDK_ROOT"]) / power.KIT_SPICE)
    return folder, verilog, kit


@pytest.mark.parametrize("therm, trims, code, done_edge", [
    # no ones: every offset trial kept, the reference check times out
    (0, 0b10000_111111, 0, DONE_EDGES[1]),
    # all ones: every offset trial cleared, every tail trial kept
    (0x7FFF, 0b11111_000000, 15, DONE_EDGES[0]),
])
def test_gate_level_calibrates_the_mapped_logic(synthesised, therm, trims, code, done_edge):
    folder, verilog, kit = synthesised
    flops = power.flop_instances(verilog, kit)
    assert {flop.cell for flop in flops} <= {"sky130_fd_sc_hd__dfrtn_1", "sky130_fd_sc_hd__dfstp_1"}
    release = 2
    stimulus = [(1 << 15 if cycle >= release else 0) | therm for cycle in range(max(DONE_EDGES) + 10)]
    gate, _ = power.gate_level(folder, folder / "logic.v", power.module_ports(verilog), flops, stimulus,
                               len(stimulus) - 2)
    assert list(gate.trims[-3:]) == [trims] * 3
    assert list(gate.code[-3:]) == [code] * 3
    assert len(DONE_EDGES) == 2
    assert int(np.argmax(gate.done)) == release + done_edge - 1
    assert {(before, after) for before, after, _ in gate.state.values()} == {(1, 0), (0, 1)}



def test_gate_level_codes_the_recorded_words_as_the_replay_does(synthesised, tmp_path):
    folder, verilog, kit = synthesised
    flops = power.flop_instances(verilog, kit)

    # thermometer words of every code, then words with bubbles
    generator = np.random.default_rng(5)
    rows = [[int(k < code) for k in range(15)] for code in generator.integers(0, 16, 40)]
    rows += [list(generator.integers(0, 2, 15)) for _ in range(8)]
    values = power.packed(rows)
    codes = power.convert.replay(tmp_path, np.array(rows))
    stimulus, first = power.gate_stimulus(values)
    gate, _ = power.gate_level(folder, folder / "logic.v", power.module_ports(verilog), flops, stimulus,
                               first + power.WINDOW_WORD)
    power.check_gate_level(gate, values, codes, first, first + power.WINDOW_WORD)
    assert list(codes) == list(power.ones(values))

# Two flops of the kit, one on clk and one on clk through an inverter. D is the opposite of the held state,
# so the outputs read the holds until they open and the flops' own capture after.

SMALL = """  sky130_fd_sc_hd__dfrtn_1 _100_ (
    .CLK_N(clk),
    .D(\\therm[0] ),
    .Q(\\code[0] ),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__clkinv_1 _101_ (
    .A(clk),
    .Y(_001_)
  );
  sky130_fd_sc_hd__dfstp_1 _102_ (
    .CLK(_001_),
    .D(\\therm[1] ),
    .Q(_002_),
    .SET_B(rst_n)
  );
  sky130_fd_sc_hd__inv_1 _103_ (
    .A(_002_),
    .Y(\\code[1] )
  );
"""


def small_logic():
    ties = [port for port in PORTS
            if port not in ("clk", "rst_n", "code[0]", "code[1]") and not port.startswith("therm")]
    body = SMALL + "".join(f"  sky130_fd_sc_hd__conb_1 _2{k:02d}_ (\n    .LO(\\{port} )\n  );\n" if "[" in port
                           else f"  sky130_fd_sc_hd__conb_1 _2{k:02d}_ (\n    .LO({port})\n  );\n"
                           for k, port in enumerate(ties))
    return mapped(body)


def test_held_flops_take_their_next_state_at_the_falling_edge(tmp_path):
    vdd = 1.8
    kit = power.kit_pins(Path(os.environ["PDK_ROOT"]) / power.KIT_SPICE)
    verilog = small_logic()
    gates, nodes, _ = power.gate_netlist(verilog, kit)
    flops = power.flop_instances(verilog, kit)
    held = power.clamps(flops, {"_100_": (1, 0, 0), "_102_": (0, 1, 1)}, power.module_ports(verilog))
    (tmp_path / "loaded.spice").write_text(power.loaded_netlist(gates, held))

    time = np.arange(0, 40e-9, 0.5e-9)
    # a record as the converter writes it, without rst_n
    names = ["clk", *power.THERM]
    columns = {"clk": (time % PERIOD) < PERIOD / 2, "therm0": np.ones_like(time)}
    record = WrData(tuple(names), time, np.array([vdd * np.asarray(columns.get(name, np.zeros_like(time)), dtype=float)
                                                  for name in names]))
    begin, release, stop = 10e-9, 13e-9, 20e-9
    deck = power.logic_deck(kit_header(tmp_path), tmp_path / "loaded.spice", nodes, record, begin, release, stop, vdd)
    assert f"vrst_n rst_n_pwl 0 {vdd}" in deck.splitlines()
    power.run(tmp_path, "logic", deck)
    logic = power.read_logic(tmp_path / "logic.txt", power.LOGIC_SIGNALS, stop - begin)
    held_codes = power.word(logic, power.CODE, 12.5e-9 - begin, vdd / 2)
    taken_codes = power.word(logic, power.CODE, [14e-9 - begin, 19.5e-9 - begin], vdd / 2)
    assert held_codes == 0b00
    assert list(taken_codes) == [0b11, 0b11]
    assert power.average_power(logic.scale, logic["supply"], vdd, 14e-9 - begin, 19e-9 - begin) > 0
