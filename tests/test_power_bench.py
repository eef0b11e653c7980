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
from linearity import LEAF_FILES  # noqa: E402

Pin = power.Pin
PERIOD = 8e-9
LEVEL = 0.9

# cal_done edges as the logic's header gives them, with the reference and without
DONE_EDGES = [int(edge) for edge in re.findall(r"cal_done rises at edge (\d+)", power.LOGIC_RTL.read_text())]


@pytest.fixture(scope="module")
def kit():
    return power.kit_cells(power.kit_path(power.KIT_SPICE), power.kit_path(power.KIT_BLACKBOX))


def test_the_record_is_the_sine_bench():
    config = tomllib.loads((ROOT / "signoff" / "comtaf.toml").read_text())
    sine = [bench for bench in config["bench"] if bench["name"] == "sine"]
    assert len(sine) == 1
    options = shlex.split(sine[0]["command"])
    assert options[:2] == ["python3", "benches/convert.py"]
    assert options[options.index("--kind") + 1] == power.KIND == "sine"
    assert float(options[options.index("--period") + 1]) == pytest.approx(power.PERIOD)
    assert power.PERIOD == pytest.approx(1 / 125e6)
    assert power.SAMPLES == 32 and power.convert.SINE_HZ == pytest.approx(55.3e6)
    assert power.SAMPLES >= power.WINDOW_WORD + power.LOGIC_CYCLES + 1


def test_trims_are_six_offset_and_five_tail_bits():
    assert power.TRIM_NODES == [f"offset_trim_{b}_" for b in range(6)] + [f"tail_trim_{b}_" for b in range(5)]
    assert power.LOGIC_SIGNALS.count("offset_trim_5_") == 1


def test_spice_names_follow_write_spice():
    assert power.spice_name("\\therm[3]") == "therm_3_"
    assert power.spice_name("$abc$12$n3") == "_abc_12_n3"
    assert power.spice_name("clk") == "clk"


# kit cells and the written netlist

def test_kit_cells_keep_the_subckt_pin_order(kit):
    assert kit["sky130_fd_sc_hd__inv_1"] == [Pin("A", False), Pin("VGND", False), Pin("VNB", False),
                                             Pin("VPB", False), Pin("VPWR", False), Pin("Y", True)]
    assert [pin.name for pin in kit["sky130_fd_sc_hd__dfrtn_1"]] == ["CLK_N", "D", "RESET_B", "VGND", "VNB", "VPB",
                                                                     "VPWR", "Q"]
    assert [pin.name for pin in kit["sky130_fd_sc_hd__conb_1"] if pin.output] == ["HI", "LO"]


def test_cell_stubs_put_supplies_on_their_rails(kit):
    text = power.cell_stubs({"sky130_fd_sc_hd__inv_1": kit["sky130_fd_sc_hd__inv_1"]})
    assert text.splitlines() == [
        "(* blackbox *)",
        "module sky130_fd_sc_hd__inv_1(input A, input VGND = 1'b0, input VNB = 1'b0, input VPB = 1'b1, "
        "input VPWR = 1'b1, output Y);",
        "endmodule"]


SMALL = """module comtaf_logic(clk, rst_n, therm, code, offset_trim, tail_trim,
    cal_short, cal_ref, cal_done, cal_error);
  input clk;
  input rst_n;
  input [14:0] therm;
  output [3:0] code;
  output [5:0] offset_trim;
  output [4:0] tail_trim;
  output cal_short;
  output cal_ref;
  output cal_done;
  output cal_error;
  wire _001_;
  wire \\held[0] ;
  sky130_fd_sc_hd__dfrtn_1 _100_ (.CLK_N(clk), .D(therm[0]), .Q(code[0]), .RESET_B(rst_n));
  sky130_fd_sc_hd__clkinv_1 _101_ (.A(clk), .Y(_001_));
  sky130_fd_sc_hd__dfstp_1 _102_ (.CLK(_001_), .D(therm[1]), .Q(\\held[0] ), .SET_B(rst_n));
  sky130_fd_sc_hd__inv_1 _103_ (.A(\\held[0] ), .Y(code[1]));
"""


def small_logic():
    """Two flops of the kit, one on clk and one on clk through an inverter, and every other output tied low."""
    ties = ["code[2]", "code[3]", *[f"offset_trim[{b}]" for b in range(6)], *[f"tail_trim[{b}]" for b in range(5)],
            "cal_short", "cal_ref", "cal_done", "cal_error"]
    return SMALL + "".join(f"  sky130_fd_sc_hd__conb_1 _2{k:02d}_ (.LO({port}));\n"
                           for k, port in enumerate(ties)) + "endmodule\n"


def write_spice(folder, kit, verilog):
    folder.joinpath("small.v").write_text(verilog)
    folder.joinpath("kit_cells.v").write_text(power.cell_stubs(kit))
    folder.joinpath("spice.ys").write_text("\n".join(["read_verilog small.v", *power.SPICE_STEPS]) + "\n")
    power.run_tool(folder, "yosys", ["yosys", "-q", "-s", "spice.ys"])
    return folder.joinpath("logic.spice").read_text()


def test_write_spice_connects_pins_and_rails(tmp_path, kit):
    text = write_spice(tmp_path, kit, small_logic())
    lines = {" ".join(line.split()[1:]) for line in text.splitlines() if line.startswith("X")}
    assert "clk therm_0_ rst_n 0 0 vdd_logic vdd_logic code_0_ sky130_fd_sc_hd__dfrtn_1" in lines
    assert "_001_ therm_1_ rst_n 0 0 vdd_logic vdd_logic held_0_ sky130_fd_sc_hd__dfstp_1" in lines
    assert "held_0_ 0 0 vdd_logic vdd_logic code_1_ sky130_fd_sc_hd__inv_1" in lines
    found = power.spice_cells(text, kit)
    assert len(found) == 4 + 17
    assert not [line for line in text.splitlines() if re.match(r"[A-WYZ]", line)]


INVERTER = "X7 held_0_ 0 0 vdd_logic vdd_logic code_1_ sky130_fd_sc_hd__inv_1"


@pytest.mark.parametrize("line, message", [
    ("V0 reset_n reset_sync_1_ DC 0", "not a cell"),
    ("X7 held_0_ 0 0 vdd_logic vdd_logic code_1_", "not a plain"),
    (INVERTER.replace("inv_1", "lpflow_inputiso0n_1"), "not a plain"),
    (INVERTER.replace(" code_1_", ""), "5 nodes to the 6 pins"),
    ("X7 held_0_ vdd_logic 0 vdd_logic 0 code_1_ sky130_fd_sc_hd__inv_1", "VGND is on vdd_logic"),
    ("X7 held_0_ 0 0 vdd_logic _NC3 code_1_ sky130_fd_sc_hd__inv_1", "VPWR is on _NC3"),
    ("X7 _NC0 0 0 vdd_logic vdd_logic code_1_ sky130_fd_sc_hd__inv_1", "input X7.A"),
    ("X7 vdd_logic 0 0 vdd_logic vdd_logic code_1_ sky130_fd_sc_hd__inv_1", "tied to the rail"),
    ("* only a comment", "no cells"),
])
def test_spice_cells_refuse_a_wrong_netlist(kit, line, message):
    with pytest.raises(power.BenchError, match=message):
        power.spice_cells(f"* written by Yosys\n\n{line}\n", kit)


def test_spice_cells_leave_outputs_open(kit):
    found = power.spice_cells("X3 0 0 vdd_logic vdd_logic _NC0 code_2_ sky130_fd_sc_hd__conb_1\n", kit)
    assert found == [power.Cell("X3", "sky130_fd_sc_hd__conb_1",
                                {"VGND": "0", "VNB": "0", "VPB": "vdd_logic", "VPWR": "vdd_logic", "HI": "_NC0",
                                 "LO": "code_2_"})]


def test_verilog_nets_map_nodes_to_bits():
    nets = power.verilog_nets(SMALL)
    assert nets["therm_14_"] == "therm[14]" and nets["code_0_"] == "code[0]"
    assert nets["held_0_"] == "\\held[0] " and nets["_001_"] == "_001_" and nets["clk"] == "clk"
    with pytest.raises(power.BenchError, match=r"held\[0\].* both become node held_0_"):
        power.verilog_nets(SMALL + "  wire held_0_;\n")


@pytest.mark.parametrize("cell, clock", [("sky130_fd_sc_hd__dfrtn_1", "CLK_N"), ("sky130_fd_sc_hd__dfstp_1", "CLK"),
                                         ("sky130_fd_sc_hd__inv_1", None), ("sky130_fd_sc_hd__conb_1", None)])
def test_flop_clock(kit, cell, clock):
    assert power.flop_clock(cell, kit[cell]) == clock


@pytest.mark.parametrize("cell", ["sky130_fd_sc_hd__dlxtn_1", "sky130_fd_sc_hd__sdfxtp_1"])
def test_flop_clock_refuses_state_it_cannot_load(kit, cell):
    with pytest.raises(power.BenchError, match="cannot be loaded"):
        power.flop_clock(cell, kit[cell])


def test_flops_of_the_written_netlist(tmp_path, kit):
    found = power.spice_cells(write_spice(tmp_path, kit, small_logic()), kit)
    flops = sorted(power.flops_of(found, kit), key=lambda flop: flop.clock_pin)
    assert [(flop.clock_pin, flop.clock, flop.outputs) for flop in flops] == [("CLK", "_001_", ["held_0_"]),
                                                                             ("CLK_N", "clk", ["code_0_"])]
    divided = small_logic().replace(".CLK(_001_)", ".CLK(code[0])")
    with pytest.raises(power.BenchError, match="clocked by a flop"):
        power.flops_of(power.spice_cells(write_spice(tmp_path, kit, divided), kit), kit)
    with pytest.raises(power.BenchError, match="no flops"):
        power.flops_of([cell for cell in found if "df" not in cell.cell], kit)


# gate-level run

def test_gate_bench_reads_the_state_around_one_edge():
    text = power.gate_bench(["clk", "_001_"], ["code[0]", "\\held[0] "], 164, 68)
    lines = [line.strip() for line in text.splitlines()]
    assert "comtaf_logic logic_gates (.*);" in lines
    assert "wire [5:0] offset_trim;" in lines and "wire [4:0] tail_trim;" in lines
    assert "reg [15:0] stimulus [0:163];" in lines
    before = lines.index('#2 if (k == 68) $display("before %b %b", {logic_gates.clk, logic_gates._001_}, '
                         '{logic_gates.code[0], logic_gates.\\held[0] });')
    after = lines.index('if (k == 68) $display("after %b", {logic_gates.clk, logic_gates._001_});')
    assert before < lines.index("#1 clk = 1'b0;") < after


def gate_output(rows, state=("before 10 011", "after 01")):
    lines = [f"cycle {k} {code:04b} {offset:06b} {tail:05b} {done}"
             for k, (code, offset, tail, done) in enumerate(rows)]
    return "\n".join([*lines[:1], *state, *lines[1:], "end", "gate_bench.v:60: $finish called at 1312000 (1ps)"])


def test_read_gate_level_packs_the_trims():
    gate = power.read_gate_level(gate_output([(3, 0b100000, 0b10000, 0), (15, 0b000001, 0b00011, 1)]), 2, 2, 3)
    assert list(gate.code) == [3, 15]
    assert list(gate.trims) == [0b10000_100000, 0b00011_000001]
    assert list(gate.done) == [0, 1]
    assert (gate.clocks_before, gate.clocks_after, gate.outputs) == ("10", "01", "011")


@pytest.mark.parametrize("text, message", [
    (gate_output([(3, 32, 16, 0)] * 2).replace("0011", "00x1"), "cannot read"),
    (gate_output([(3, 32, 16, 0)] * 2).replace("end", "VCD warning"), "cannot read"),
    (gate_output([(3, 32, 16, 0)] * 2).replace("\nend", ""), "cycles"),
    (gate_output([(3, 32, 16, 0)]), "cycles"),
    (gate_output([(3, 32, 16, 0)] * 2, state=("before 10 011",)), "no state"),
    (gate_output([(3, 32, 16, 0)] * 2, state=("before 10 01", "after 01")), "no state"),
    (gate_output([(3, 32, 16, 0)] * 2, state=("before 1z 011", "after 01")), "no state"),
])
def test_read_gate_level_refuses(text, message):
    with pytest.raises(power.BenchError, match=message):
        power.read_gate_level(text, 2, 2, 3)


FLOPS = [power.Flop("X1", "CLK_N", "clk", ["code_0_"]), power.Flop("X2", "CLK", "_001_", ["held_0_", "_007_"])]


def test_holds_keep_each_output_at_its_state():
    gate = power.GateLevel(None, None, None, "10", "01", "101")
    assert power.holds(FLOPS, ["code_0_", "held_0_", "_007_"], gate) == [("code_0_", 1), ("held_0_", 0), ("_007_", 1)]
    for before, after in [("00", "11"), ("11", "01"), ("10", "00")]:
        with pytest.raises(power.BenchError, match="not its active edge"):
            power.holds(FLOPS, ["code_0_", "held_0_", "_007_"], gate._replace(clocks_before=before,
                                                                               clocks_after=after))


# transistor-level window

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
    path.write_text(" time supply v(code_0_)\n 0 1e-3 0\n 1e-9 1e-3 1.8\n")
    message = r"holds v\(code_0_\) in column 3, where the logic deck writes v\(code_1_\)"
    with pytest.raises(power.MeasureError, match=message):
        power.read_logic(path, ["supply", "code_1_"], 1e-9)
    assert power.read_logic(path, ["supply", "code_0_"], 1e-9)["code_0_"][1] == pytest.approx(1.8)
    with pytest.raises(power.BenchError, match="ends at"):
        power.read_logic(path, ["supply", "code_0_"], 2e-9)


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
    return power.GateLevel(codes, np.where(done, TRIM_WORD, 0b10000_100000), done, "", "", "")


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
    columns = {node: (codes[index] >> b) & 1 for b, node in enumerate(power.CODE_NODES)}
    columns.update({node: np.full(time.size, (trims >> b) & 1) for b, node in enumerate(power.TRIM_NODES)})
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
        power.check_window(window_record(edges, codes, tail_trim_2_=late), edges, LEVEL, TRIM_WORD, codes, values)
    with pytest.raises(power.BenchError, match="trims move to 0x4ed .* away from 0x4ad"):
        power.check_window(window_record(edges, codes), edges, LEVEL, TRIM_WORD ^ 0x040, codes, values)
    with pytest.raises(power.BenchError, match="1 codes of 9"):
        power.check_window(window_record(edges, codes, code_3_=lambda time: np.abs(time - edges[4]) < PERIOD / 4),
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
    with pytest.raises(power.BenchError, match="see"):
        power.run_tool(tmp_path, "iverilog", ["echo", "gate_bench.v:12: warning: Port 3 (offset_trim) of "
                                              "comtaf_logic expects 6 bits, got 5."], power.VVP_FAILURE)


def test_toggle_rate():
    assert power.toggle_rate(np.array([0b000, 0b111, 0b101])) == pytest.approx(2.0)
    assert power.toggle_rate(np.array([0b101, 0b000, 0b111])) == pytest.approx(2.5)
    with pytest.raises(power.BenchError):
        power.toggle_rate(np.array([7]))


# OpenROAD's figure

def square(edges, start_high, stop, step=10e-12):
    """A 1.8 V waveform with 100 ps ramps centred on the given edges."""
    time = np.arange(0, stop + step / 2, step)
    level = np.full(time.size, float(start_high))
    for index, edge in enumerate(edges):
        ramp = np.clip((time - edge) / 100e-12 + 0.5, 0, 1)
        level = level + (ramp if (index % 2 == 0) != start_high else -ramp)
    return time, 1.8 * level


def input_record(stop, clock_edges, therm_edges):
    time, clk = square(clock_edges, True, stop)
    columns = {"clk": clk, **{f"therm{k}": square(therm_edges.get(k, []), False, stop)[1] for k in range(15)}}
    return WrData(tuple(columns), time, np.array(list(columns.values())))


def test_input_vcd_gives_every_edge_in_picoseconds():
    record = input_record(40e-9, np.arange(4e-9, 40e-9, 4e-9), {0: [15e-9], 14: [21e-9, 27e-9]})
    lines = power.input_vcd(record, 10e-9, 30e-9, 1.8).splitlines()
    assert lines[:5] == ["$timescale 1ps $end", "$scope module comtaf_logic $end", "$var wire 1 a clk $end",
                         "$var wire 1 b rst_n $end", "$var wire 1 c therm [0] $end"]
    assert "$var wire 1 q therm [14] $end" in lines
    body = lines[lines.index("$dumpvars"):]
    assert body[:4] == ["$dumpvars", "1a", "1b", "0c"] and body[18] == "$end"
    assert body[19:] == ["#2000", "0a", "#5000", "1c", "#6000", "1a", "#10000", "0a", "#11000", "1q", "#14000", "1a",
                         "#17000", "0q", "#18000", "0a", "#20000"]


@pytest.fixture(scope="module")
def synthesised(tmp_path_factory, kit):
    folder = tmp_path_factory.mktemp("power_logic")
    verilog, spice, _ = power.synthesise(folder, kit)
    return folder, verilog, power.spice_cells(spice, kit)


def test_flow_power_reads_the_activity_as_set_power_activity_would(synthesised, tmp_path):
    folder, _, _ = synthesised
    cycles = 20
    stop = cycles * PERIOD
    therm = {k: [stop / 4 + k * 0.2e-9, 3 * stop / 4 + k * 0.2e-9] for k in range(15)}
    record = input_record(stop + 1e-9, np.arange(PERIOD / 2, stop + 1e-9, PERIOD / 2), therm)
    vcd = tmp_path / "inputs.vcd"
    vcd.write_text(power.input_vcd(record, 0.0, stop, 1.8))
    watts, _ = power.flow_power(tmp_path, vcd, folder / "logic.v", None)

    # every therm bit makes two transitions in twenty cycles and is high half the time
    reference = tmp_path / "reference.tcl"
    reference.write_text(power.POWER_TCL.read_text().replace(
        "read_vcd -scope comtaf_logic $::env(VCD)",
        "set_power_activity -input -activity 0.1 -duty 0.5\n"
        "set_power_activity -input_ports rst_n -activity 0 -duty 1\n"
        "puts \"Annotated 17 pin activities.\""))
    original = power.POWER_TCL
    try:
        power.POWER_TCL = reference
        expected, _ = power.flow_power(tmp_path, vcd, folder / "logic.v", None)
    finally:
        power.POWER_TCL = original
    assert 1e-4 < expected < 2e-3
    assert watts == pytest.approx(expected, rel=0.01)


def test_flow_power_refuses_a_vcd_without_every_input(synthesised, tmp_path):
    folder, _, _ = synthesised
    record = input_record(80e-9, np.arange(4e-9, 80e-9, 4e-9), {})
    text = power.input_vcd(record, 0.0, 72e-9, 1.8)
    vcd = tmp_path / "inputs.vcd"
    vcd.write_text(text.replace("$var wire 1 b rst_n $end", "$var wire 1 b reset $end"))
    with pytest.raises(power.BenchError, match="16 pins"):
        power.flow_power(tmp_path, vcd, folder / "logic.v", None)
    vcd.write_text(text.replace("$timescale 1ps $end", "$timescale 1ns $end"))
    with pytest.raises(power.BenchError, match="see"):
        power.flow_power(tmp_path, vcd, folder / "logic.v", None)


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


def gate_state(folder, verilog, found, kit, stimulus, state_cycle):
    flops = power.flops_of(found, kit)
    nets = power.verilog_nets(verilog)
    outputs = list(dict.fromkeys(node for flop in flops for node in flop.outputs))
    gate, _ = power.gate_level(folder, folder / "logic.v", [nets[flop.clock] for flop in flops],
                               [nets[node] for node in outputs], stimulus, state_cycle)
    return gate, power.holds(flops, outputs, gate)


@pytest.mark.parametrize("therm, trims, code, done_edge", [
    # no ones: every offset trial kept, the reference check times out
    (0, 0b10000_111111, 0, DONE_EDGES[1]),
    # all ones: every offset trial cleared, every tail trial kept
    (0x7FFF, 0b11111_000000, 15, DONE_EDGES[0]),
])
def test_gate_level_calibrates_the_mapped_logic(synthesised, kit, therm, trims, code, done_edge):
    folder, verilog, found = synthesised
    assert {cell.cell for cell in found if power.flop_clock(cell.cell, kit[cell.cell])} <= {
        "sky130_fd_sc_hd__dfrtn_1", "sky130_fd_sc_hd__dfstp_1", "sky130_fd_sc_hd__dfrtp_1"}
    release = 2
    stimulus = [(1 << 15 if cycle >= release else 0) | therm for cycle in range(max(DONE_EDGES) + 10)]
    gate, held = gate_state(folder, verilog, found, kit, stimulus, len(stimulus) - 2)
    assert list(gate.trims[-3:]) == [trims] * 3
    assert list(gate.code[-3:]) == [code] * 3
    assert len(DONE_EDGES) == 2
    assert int(np.argmax(gate.done)) == release + done_edge - 1
    levels = dict(held)
    assert [levels[node] for node in power.TRIM_NODES] == [(trims >> b) & 1 for b in range(11)]
    assert [levels.get(node, (code >> b) & 1) for b, node in enumerate(power.CODE_NODES)] == \
        [(code >> b) & 1 for b in range(4)]


def test_gate_level_codes_the_recorded_words_as_the_replay_does(synthesised, kit, tmp_path):
    folder, verilog, found = synthesised

    # thermometer words of every code, then words with bubbles
    generator = np.random.default_rng(5)
    rows = [[int(k < code) for k in range(15)] for code in generator.integers(0, 16, 40)]
    rows += [list(generator.integers(0, 2, 15)) for _ in range(8)]
    values = power.packed(rows)
    codes = power.convert.replay(tmp_path, np.array(rows))
    stimulus, first = power.gate_stimulus(values)
    gate, _ = gate_state(folder, verilog, found, kit, stimulus, first + power.WINDOW_WORD)
    power.check_gate_level(gate, values, codes, first, first + power.WINDOW_WORD)
    assert list(codes) == list(power.ones(values))


# D is the opposite of the held state, so the outputs read the holds until they open and the flops' own
# capture after.

def test_held_flops_take_their_next_state_at_the_falling_edge(tmp_path, kit):
    vdd = 1.8
    found = power.spice_cells(write_spice(tmp_path, kit, small_logic()), kit)
    flops = power.flops_of(found, kit)
    outputs = [flop.outputs[0] for flop in flops]
    state = {"code_0_": "0", "held_0_": "1"}
    clocks = {"CLK_N": ("1", "0"), "CLK": ("0", "1")}
    gate = power.GateLevel(None, None, None, "".join(clocks[flop.clock_pin][0] for flop in flops),
                           "".join(clocks[flop.clock_pin][1] for flop in flops),
                           "".join(state[node] for node in outputs))
    held = power.holds(flops, outputs, gate)

    time = np.arange(0, 40e-9, 0.5e-9)
    # a record as the converter writes it, without rst_n
    names = ["clk", *[f"therm{k}" for k in range(15)]]
    columns = {"clk": (time % PERIOD) < PERIOD / 2, "therm0": np.ones_like(time)}
    record = WrData(tuple(names), time, np.array([vdd * np.asarray(columns.get(name, np.zeros_like(time)), dtype=float)
                                                  for name in names]))
    begin, release, stop = 10e-9, 13e-9, 20e-9
    deck = power.logic_deck(kit_header(tmp_path), tmp_path / "logic.spice", held, record, begin, release, stop, vdd)
    assert f"vrst_n rst_n_pwl 0 {vdd}" in deck.splitlines()
    power.run(tmp_path, "logic", deck)
    logic = power.read_logic(tmp_path / "logic.txt", power.LOGIC_SIGNALS, stop - begin)
    held_codes = power.word(logic, power.CODE_NODES, 12.5e-9 - begin, vdd / 2)
    taken_codes = power.word(logic, power.CODE_NODES, [14e-9 - begin, 19.5e-9 - begin], vdd / 2)
    assert held_codes == 0b00
    assert list(taken_codes) == [0b11, 0b11]
    assert power.average_power(logic.scale, logic["supply"], vdd, 14e-9 - begin, 19e-9 - begin) > 0
