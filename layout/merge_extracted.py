#!/usr/bin/env python3
"""The core's extracted netlist for simulation: parallel units merged, shorted dummies dropped, every capacitor kept."""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
SUMMED = ("w", "ad", "as", "pd", "ps")


class MergeError(RuntimeError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise MergeError(f"cannot read {text!r} as a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def merge(text):
    lines = joined_lines(text)
    headers = [line for line in lines if line.lower().startswith(".subckt")]
    if len(headers) != 1 or not any(line.lower().startswith(".ends") for line in lines):
        raise MergeError("the netlist holds no single subcircuit")

    transistors, others, dropped = OrderedDict(), [], 0
    for line in lines:
        words = line.split()
        if words[0].startswith("."):
            continue
        kind = words[0][0].upper()
        if kind == "C":
            others.append(line)
            continue
        if kind != "X":
            raise MergeError(f"unexpected element {words[0]}")
        params = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes.pop()

        # a resistor with both ends on one net, or a transistor with every terminal on one, does nothing
        if "res" in model:
            if nodes[0] == nodes[1]:
                dropped += 1
            else:
                others.append(line)
            continue
        if len(nodes) != 4 or "fet" not in model:
            raise MergeError(f"unexpected device {words[0]} of {model}")
        if len(set(nodes)) == 1:
            dropped += 1
            continue

        # parallel units share gate, body and length, with drain and source either way round
        drain, gate, source, body = nodes
        if drain > source:
            drain, source = source, drain
            params["ad"], params["as"] = params.get("as", "0"), params.get("ad", "0")
            params["pd"], params["ps"] = params.get("ps", "0"), params.get("pd", "0")
        key = (model, drain, gate, source, body, number(params["l"]))
        if key in transistors:
            total = transistors[key]
            for name in SUMMED:
                total[name] += number(params.get(name, "0"))
            total["units"] += 1
        else:
            transistors[key] = {name: number(params.get(name, "0")) for name in SUMMED} | {"units": 1}

    # sizes stay in the kit's own units (um and um2), as Magic wrote them; the units of a merged device
    # become its fingers, so the model still sees each unit's width
    body = []
    for index, ((model, drain, gate, source, bulk, length), sizes) in enumerate(transistors.items()):
        fingers = f" nf={sizes['units']}" if sizes["units"] > 1 else ""
        body.append(f"Xmerged{index} {drain} {gate} {source} {bulk} {model} w={sizes['w']:.6g} l={length:.6g}{fingers} "
                    + " ".join(f"{name}={sizes[name]:.6g}" for name in ("ad", "as", "pd", "ps")))
    units = sum(sizes["units"] for sizes in transistors.values())
    return headers[0], body + others, units, len(transistors), dropped


def balance(text):
    """Wiring capacitance (fF) of each side's nets from the extracted capacitors: total, to vss, to the other side and
    to the drains, with the difference between the sides."""
    coupling = {}
    for line in joined_lines(text):
        words = line.split()
        if words[0][0].upper() == "C":
            key = frozenset(words[1:3])
            coupling[key] = coupling.get(key, 0.0) + number(words[3]) * 1e15

    def between(first, second):
        return coupling.get(frozenset((first, second)), 0.0)

    def total(net):
        return sum(value for key, value in coupling.items() if net in key and len(key) == 2)

    pairs = [("hp", "hn"), ("dp", "dn"), *((f"tp{j}", f"tn{j}") for j in range(1, 8))]
    if not all(total(net) for pair in pairs for net in pair):
        raise MergeError("the netlist holds no capacitance on the pair's or the taps' nets")
    rows = [f"{'nets':10} {'total':>16} {'to vss':>16} {'own drain':>16} {'other drain':>16} {'mutual':>7} "
            f"{'difference':>10}"]
    for p, n in pairs:
        columns = [(total(p), total(n)), (between(p, "vss"), between(n, "vss"))]
        if p != "dp":
            columns += [(between(p, "dp"), between(n, "dn")), (between(p, "dn"), between(n, "dp"))]
        cells = " ".join(f"{a:7.3f} / {b:6.3f}" for a, b in columns).ljust(67)
        difference = 200 * (total(p) - total(n)) / (total(p) + total(n))
        rows.append(f"{p + '/' + n:10} {cells} {between(p, n):7.3f} {difference:+9.2f}%")
    return "\n".join(rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    parser.add_argument("--balance", type=Path, help="where to write the table of the two sides' capacitance")
    args = parser.parse_args()
    try:
        text = args.extracted.read_text()
        header, body, units, merged, dropped = merge(text)
        table = balance(text) if args.balance else None
    except (MergeError, KeyError, OSError) as error:
        sys.exit(f"merge_extracted: {error}")
    args.merged.write_text("\n".join([f"* comtaf_core as extracted by Magic, {units} transistor units merged into "
                                      f"{merged} devices and {dropped} shorted dummies dropped by "
                                      "layout/merge_extracted.py", header, *body, ".ends", ""]))
    print(f"merge_extracted: {units} units into {merged} devices, {dropped} dummies dropped")
    if table:
        args.balance.write_text(f"# Wiring capacitance (fF) of {args.extracted}, P side / N side\n{table}\n")
        print(table)


if __name__ == "__main__":
    main()
