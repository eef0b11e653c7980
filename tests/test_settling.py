"""The settling bench's reading of its residues."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import settling  # noqa: E402
from linearity import BenchError  # noqa: E402


def printout(skip=None):
    """Settled samples read node 0.1, gate 0.2, held 0.3 V; stepped ones add k mV, 2k mV and 3k mV."""
    _, reads = settling.sequence()
    lines = []
    for comparator, settled, stepped in reads:
        k = comparator + 1
        lines.append(f"read {comparator} {settled} 0.1 0.2 0.3")
        if comparator != skip:
            lines.append(f"read {comparator} {stepped} {0.1 + k * 1e-3} {0.2 + 2 * k * 1e-3} {0.3 + 3 * k * 1e-3}")
    return "\n".join(lines) + "\n"


def test_residues_in_case_order():
    slopes = {14: 2.0, 0: 4.0, 7: 1.0}
    values = settling.residues(printout(), slopes)
    for (comparator, _, _), (held, node, gate) in zip(settling.CASES, values):
        k = comparator + 1
        assert held == pytest.approx(3 * k * 1e-3)
        assert node == pytest.approx(k * 1e-3 / slopes[comparator])
        assert gate == pytest.approx(2 * k * 1e-3 / slopes[comparator])


def test_residues_with_a_read_missing_fail():
    with pytest.raises(BenchError, match="comparator 0"):
        settling.residues(printout(skip=0), {14: 2.0, 0: 4.0, 7: 1.0})
