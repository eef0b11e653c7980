#!/usr/bin/env python3
"""Layout of comtaf_core: devices from Magic's sky130 generators, placed and wired here with gdstk."""
import argparse
import os
import re
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech"

# Load strings, sized from the string's own parameters in the schematic so that a refit of the taps
# (make taps) reaches the layout too
def string_parameters():
    text = (ROOT / "circuits" / "comtaf_core.spice").read_text()
    match = re.search(r"\.subckt comtaf_tap_string .*?\n\+ (.*?)\n\.param (.*?)\n", text, re.S)
    if not match:
        raise SystemExit("comtaf_core.py: no comtaf_tap_string parameters in circuits/comtaf_core.spice")
    values = dict(item.split("=") for item in (match.group(1) + " " + match.group(2)).split())
    return (float(values["rs"]), [float(values[f"a{j}"]) for j in range(1, 8)], float(values["rsq"]),
            float(values["rhead"]), float(values["dl"]))


STRING_RS, STRING_TAPS, STRING_RSQ, STRING_RHEAD, STRING_DL = string_parameters()
STRING_ORDER = "PNNPPNNP"

# Input pair units (w, l), two rows of each side's four
PAIR_UNIT = (6.0, 0.5)
PAIR_ROWS = ["ABBA", "BAAB"]

# Tail DAC units (w, l) and array, whose 87 units fill three rows with the half step at the centre
TAIL_UNIT = (3.3, 0.5)
TAIL_FIXED = 24
TAIL_BITS = 5
TAIL_GRID = (3, 29)

# Offset DAC units (w, l) and array: five magnitude bits, with off5 and off_b5 choosing the side
OFFSET_UNIT = (1.0, 2.0)
OFFSET_BITS = 5
OFFSET_GRID = (8, 8)

# Switches and the bias reference (drain, gate, source, w, fingers, l), each finger its own device
TAIL_SWITCHES = [
    ("ibias", "ibias", "vss", 5.0, 1, 0.5),
    ("tail", "vdd", "tf1", 7.2, 2, 0.15),
    ("tail", "tail4", "ts4", 18.0, 2, 0.15),
    ("tail", "tail3", "ts3", 9.0, 2, 0.15),
    ("tail", "tail2", "ts2", 4.5, 1, 0.15),
    ("tail", "tail1", "ts1", 2.25, 1, 0.15),
    ("tail", "tail0", "ts0", 1.1, 1, 0.15),
    ("tail", "centre", "th", 0.42, 1, 0.15),
    ("ts4", "tail_b4", "vss", 0.42, 1, 0.15),
    ("ts3", "tail_b3", "vss", 0.42, 1, 0.15),
    ("ts2", "tail_b2", "vss", 0.42, 1, 0.15),
    ("ts1", "tail_b1", "vss", 0.42, 1, 0.15),
    ("ts0", "tail_b0", "vss", 0.42, 1, 0.15),
]

# Offset steering, a bit at a time: the series pair to dp, then the pair to dn. The centre switch stands last,
# nearest the channel, because at the row's far end its gate's metal2 track broke Magic's antenna rule (491
# against 400).
OFFSET_SWITCHES = [
    ("dp", "off5", "ps4", 1.68, 1, 0.15),
    ("ps4", "off4", "os4", 1.68, 1, 0.15),
    ("ns4", "off_b4", "os4", 1.68, 1, 0.15),
    ("dn", "off_b5", "ns4", 1.68, 1, 0.15),
    ("dp", "off5", "ps3", 0.84, 1, 0.15),
    ("ps3", "off3", "os3", 0.84, 1, 0.15),
    ("ns3", "off_b3", "os3", 0.84, 1, 0.15),
    ("dn", "off_b5", "ns3", 0.84, 1, 0.15),
    ("dp", "off5", "ps2", 0.42, 1, 0.15),
    ("ps2", "off2", "os2", 0.42, 1, 0.15),
    ("ns2", "off_b2", "os2", 0.42, 1, 0.15),
    ("dn", "off_b5", "ns2", 0.42, 1, 0.15),
    ("dp", "off5", "ps1", 0.42, 1, 0.15),
    ("ps1", "off1", "os1", 0.42, 1, 0.15),
    ("ns1", "off_b1", "os1", 0.42, 1, 0.15),
    ("dn", "off_b5", "ns1", 0.42, 1, 0.15),
    ("dp", "off5", "ps0", 0.42, 1, 0.15),
    ("ps0", "off0", "os0", 0.42, 1, 0.15),
    ("ns0", "off_b0", "os0", 0.42, 1, 0.15),
    ("dn", "off_b5", "ns0", 0.42, 1, 0.15),
    ("dp", "centre", "osh", 0.42, 1, 0.15),
]

PORTS = ["hp", "hn", "ibias", "dp", "dn", *[f"t{side}{j}" for side in "pn" for j in range(1, 8)],
         *[f"off{k}" for k in reversed(range(OFFSET_BITS + 1))],
         *[f"off_b{k}" for k in reversed(range(OFFSET_BITS + 1))],
         *[f"tail{k}" for k in reversed(range(TAIL_BITS))], *[f"tail_b{k}" for k in reversed(range(TAIL_BITS))],
         "centre", "vdd", "vss"]

# GDS layers
DIFF, TAP, POLY, PSDM, LICON, LI, MCON = (65, 20), (65, 44), (66, 20), (94, 20), (66, 44), (67, 20), (67, 44)
M1, VIA1, M2, VIA2, M3 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
LABEL = {M2: (69, 5), M3: (70, 5)}
NSDM, LVTN, RPM = (93, 44), (125, 44), (86, 20)
IMPLANTS = [NSDM, LVTN, PSDM, RPM]

# The drains' columns lie either side of vss, beside columns that end below them. The vdd column keeps the gate
# columns, which come next, away from dn, since a gate column beside a drain column took 0.4 fF more from it.
CHANNEL_FIRST = ["ts4", "dp", "vss", "dn", "ts3", "vdd"]

# Either side of the pair runs its tracks to the farther of the two columns and its column over the heights of
# both, so that the two sides cross the same wiring in the channel
SIDES = {"hp": "hn", "hn": "hp", "dp": "dn", "dn": "dp"}

# Wiring (um): nets that carry the pair's current get wide tracks and two cuts on every via
WIDE = {"vss", "vdd", "tail", "dp", "dn"}
TRACK_SPACE = 0.25
COLUMN_SPACE = 0.4
STRIP = 0.23


def track_width(net):
    return 0.6 if net in WIDE else 0.3


def column_width(net):
    return 0.8 if net in WIDE else 0.4


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def via1(cell, x, y, count=1):
    span = (count - 1) * 0.32
    box(cell, M1, x - 0.13, y - span / 2 - 0.16, x + 0.13, y + span / 2 + 0.16)
    for i in range(count):
        at = y - span / 2 + i * 0.32
        box(cell, VIA1, x - 0.075, at - 0.075, x + 0.075, at + 0.075)


def via2(cell, x, y, count=1):
    span = (count - 1) * 0.4
    box(cell, M2, x - span / 2 - 0.15, y - 0.185, x + span / 2 + 0.15, y + 0.185)
    for i in range(count):
        at = x - span / 2 + i * 0.4
        box(cell, VIA2, at - 0.1, y - 0.1, at + 0.1, y + 0.1)


def squares(cell, layer, x0, y0, x1, y1, size=0.17, pitch=0.5):
    """Contacts along the middle of a long thin box."""
    along_x = x1 - x0 > y1 - y0
    start, stop = (x0, x1) if along_x else (y0, y1)
    middle = (y0 + y1) / 2 if along_x else (x0 + x1) / 2
    count = int((stop - start - 0.6) / pitch) + 1
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    for i in range(count):
        at = first + i * pitch
        x, y = (at, middle) if along_x else (middle, at)
        box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def tap(cell, x0, y0, x1, y1, metal=True, inset=0.0):
    """Substrate tap with its contacts, which keep clear of the ends by inset where sides meet."""
    box(cell, TAP, x0, y0, x1, y1)
    box(cell, PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    box(cell, LI, x0, y0, x1, y1)
    along_x = x1 - x0 > y1 - y0
    inner = (x0 + inset, y0, x1 - inset, y1) if along_x else (x0, y0 + inset, x1, y1 - inset)
    squares(cell, LICON, *inner)
    if metal:
        box(cell, M1, x0, y0, x1, y1)
        squares(cell, MCON, *inner)


class Device:
    """A generated device cell and where its terminals are."""

    def __init__(self, cell):
        self.cell = cell
        boxes = {}
        for polygon in cell.polygons:
            boxes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.bounding_box())
        metal = sorted(boxes[M1], key=lambda b: (b[0][0], b[0][1]))
        self.implants = {layer: boxes[layer][0] for layer in IMPLANTS if layer in boxes}
        if DIFF in boxes:
            (x0, y0), (x1, y1) = boxes[DIFF][0]
            self.body = (x0, y0, x1, y1)
            self.strips = [b for b in metal if b[0][1] < y1 and b[1][1] > y0]
            self.gates = [b for b in metal if b[0][1] >= y1]
        else:
            poly = boxes[POLY][0]
            self.body = (poly[0][0], poly[0][1], poly[1][0], poly[1][1])
            self.pads = sorted(metal, key=lambda b: b[0][1])


def generate(devices):
    """Draw every device with the kit's generators in one Magic run; returns {name: Device}."""
    folder = ROOT / "build" / "layout" / "devices"
    folder.mkdir(parents=True, exist_ok=True)
    script = ["proc draw {name kind params} {",
              "    load $name -silent", "    box values 0 0 0 0",
              "    set p [sky130::${kind}_defaults]",
              "    dict for {key value} $params { dict set p $key $value }",
              "    sky130::${kind}_draw $p", "    select top cell", "    gds write $name.gds", "}"]
    for name, (kind, params) in devices.items():
        words = " ".join(f"{key} {value}" for key, value in params.items())
        script.append(f"draw {name} sky130_fd_pr__{kind} {{{words}}}")
    script.append("quit -noprompt")
    (folder / "devices.tcl").write_text("\n".join(script) + "\n")
    for name in devices:
        (folder / f"{name}.gds").unlink(missing_ok=True)
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", TECH / "magic" / "sky130A.magicrc",
                          "devices.tcl"], cwd=folder, capture_output=True, text=True)
    found = {}
    for name in devices:
        path = folder / f"{name}.gds"
        if not path.exists():
            raise SystemExit(f"Magic did not draw {name}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        found[name] = Device(gdstk.read_gds(path).cells[0])
    return found


def mos(w, l, lvt=False):
    # Gate contact on top only, so that sources and drains can leave downwards
    name = f"{'lvt' if lvt else 'nfet'}_w{w:g}_l{l:g}".replace(".", "p")
    kind = "nfet_01v8_lvt" if lvt else "nfet_01v8"
    return name, (kind, {"w": w, "l": l, "nf": 1, "guard": 0, "botc": 0, "topc": 1})


def segment_lengths():
    shares = [1.0, *STRING_TAPS, 0.0]
    return [snap(((shares[k] - shares[k + 1]) * STRING_RS - STRING_RHEAD) / STRING_RSQ - STRING_DL)
            for k in range(8)]


class Block:
    """One guard-ringed block: its cell, and its horizontal metal2 tracks as {key: [net, y, xs]}.

    Devices stand in rows. Every terminal drops on metal1 to a via on its net's track, and every track runs
    right to a channel of metal3 columns, one for each net that has more than one track."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.tracks = {}
        self.rows = 0

    def connect(self, key, net, y, x):
        self.tracks.setdefault(key, [net, y, []])[2].append(x)

    def band(self, nets, start, upward):
        """Track heights for nets, stacked from start."""
        heights, edge = {}, start
        for net in nets:
            width = track_width(net)
            heights[net] = edge + width / 2 if upward else edge - width / 2
            edge += (width + TRACK_SPACE) * (1 if upward else -1)
        return heights

    def row(self, units, y, sd_nets, gate_nets, over=False):
        """Place units [(device, x, (left, gate, right))] with their diffusion bottoms at y, and drop each
        terminal to its track: sources and drains below (or over) the devices, gates above."""
        self.rows += 1
        placed, implants = [], {}
        for device, x, nets in units:
            body = device.body
            origin = (snap(x - (body[0] + body[2]) / 2), snap(y - body[1]))
            self.cell.add(gdstk.Reference(device.cell, origin))
            placed.append((device, origin, nets))
            for layer, (low, high) in device.implants.items():
                implants.setdefault(layer, []).extend([(origin[0] + low[0], origin[1] + low[1]),
                                                       (origin[0] + high[0], origin[1] + high[1])])

        # One implant box a row, as the devices' own would sit closer than their spacing rule
        for layer, corners in implants.items():
            xs, ys = zip(*corners)
            box(self.cell, layer, min(xs), min(ys), max(xs), max(ys))

        # Sources and drains
        if over:
            sd = self.band(sd_nets, y + 0.3, True)
            height = min(device.body[3] - device.body[1] for device, _, _ in placed)
            assert max(sd.values()) < y + height - 0.4, "the tracks do not fit over the devices"
        else:
            sd = self.band(sd_nets, y - 0.45, False)
        for device, origin, (left, gate, right) in placed:
            for strip, net in zip(device.strips, (left, right)):
                x = origin[0] + (strip[0][0] + strip[1][0]) / 2
                bottom = origin[1] + strip[0][1]
                if sd[net] < bottom + 0.16:
                    box(self.cell, M1, x - STRIP / 2, sd[net] - 0.16, x + STRIP / 2, bottom + 0.1)
                via1(self.cell, x, sd[net], 2 if net in WIDE else 1)
                self.connect((self.rows, "sd", net), net, sd[net], x)

        # Gates
        top = max(origin[1] + device.gates[0][1][1] for device, origin, _ in placed)
        gates = self.band(gate_nets, top + 0.45, True)
        for device, origin, (left, gate, right) in placed:
            pad = device.gates[0]
            x, y = origin[0] + (pad[0][0] + pad[1][0]) / 2, origin[1] + (pad[0][1] + pad[1][1]) / 2
            box(self.cell, M1, x - STRIP / 2, y, x + STRIP / 2, gates[gate] + 0.16)
            via1(self.cell, x, gates[gate])
            self.connect((self.rows, "gate", gate), gate, gates[gate], x)
        return max(gates.values()) + max(map(track_width, gate_nets)) / 2

    def ring(self, margin=1.0, between=()):
        """Guard ring of substrate taps around all drawn so far, tap strips at the heights in between, and
        every vss track tied to both sides."""
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        x0, y0, x1, y1 = x0 - margin - 0.5, y0 - margin - 0.5, x1 + margin + 0.5, y1 + margin + 0.5
        for side in [(x0, y0, x1, y0 + 0.5), (x0, y1 - 0.5, x1, y1), (x0, y0, x0 + 0.5, y1), (x1 - 0.5, y0, x1, y1)]:
            tap(self.cell, *side, inset=0.6)
        for y in between:
            tap(self.cell, x0 + 0.5, y - 0.25, x1 - 0.5, y + 0.25, metal=False, inset=0.3)
        for net, y, xs in self.tracks.values():
            if net == "vss":
                for x in (x0 + 0.25, x1 - 0.25):
                    via1(self.cell, x, y, 2)
                    xs.append(x)
        self.edges = (x0, y0, x1, y1)


def centroid(rows, columns, counts):
    """Assign nets to a rows x columns grid with every net's units in pairs symmetric about the centre. The
    pairs are dealt out along a serpentine through one half, each net at even spacing, so that every net is
    spread over the whole array. An odd unit takes the centre cell, or shares the innermost pair."""
    def mirror(cell):
        return rows - 1 - cell[0], columns - 1 - cell[1]

    def distance(cell):
        return (cell[0] - (rows - 1) / 2) ** 2 + (cell[1] - (columns - 1) / 2) ** 2

    half = [(r, c) for r in range(rows) for c in (range(columns) if r % 2 == 0 else reversed(range(columns)))
            if (r, c) < mirror((r, c))]
    grid = {}
    odd = [net for net, count in counts.items() if count % 2]
    if rows * columns % 2:
        grid[((rows - 1) // 2, (columns - 1) // 2)] = odd.pop(0)
    while odd:
        inner = min(half, key=distance)
        half.remove(inner)
        grid[inner], grid[mirror(inner)] = odd.pop(0), odd.pop(0)
    dealt = sorted(((j + 0.5) / (count // 2), net) for net, count in counts.items() for j in range(count // 2))
    assert len(dealt) == len(half), "the grid does not hold the units"
    for cell, (_, net) in zip(half, dealt):
        grid[cell] = grid[mirror(cell)] = net
    return grid


def current_array(name, device, counts, shape, pitch):
    """Common-centroid array of mirror units (gate ibias, source vss) with a ring of dummies. Places that no
    unit takes are dummies too. Each row's drain tracks run below it, one for every net the row holds."""
    block = Block(name)
    rows, columns = shape
    spare = rows * columns - sum(counts.values())
    grid = centroid(rows, columns, counts | ({"dummy": spare} if spare else {}))
    cursor, strips = 0.0, []
    for r in range(-1, rows + 1):
        units = []
        for c in range(-1, columns + 1):
            net = grid.get((r, c), "dummy")
            terminals = ("vss", "vss", "vss") if net == "dummy" else ("vss", "ibias", net)
            units.append((device, c * pitch, terminals if c < columns / 2 else terminals[::-1]))
        nets = ["vss", *(net for net in counts if net in {grid.get((r, c)) for c in range(columns)})]
        y = cursor + sum(track_width(net) + TRACK_SPACE for net in nets) + 0.45
        top = block.row(units, y, nets, ["vss", "ibias"])
        strips.append(top + 0.8)
        cursor = top + 1.6
    block.ring(between=strips[:-1])
    return block


def pair_array(device, pitch=1.9):
    block = Block("pair")
    terminals = {"A": "hp", "B": "hn"}
    drains = {"A": "dp", "B": "dn"}
    y, strips = 0.0, []
    for index, pattern in enumerate(PAIR_ROWS):
        units = [(device, 0.0, ("vss", "vss", "vss"))]
        for i, side in enumerate(pattern):
            left = ("tail", terminals[side], drains[side])
            units.append((device, (i + 1) * pitch, left if i < len(pattern) / 2 else left[::-1]))
        units.append((device, (len(pattern) + 1) * pitch, ("vss", "vss", "vss")))
        # the second row's gate tracks swap places, so each gate takes the middle track once
        gates = ["vss", "hn", "hp"] if index % 2 else ["vss", "hp", "hn"]
        top = block.row(units, y, ["vss", "dp", "tail", "dn"], gates, over=True)
        strips.append(top + 0.8)
        y = top + 1.6
    block.ring(between=strips[:-1])
    return block


def switch_block(name, switches, devices, first=("vss",)):
    """One row of switches, sources and drains wired below and gates above, tracks of first nearest."""
    block = Block(name)
    units, x, sd, gates = [], 0.0, list(first), []
    for drain, gate, source, w, fingers, l in switches:
        device = devices[mos(w / fingers, l)[0]]
        width = device.body[2] - device.body[0]
        for finger in range(fingers):
            units.append((device, x + width / 2, (source, gate, drain) if finger % 2 == 0 else (drain, gate, source)))
            x += width + 0.9
        sd += [net for net in (drain, source) if net not in sd]
        gates += [gate] if gate not in gates else []
    block.row(units, sum(track_width(net) + TRACK_SPACE for net in sd) + 0.45, sd, gates)
    block.ring()
    return block


def load_array(segments, pitch=6.6, gap=0.6):
    """Eight tapped strings and two dummies in one row of columns; every junction carries a P and an N bus."""
    block = Block("loads")
    columns = "D" + STRING_ORDER + "D"
    half = columns.index("P")
    dummies = []
    for i, kind in enumerate(columns):
        x = i * pitch
        y = 0.0
        pads = []
        for device in segments:
            origin = (snap(x - (device.body[0] + device.body[2]) / 2), snap(y - device.body[1]))
            block.cell.add(gdstk.Reference(device.cell, origin))
            pads.append([(origin[0] + p[0][0], origin[1] + p[0][1], origin[0] + p[1][0], origin[1] + p[1][1])
                         for p in device.pads])
            y = origin[1] + device.body[3] + gap
        bottom, top = pads[0][0], pads[-1][1]
        box(block.cell, M1, bottom[0], bottom[1] - 1.8, bottom[2], bottom[3])
        for lower, upper in zip(pads, pads[1:]):
            box(block.cell, M1, lower[1][0], lower[1][1], upper[0][2], upper[0][3])
        if kind == "D":
            box(block.cell, M1, x - 0.5, bottom[1] - 1.8, x + 0.5, top[3])
            dummies.append((x, bottom[1] - 1.8))
            continue
        side = kind.lower()
        spots = [x - 1.6, x, x + 1.6]
        rails = {"dp": bottom[1] - 0.4, "dn": bottom[1] - 1.3, "vdd": snap((top[1] + top[3]) / 2)}
        for net in ("d" + side, "vdd"):
            for sx in spots:
                via1(block.cell, sx, rails[net], 2)
                block.connect(net, net, rails[net], sx)
        for j in range(1, 8):
            lower, upper = pads[j - 1][1], pads[j][0]
            middle = snap((lower[1] + upper[3]) / 2)
            # P takes the lower track at odd taps, N at even ones
            y = middle - 0.4 if (side == "p") == (j % 2 == 1) else middle + 0.4
            for sx in spots:
                via1(block.cell, sx, y)
                block.connect(f"t{side}{j}", f"t{side}{j}", y, sx)
    block.connect("vss", "vss", bottom[1] - 3.0, half * pitch)
    (_, y0), (_, y1) = block.cell.bounding_box()
    for layer, (low, high) in segments[0].implants.items():
        box(block.cell, layer, low[0], y0, (len(columns) - 1) * pitch + high[0], y1)
    block.ring(margin=1.6)
    for x, y in dummies:
        box(block.cell, M1, x - 0.5, block.edges[1], x + 0.5, y)
    first = half * pitch - 1.6
    for net, _, xs in block.tracks.values():
        if net.startswith("t"):
            xs += [first, block.edges[2] + 1.0]
    return block


def build():
    devices = {}
    devices.update([mos(*PAIR_UNIT, lvt=True), mos(*TAIL_UNIT), mos(*OFFSET_UNIT)])
    for *_, w, fingers, l in TAIL_SWITCHES + OFFSET_SWITCHES:
        devices.update([mos(w / fingers, l)])
    for k, length in enumerate(segment_lengths()):
        devices[f"segment{k + 1}"] = ("res_high_po_5p73", {"l": f"{length:.3f}", "guard": 0})
    found = generate(devices)

    tail_counts = {"tf1": TAIL_FIXED, **{f"ts{k}": 2 * 2 ** k for k in reversed(range(TAIL_BITS))}, "th": 1}
    offset_counts = {**{f"os{k}": 2 ** (k + 1) for k in reversed(range(OFFSET_BITS))}, "osh": 1}
    stack = [current_array("offset_dac", found[mos(*OFFSET_UNIT)[0]], offset_counts, OFFSET_GRID, 3.1),
             current_array("tail_dac", found[mos(*TAIL_UNIT)[0]], tail_counts, TAIL_GRID, 1.8),
             switch_block("tail_switches", TAIL_SWITCHES, found),
             switch_block("offset_switches", OFFSET_SWITCHES, found, first=("dp", "vss", "dn")),
             pair_array(found[mos(*PAIR_UNIT, lvt=True)[0]]),
             load_array([found[f"segment{k + 1}"] for k in range(8)])]

    # Channel columns on the right for every net with more than one track
    count = {}
    for block in stack:
        for net, _, _ in block.tracks.values():
            count[net] = count.get(net, 0) + 1
    shared = [net for net in CHANNEL_FIRST if count.get(net, 0) > 1]
    shared += sorted(net for net, n in count.items() if n > 1 and net not in shared)
    columns, x = {}, 2.0
    for net in shared:
        columns[net] = x + column_width(net) / 2
        x += column_width(net) + COLUMN_SPACE

    # Blocks stacked with their rings' right sides in line
    top = gdstk.Cell("comtaf_core")
    tracks, y = [], 0.0
    for block in stack:
        x0, y0, x1, y1 = block.edges
        dx, dy = snap(-x1), snap(y - y0)
        top.add(gdstk.Reference(block.cell, (dx, dy)))
        for net, ty, xs in block.tracks.values():
            tracks.append((net, ty + dy, [x + dx for x in xs]))
        y += y1 - y0 + 2.0

    # Tracks, channel columns and port labels
    reach = {}
    exit_x = 1.0
    for net, y, xs in tracks:
        ends = xs + ([columns[net]] if net in columns else [exit_x] if net in PORTS else [])
        if net in SIDES and SIDES[net] in columns:
            ends.append(columns[SIDES[net]])
        half = track_width(net) / 2
        box(top, M2, min(ends) - 0.25, y - half, max(ends) + 0.25, y + half)
        if net in columns:
            via2(top, columns[net], y, 2 if net in WIDE else 1)
            reach.setdefault(net, []).append(y)
        elif net in PORTS:
            top.add(gdstk.Label(net, (snap(exit_x), snap(y)), layer=LABEL[M2][0], texttype=LABEL[M2][1]))
    for net, ys in reach.items():
        half = column_width(net) / 2
        span = ys + reach.get(SIDES.get(net), [])
        box(top, M3, columns[net] - half, min(span) - 0.3, columns[net] + half, max(span) + 0.3)
        if net in PORTS:
            top.add(gdstk.Label(net, (snap(columns[net]), snap(max(ys))), layer=LABEL[M3][0], texttype=LABEL[M3][1]))
    missing = set(PORTS) - {label.text for label in top.labels}
    assert not missing, f"ports without a label: {missing}"

    library = gdstk.Library("comtaf_core", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    return library


def snapshot(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(TECH / "klayout" / "tech" / "sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 420, 1400)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default=str(ROOT / "build" / "layout" / "comtaf_core.gds"))
    parser.add_argument("--png")
    args = parser.parse_args()
    library = build()
    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.gds)
    if args.png:
        snapshot(args.gds, args.png)


if __name__ == "__main__":
    main()
