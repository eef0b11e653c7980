#!/usr/bin/env python3
"""Magic's antenna check of the drawn core, with the kit's own rules; fails on any violation or on a run it cannot read."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RCFILE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
MARK = "antenna_check:"

# Magic only follows a gate's net within one cell, so the core is flattened before it is extracted
SCRIPT = """crashbackups stop
drc off
gds read {gds}
load {cell}
flatten {cell}_flat
load {cell}_flat
select top cell
extract do local
extract no capacitance
extract no coupling
extract no resistance
extract no adjust
extract all
puts "{mark} extract warnings [feedback count]"
feedback save extract_warnings.txt
feedback clear
antennacheck debug
antennacheck
puts "{mark} antenna feedback [feedback count]"
quit -noprompt
"""

VIOLATION = [re.compile(pattern) for pattern in (
    r"Cell: (\S+)",
    r"Antenna violation detected at plane (\S+)",
    r"Effective antenna ratio ([\d.eE+-]+) > limit ([\d.eE+-]+)",
    r"Gate rect \((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)",
    r"Antenna rect \((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)")]


class CheckError(RuntimeError):
    pass


def run_magic(gds, cell, folder, timeout):
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.ext"):
        old.unlink()
    (folder / "antenna.tcl").write_text(SCRIPT.format(gds=gds.resolve(), cell=cell, mark=MARK))
    try:
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(RCFILE), "antenna.tcl"], cwd=folder,
                             stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                             timeout=timeout)
    except FileNotFoundError:
        raise CheckError("magic is not installed")
    except subprocess.TimeoutExpired:
        raise CheckError(f"magic did not finish within {timeout} s")
    (folder / "antenna.log").write_text(run.stdout)
    if run.returncode != 0:
        raise CheckError(f"magic exited with status {run.returncode}, see {folder / 'antenna.log'}")
    return run.stdout


def devices(ext):
    """Gate nets of the flattened extraction, keyed by the gate's lower left corner."""
    gates = {}
    for line in ext.read_text().splitlines():
        if line.startswith("device "):
            words = line.split()
            names = re.findall(r'"([^"]*)"', line)
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            gates[(int(words[3]), int(words[4]))] = (words[2], names[1], sizes.get("w"), sizes.get("l"))
    return gates


def parse(log):
    """Violations as dicts, from the lines between Magic's start and end of the check; anything else there fails."""
    lines = [line.strip() for line in log.splitlines()]
    counts = {}
    for line in lines:
        match = re.fullmatch(rf"{MARK} (extract warnings|antenna feedback) (\d+)", line)
        if match:
            counts[match.group(1)] = int(match.group(2))
    for needed in ("Running antenna checks.", "antennacheck finished."):
        if needed not in lines:
            raise CheckError(f"no '{needed}' in Magic's log")
    if set(counts) != {"extract warnings", "antenna feedback"}:
        raise CheckError("Magic's feedback counts are missing from its log")

    body = lines[lines.index("Running antenna checks.") + 1:lines.index("antennacheck finished.")]
    if len(body) % len(VIOLATION):
        raise CheckError(f"cannot read Magic's report: {body}")
    violations = []
    for start in range(0, len(body), len(VIOLATION)):
        fields = []
        for pattern, line in zip(VIOLATION, body[start:start + len(VIOLATION)]):
            match = pattern.fullmatch(line)
            if not match:
                raise CheckError(f"cannot read Magic's report line: {line}")
            fields.append(match.groups())
        violations.append({"cell": fields[0][0], "plane": fields[1][0], "ratio": float(fields[2][0]),
                           "limit": float(fields[2][1]), "gate": tuple(map(int, fields[3]))})
    if counts["antenna feedback"] and not violations:
        raise CheckError(f"Magic marked {counts['antenna feedback']} antenna areas but reported no violation")
    return violations, counts


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", default="comtaf_core")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "antenna")
    parser.add_argument("--timeout", type=int, default=300)
    args = parser.parse_args()
    try:
        if not args.gds.exists():
            raise CheckError(f"no layout at {args.gds}")
        if not RCFILE.exists():
            raise CheckError(f"no Magic setup at {RCFILE}")
        violations, counts = parse(run_magic(args.gds, args.cell, args.out, args.timeout))
        ext = args.out / f"{args.cell}_flat.ext"
        if not ext.exists():
            raise CheckError(f"Magic wrote no {ext.name}")
        gates = devices(ext)
        if not gates:
            raise CheckError("the extracted layout holds no device")
    except CheckError as error:
        sys.exit(f"antenna_check: {error}")

    # Magic's internal unit is 5 nm in the sky130A setup
    for violation in violations:
        model, net, width, length = gates.get(violation["gate"][:2], ("?", "?", None, None))
        x, y = violation["gate"][0] * 0.005, violation["gate"][1] * 0.005
        size = f" w={int(width) * 0.005:g} l={int(length) * 0.005:g}" if width and length else ""
        print(f"antenna_check: violation on {violation['plane']}, ratio {violation['ratio']:.1f} against "
              f"{violation['limit']:g}, gate of {model}{size} on net {net} at ({x:.3f}, {y:.3f}) um")
    print(f"antenna_check: {args.cell}, {len(gates)} devices, {len(violations)} violations "
          f"({counts['extract warnings']} extraction warnings, listed in {args.out / 'extract_warnings.txt'})")
    if violations:
        sys.exit(1)


if __name__ == "__main__":
    main()
