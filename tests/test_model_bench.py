"""The model bench's readings of its block runs, its bisection brackets and its parameter file."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from linearity import BenchError  # noqa: E402
from measure.errors import MeasureError  # noqa: E402

# Comparator k crosses at (k - 7) * 20 mV, with slope 2 + k / 10 and curvature 4 - k / 2
CROSSINGS = (np.arange(15) - 7) * 0.02
SLOPES = 2 + np.arange(15) / 10
CURVATURES = 4 - np.arange(15) / 2
DRAIN_SLOPE = 2.5
FULL_STEER = 0.7


def write_sweep(path, scale, rows):
    lines = [" ".join(["v-sweep", *(f"d{k}" for k in range(15))])]
    lines += [" ".join(f"{value:.10e}" for value in [x, *column]) for x, column in zip(scale, np.array(rows).T)]
    path.write_text("\n".join(lines) + "\n")


def core_runs(folder, offset_lines=True, drop_code=None):
    """Sweeps in which every comparator's differential is a parabola about its crossing, and the drains
    (comparator 7) steer FULL_STEER either way; offset codes shift comparator k by k * (code - 32) uV."""
    start, stop, step = model.TABLE_SWEEP
    scale = np.arange(start, stop + step / 2, step)
    for tail in range(model.TAIL_CODES):
        for centre in (0, 1):
            rows = [SLOPES[k] * (scale - CROSSINGS[k]) + CURVATURES[k] * (scale - CROSSINGS[k]) ** 2 / 2
                    for k in range(15)]
            rows[7] = DRAIN_SLOPE * scale
            write_sweep(folder / f"sweep_{tail}_{centre}.txt", scale, rows)
            steer = [np.array([-FULL_STEER, FULL_STEER])] * 15
            write_sweep(folder / f"steer_{tail}_{centre}.txt", np.array([-model.STEER_V, model.STEER_V]), steer)
    text = ""
    if offset_lines:
        for centre in (0, 1):
            for code in range(model.OFFSET_CODES):
                if code == drop_code:
                    continue
                text += f"offset {code} {centre} " + " ".join(f"{k * (code - 32) * 1e-6:.6e}" for k in range(15)) + "\n"
    return text


def test_core_tables(tmp_path):
    text = core_runs(tmp_path)
    overdrive, tap, slope, curvature, shifts = model.core_tables(tmp_path, text)
    assert overdrive == pytest.approx(FULL_STEER / DRAIN_SLOPE, rel=1e-9)
    transitions = overdrive[None, :, :] * tap
    assert transitions[:, 5, 1] == pytest.approx(CROSSINGS, abs=2e-4)
    assert shifts[3, 40, 0] == pytest.approx(3 * 8e-6)
    assert shifts[:, 32, :] == pytest.approx(0)

    kept = [k for k in range(15) if k != 7]
    assert slope[kept, 9, 0] == pytest.approx(SLOPES[kept], rel=2e-3)
    assert curvature[kept, 9, 0] == pytest.approx(CURVATURES[kept], rel=1e-3, abs=1e-3)


def test_core_tables_with_an_offset_code_missing_fail(tmp_path):
    text = core_runs(tmp_path, drop_code=17)
    with pytest.raises(BenchError, match="no differentials for some offset code"):
        model.core_tables(tmp_path, text)


def test_core_tables_with_a_sweep_missing_fail(tmp_path):
    text = core_runs(tmp_path)
    (tmp_path / "sweep_12_1.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        model.core_tables(tmp_path, text)


def test_bracketed_finds_both_ends():
    centres = np.zeros(15)
    low = np.full(15, -0.001)
    high = np.full(15, 0.001)
    low[2] = -0.0125
    high[11] = 0.0125
    values, outside = model.bracketed(low, high, centres, 0.0125)
    assert outside == [2, 11]
    assert values[0] == pytest.approx(0.0)
    assert values[2] == pytest.approx((-0.0125 + 0.001) / 2)


def test_printed_brackets_need_every_transition():
    text = "".join(f"transition {k} {-k * 1e-3:.6e} {k * 1e-3:.6e}\n" for k in range(15))
    low, high = model.printed_brackets(text)
    assert low[4] == pytest.approx(-4e-3) and high[9] == pytest.approx(9e-3)
    with pytest.raises(BenchError, match="no bracket"):
        model.printed_brackets(text.replace("transition 6 ", "transition six "))


def test_track_tau_reads_the_corner():
    assert model.track_tau("track_corner 4.55E+08\n") == pytest.approx(1 / (2 * np.pi * 4.55e8))
    with pytest.raises(BenchError, match="no corner"):
        model.track_tau("track_gain 1.0\n")
    with pytest.raises(BenchError, match="implausible"):
        model.track_tau("track_corner 4.55E+04\n")


def test_noise_figures_need_every_comparator():
    gates = "".join(f"gate_noise {k} {k * 1e-5:.3e}\n" for k in range(15))
    hold, values = model.noise_figures("hold_noise 1.2e-4\n", gates)
    assert hold == pytest.approx(1.2e-4) and values[14] == pytest.approx(14e-5)
    with pytest.raises(BenchError, match="no integrated noise"):
        model.noise_figures("hold_noise 1.2e-4\n", gates.replace("gate_noise 3 ", "gate noise 3 "))


def test_parameter_lines_cover_every_table():
    blocks = {"hold_gain": 1.04, "hold_zero": 1e-3, "hold_short": 5e-4, "track_tau": 3.5e-10,
              "memory": 0.006, "drain_tau": 8e-10, "overdrive": np.full((32, 2), 0.28),
              "tap": np.zeros((15, 32, 2)), "slope": np.ones((15, 32, 2)), "curvature": np.zeros((15, 32, 2)),
              "offset_shift": np.zeros((15, 64, 2)), "threshold": np.arange(15) * 1e-4, "noise": np.full(15, 2e-4)}
    lines = model.parameter_lines(model.parameter_values(blocks)).splitlines()
    assert lines[0].startswith("#")
    entries = [line.split() for line in lines[1:]]
    assert all(len(entry) == 5 for entry in entries)
    counts = {}
    for entry in entries:
        counts[entry[0]] = counts.get(entry[0], 0) + 1
    assert counts == {"hold_gain": 1, "hold_zero": 1, "hold_short": 1, "track_tau": 1, "memory": 1,
                      "drain_tau": 1, "overdrive": 64, "tap": 960, "slope": 960, "curvature": 960,
                      "offset_shift": 1920, "threshold": 15, "noise": 15}
    assert ["threshold", "14", "0", "0"] == entries[[e[:2] for e in entries].index(["threshold", "14"])][:4]


def test_bracket_bounds_take_the_far_end():
    values = np.zeros(15)
    low = np.full(15, -0.0002)
    high = np.full(15, 0.0006)
    low[3], high[3] = -0.0009, 0.0001
    bounds = model.bracket_bounds(low, high, values)
    assert bounds[0] == pytest.approx(0.0006 / 0.025)
    assert bounds[3] == pytest.approx(0.0009 / 0.025)


def network_text(drop=None, level=1.5):
    lines = []
    for n, node in enumerate(model.NODES):
        if node == drop:
            continue
        lines.append(f"level {node} {level + n * 0.01:.5e}")
        lines.append(f"admittance {node} {1 / (200 + 40 * n):.6e} {2 * np.pi * model.NETWORK_HZ * (100 + n) * 1e-15:.6e}")
    return "\n".join(lines) + "\n"


def test_network_values_give_each_node_its_source():
    network = model.network_values(network_text(), 1.8)
    assert sorted(network) == sorted(model.NODES)
    level, resistance, capacitance = network["tp3"]
    n = model.NODES.index("tp3")
    assert level == pytest.approx(1.5 + n * 0.01)
    assert resistance == pytest.approx(200 + 40 * n)
    assert capacitance == pytest.approx((100 + n) * 1e-15)


def test_network_values_need_every_node_and_a_plausible_source():
    with pytest.raises(BenchError, match="no level or admittance"):
        model.network_values(network_text(drop="tn6"), 1.8)
    with pytest.raises(BenchError, match="implausible"):
        model.network_values(network_text(level=-0.2), 1.8)
    with pytest.raises(BenchError, match="implausible"):
        model.network_values(re.sub(r"^admittance dn (\S+)", r"admittance dn -\1", network_text(), flags=re.M),
                             1.8)


def test_comparator_block_wires_every_comparator_as_designed(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    network = model.network_values(network_text(), 1.8)
    deck = model.comparator_block_deck("header.spice", netlist, 1.8, network, model.wire_loads(), 8e-9)
    for k, (inp, inn) in enumerate(model.INPUTS):
        assert (f"xcmp{k} shifted{k}_p shifted{k}_n clk_sample clk_sample_b clk_latch q{k} vdd vss "
                "comtaf_comparator") in deck
        assert f"vshiftp{k} shifted{k}_p {inp} dc 0" in deck and f"vshiftn{k} {inn} shifted{k}_n dc 0" in deck

        # each shift starts from the levels of its comparator's two nodes
        centre = network[inp][0] - network[inn][0]
        assert f"let half{k} = ({-centre:.7e} + (low{k} + high{k}) / 2) / 2" in deck
    assert "rcore_dp level_dp dp" in deck and "cwire_dp dp vss 40f" in deck
    assert "xth" not in deck and "xcore" not in deck


def test_hold_fixture_keeps_the_core_and_drops_the_comparators(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    lines = model.hold_fixture("header.spice", netlist, 1.8, 32, 16, "dc 0", "0")
    names = [line.split()[0].lower() for line in lines]
    assert "xth" in names and "xcore" in names and "xclk" in names
    assert not [name for name in names if name.startswith(("xcmp", "vshift", "xbq"))]


def test_wire_loads_cover_the_drains_and_taps():
    loads = model.wire_loads()
    assert loads["dp"] == "40f" and loads["tn7"] == "10f"
    assert set(loads) <= set(model.NODES)


def test_each_transition_follows_the_one_below_it_or_its_own():
    middles = (np.arange(15) - 7) * 0.025
    levels = model.round_levels(middles)
    samples = model.round_samples()
    assert len(levels) == 15 + len(model.SEGMENTS)
    for k in range(15):
        assert levels[samples[k]] == middles[k]
        first = any(k == first for first, _ in model.SEGMENTS)
        assert levels[samples[k] - 1] == middles[k if first else k - 1]


def test_agreement_segments_cover_every_transition_once(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    covered = []
    for first, last in model.SEGMENTS:
        deck = model.agreement_deck("header.spice", netlist, 1.8, 32, 13, model.THRESHOLDS_V, 8e-9, first, last)
        covered += [int(k) for k in re.findall(r'^echo "transition (\d+) ', deck, re.MULTILINE)]
        assert f"let wave[1] = middle{first}" in deck
    assert covered == list(range(15))
