"""Held input levels, records, clock edges and phases in the clocked converter fixture of the linearity bench."""

import re
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from linearity import BenchError, strobe_edge  # noqa: E402
from measure.waveform import rising_edges  # noqa: E402
from measure.wrdata import read_record as read_named  # noqa: E402

# a new level arrives this long after the clock edge that strobes the sample before it, while the
# track-and-hold tracks
CHANGE_DELAY = 1e-9
CHANGE_EDGE = 0.1e-9
# a decision is read this long before the next clock edge, when every latch has long decided
READ_MARGIN = 0.5e-9
DECIDED_SHARE = 0.1


def held_levels(levels, period):
    """Stimulus source for one differential level a sample, sample n being held at the n-th clock fall.

    Its DC value is zero, so a DC analysis can sweep or alter it apart from the transient's levels.
    """
    points = [(0.0, levels[0])]
    for sample in range(1, len(levels)):
        if levels[sample] == levels[sample - 1]:
            continue
        change = clock_edge(sample - 1, period) + CHANGE_DELAY
        points += [(change, levels[sample - 1]), (change + CHANGE_EDGE, levels[sample])]
    return "dc 0 pwl(" + " ".join(f"{time:.5e} {value:.6f}" for time, value in points) + ")"


def clock_edge(sample, period):
    """The rising clock edge that strobes sample n, from the source's timing."""
    return strobe_edge(period) + sample * period


def record_lines(name, probes, stop, step):
    """Control lines for a transient whose probes (name, expression) go to NAME.txt."""
    saved = sorted({node for _, expression in probes for node in re.findall(r"v\([^)]*\)", expression)})
    lines = ["save " + " ".join(saved), f"tran {step:.3e} {stop:.5e}", "set wr_vecnames", "set wr_singlescale"]
    lines += [f"let {probe} = {expression}" for probe, expression in probes]
    return lines + [f"wrdata {name}.txt " + " ".join(probe for probe, _ in probes), "destroy all"]


def read_record(path, probes):
    names = [probe for probe, _ in probes]
    return read_named(path, names, names, "the deck writes")


def edges(wave, name, level, falling=False):
    """Times at which a probe crosses level, rising or falling."""
    if falling:
        return rising_edges(wave.scale, -wave[name], -level)
    return rising_edges(wave.scale, wave[name], level)


def one_edge(times, start, end, what):
    """The single edge in a window, or a loud failure."""
    found = times[(times > start) & (times < end)]
    if found.size != 1:
        raise BenchError(f"{found.size} {what} edges between {start * 1e9:.3f} and {end * 1e9:.3f} ns, not one")
    return float(found[0])


def decision(value, vdd, what):
    """A latched bit, which must sit near a rail."""
    if DECIDED_SHARE * vdd < value < (1 - DECIDED_SHARE) * vdd:
        raise BenchError(f"{what} reads {value:.3f} V, between the rails")
    return int(value > vdd / 2)


# Clock phases
PHASE_PROBES = [("clock", "v(clk)"), ("strobe", "v(clk_latch)"), ("sample", "v(clk_sample)"),
                ("sample_b", "v(clk_sample_b)"), ("track", "v(in_on)")]
# the switches are off only once clk_sample is well above half supply, since they pass about vdd - 0.15 V
SWITCH_OFF_SHARE = 0.75


def phases(wave, vdd, edge, period):
    """Phase figures (ps) of the cycle whose clock rises near edge, and the names of those out of order."""
    half = vdd / 2
    rise = one_edge(edges(wave, "clock", half), edge - period / 4, edge + period / 4, "clock rising")
    fall = one_edge(edges(wave, "clock", half, falling=True), rise, rise + period, "clock falling")
    strobe = one_edge(edges(wave, "strobe", half), rise, fall, "strobe rising")
    strobe_end = one_edge(edges(wave, "strobe", half, falling=True), strobe, rise + period, "strobe falling")
    window = (rise - period / 4, strobe + period / 4)
    opening = one_edge(edges(wave, "sample", half), *window, "clk_sample rising")
    switch_off = one_edge(edges(wave, "sample", SWITCH_OFF_SHARE * vdd), *window, "clk_sample rising")
    closing = one_edge(edges(wave, "sample", half, falling=True), opening, rise + period, "clk_sample falling")
    return_off = one_edge(edges(wave, "sample_b", half, falling=True), *window, "clk_sample_b falling")
    return_on = one_edge(edges(wave, "sample_b", half), return_off, rise + period, "clk_sample_b rising")
    track_start = one_edge(edges(wave, "track", half), rise, fall, "in_on rising")
    track_end = one_edge(edges(wave, "track", half, falling=True), fall, rise + period, "in_on falling")
    found = {"strobe_delay_ps": strobe - rise, "strobe_width_ps": strobe_end - strobe,
             "sample_lead_ps": strobe - opening, "switch_off_lead_ps": strobe - switch_off,
             "return_lead_open_ps": opening - return_off, "return_lead_close_ps": closing - return_on,
             "close_after_strobe_ps": closing - strobe_end, "track_delay_ps": track_start - strobe,
             "strobe_end_margin_ps": fall - strobe_end, "hold_delay_ps": track_end - fall,
             "return_lead_hold_ps": track_end - return_on}
    found = {name: value * 1e12 for name, value in found.items()}

    # the order that the clock generator's comments promise
    wanted = ["switch_off_lead_ps", "return_lead_open_ps", "return_lead_close_ps", "close_after_strobe_ps",
              "track_delay_ps", "strobe_end_margin_ps", "return_lead_hold_ps"]
    errors = [name for name in wanted if found[name] <= 0]
    return found, errors
