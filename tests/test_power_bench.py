import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure import WrData

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "power.py"
spec = importlib.util.spec_from_file_location("power_bench", SCRIPT)
power = importlib.util.module_from_spec(spec)
spec.loader.exec_module(power)

PORTS = (["clk", "rst_n"] + [f"therm[{k}]" for k in range(15)] + [f"code[{b}]" for b in range(4)]
         + [f"offset_trim[{b}]" for b in range(5)] + [f"tail_trim[{b}]" for b in range(5)]
         + ["cal_short", "cal_ref", "cal_done", "cal_error"])
PINS = {"sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
        "sky130_fd_sc_hd__conb_1": ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"],
        "sky130_fd_sc_hd__dfrtn_1": ["CLK_N", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]}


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


@pytest.mark.parametrize("text, value", [("8n", 8e-9), ("1312n", 1.312e-6), ("55.3meg", 55.3e6), ("25u", 25e-6),
                                         ("1.3e-6", 1.3e-6), ("4", 4.0)])
def test_spice_numbers(text, value):
    assert power.spice_number(text) == pytest.approx(value)


def test_spice_number_refuses_words():
    with pytest.raises(power.BenchError):
        power.spice_number("per")


def test_sine_record_from_the_configuration():
    assert power.sine_record() == (pytest.approx(8e-9), 97, 64)


def test_gate_netlist_maps_pins_and_supplies():
    text, nodes, cells = power.gate_netlist(mapped(FLOP), PINS)
    assert cells == 3
    assert nodes[:3] == ["clk", "rst_n", "therm0"]
    assert "off4" in nodes and "tail0" in nodes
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
    ("", PORTS, "no cells"),
])
def test_gate_netlist_refuses(body, ports, message):
    with pytest.raises(power.BenchError, match=message):
        power.gate_netlist(mapped(body, ports), PINS)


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


def test_inline_expands_includes_and_root(tmp_path):
    inner = tmp_path / "inner.inc"
    inner.write_text("r1 a b 1k\n.model lib d_cosim simulation=\"$ROOT/build/x.so\"\n")
    outer = tmp_path / "outer.sp"
    outer.write_text(f"title\n.include {inner}\n.end\n")
    lines = power.inline(outer)
    assert lines[0] == "title"
    assert "r1 a b 1k" in lines
    assert f'.model lib d_cosim simulation="{power.ROOT}/build/x.so"' in lines


def test_inline_refuses_missing_include(tmp_path):
    outer = tmp_path / "outer.sp"
    outer.write_text(f"title\n.include {tmp_path / 'missing.inc'}\n")
    with pytest.raises(power.BenchError, match="missing"):
        power.inline(outer)


def test_record_names_must_match(tmp_path):
    path = tmp_path / "logic.txt"
    path.write_text(" time supply v(code0)\n 0 1e-3 0\n 1e-9 1e-3 1.8\n")
    with pytest.raises(power.BenchError, match="holds"):
        power.read_record(path, ["supply", "code1"], 1e-9)
    assert power.read_record(path, ["supply", "code0"], 1e-9)["code0"][1] == pytest.approx(1.8)
    with pytest.raises(power.BenchError, match="ends at"):
        power.read_record(path, ["supply", "code0"], 2e-9)


def digital_record(names, time, bits):
    return WrData(tuple(names), time, np.array([1.8 * np.asarray(bit, dtype=float) for bit in bits]))


def test_check_logic_compares_codes_with_the_words():
    period, level = 8e-9, 0.9
    time = np.arange(0, 40 * period, period / 8)
    cycle = np.floor(time / period + 1e-6)
    done = time > 10 * period
    therm = [(cycle % 16) > k for k in range(15)]
    code = [((np.maximum(cycle - 2, 0) % 16).astype(int) >> b) & 1 for b in range(4)]
    trims = [np.zeros_like(time)] * 10
    converter = digital_record(power.CONVERTER_SIGNALS, time,
                               [np.zeros_like(time)] * 4 + therm + code + trims + [done])
    logic = digital_record(power.LOGIC_SIGNALS, time, [np.zeros_like(time)] + code + trims + [done])
    edges = np.arange(12, 36) * period + period / 16
    power.check_logic(converter, logic, edges, level, period)

    code[0] = 1 - code[0]
    wrong = digital_record(power.LOGIC_SIGNALS, time, [np.zeros_like(time)] + code + trims + [done])
    with pytest.raises(power.BenchError, match="codes"):
        power.check_logic(converter, wrong, edges, level, period)

    late = digital_record(power.LOGIC_SIGNALS, time, [np.zeros_like(time)] + code + trims + [time > 20 * period])
    with pytest.raises(power.BenchError, match="cal_done"):
        power.check_logic(converter, late, edges, level, period)


def sine_like(tmp_path, library):
    deck = tmp_path / "sine.sp"
    deck.write_text("Sine title\n.param per=8n\n"
                    f'.model comtaf_logic_lib d_cosim simulation="{library}" delay=10p\n'
                    ".control\nset num_threads=1\ntran 1n 1312n\nwrdata wave.txt v(x)\n.endc\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text(".include /kit/sky130_fd_sc_hd.spice\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt comtaf_th a b\n.ends\n")
    return deck, header, netlist


def test_converter_deck_keeps_the_transient_and_replaces_the_control(tmp_path, monkeypatch):
    library = tmp_path / "comtaf_logic.so"
    library.write_bytes(b"")
    deck, header, netlist = sine_like(tmp_path, library)
    monkeypatch.setattr(power, "SINE_DECK", deck)
    text, stop = power.converter_deck(str(header), str(netlist), None)
    assert stop == pytest.approx(1312e-9)
    lines = text.splitlines()
    assert lines[1:3] == [f".include {header}", f".include {netlist}"]
    assert "tran 1n 1312n" in lines and "wrdata wave.txt v(x)" not in lines
    assert lines.count(".end") == 1 and lines[-1] == ".end"
    assert power.converter_deck(str(header), str(netlist), "100n")[1] == pytest.approx(100e-9)


def test_converter_deck_fails_without_the_cosim_library(tmp_path, monkeypatch):
    deck, header, netlist = sine_like(tmp_path, tmp_path / "missing.so")
    monkeypatch.setattr(power, "SINE_DECK", deck)
    with pytest.raises(power.BenchError, match="make cosim"):
        power.converter_deck(str(header), str(netlist), None)
