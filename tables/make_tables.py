#!/usr/bin/env python3
"""Writes gm/ID design tables for sky130 core devices from ngspice DC sweeps."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import MeasureError, read_wrdata  # noqa: E402

WIDTH_UM = 1.0
DIFFUSION_UM = 0.29
VDS_V = 0.6
VDS_STEP_V = 0.01
VGS_START_V, VGS_STOP_V, VGS_STEP_V = 0.2, 1.8, 0.005
WRITE_EVERY = 4
TARGETS = (8.0, 10.0, 15.0)

SWEEPS = [(device, length, "tt", 27) for device in ("nfet_01v8", "pfet_01v8") for length in (0.15, 0.5, 1.0)]
SWEEPS += [("nfet_01v8", 0.5, "ss", -40), ("nfet_01v8", 0.5, "ff", 125)]

LOG_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|"
                       r"no such command|could not find|unknown (model|subckt)", re.I | re.M)


def model_lines(library, section):
    """Cards of one section of the combined library, with its .lib calls expanded and paths made whole."""
    text = library.read_text()
    found = re.search(rf"^\.lib {section}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not found:
        raise SystemExit(f"no section {section} in {library}")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from model_lines(library.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {library.parent / words[1]}"
        elif line.startswith("."):
            yield line


def deck(device, length, temperature, models):
    sign = 1 if device.startswith("nfet") else -1
    instance = f"m.xm.msky130_fd_pr__{device}"
    area = WIDTH_UM * DIFFUSION_UM
    perimeter = 2 * (WIDTH_UM + DIFFUSION_UM)
    capacitances = " ".join(f"@{instance}[{name}]" for name in ("cgg", "cgso", "cgdo", "cgbo"))
    lines = [
        f"{device} L = {length} um, gm/ID sweep",
        f".include {models}",
        f".temp {temperature}",
        "vd d 0 0",
        "vg g 0 0",
        f"xm d g 0 0 sky130_fd_pr__{device} w={WIDTH_UM} l={length} ad={area:.4g} as={area:.4g} "
        f"pd={perimeter:.4g} ps={perimeter:.4g}",
        ".control",
        f"save i(vd) {capacitances}",
    ]
    for index, vds in enumerate((VDS_V - VDS_STEP_V, VDS_V, VDS_V + VDS_STEP_V)):
        lines += [f"alter vd dc = {sign * vds:.4f}",
                  f"dc vg {sign * VGS_START_V} {sign * VGS_STOP_V} {sign * VGS_STEP_V}",
                  f"wrdata sweep{index}.txt i(vd) {capacitances}"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    for old in folder.glob("sweep*.txt"):
        old.unlink()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder.parent)))
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    bad = LOG_ERROR.findall(log)
    if result.returncode != 0 or bad:
        raise SystemExit(f"ngspice failed in {folder} (exit {result.returncode}); see run.log")
    return [read_wrdata(folder / f"sweep{index}.txt", 5) for index in range(3)]


def characterise(sweeps, polarity):
    low, nominal, high = sweeps
    vgs = np.abs(nominal.scale)
    expected = np.arange(round((VGS_STOP_V - VGS_START_V) / VGS_STEP_V) + 1) * VGS_STEP_V + VGS_START_V
    if vgs.size != expected.size or np.max(np.abs(vgs - expected)) > 1e-9:
        raise SystemExit("sweep points differ from the requested grid")

    current = -polarity * nominal.values[0]
    if np.any(current[vgs > 0.6] <= 0) or np.any(np.diff(current[vgs > 0.6]) <= 0):
        raise SystemExit("drain current is not positive and rising above 0.6 V, so the bias signs are wrong")
    gm = np.gradient(current, vgs)
    gds = -polarity * (high.values[0] - low.values[0]) / (2 * VDS_STEP_V)
    cgg = nominal.values[1:].sum(axis=0)
    return {
        "vgs_v": vgs,
        "id_per_w_ua_per_um": current / WIDTH_UM * 1e6,
        "gm_id_per_v": gm / current,
        "gm_gds": gm / gds,
        "ft_ghz": gm / (2 * np.pi * cgg) / 1e9,
    }


def at_gm_id(table, target):
    """Vgs and ID/W where gm/ID last falls through target, the strong-inversion side of its peak.

    Short pfets have a second, low-current peak near Vgs = 0.2 V, so the first
    crossing can sit in deep subthreshold.
    """
    gm_id = table["gm_id_per_v"]
    above = gm_id >= target
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if falls.size == 0:
        return None
    i = falls[-1] + 1
    fraction = (gm_id[i - 1] - target) / (gm_id[i - 1] - gm_id[i])
    vgs = table["vgs_v"][i - 1] + fraction * (table["vgs_v"][i] - table["vgs_v"][i - 1])
    density = np.exp(np.interp(vgs, table["vgs_v"], np.log(table["id_per_w_ua_per_um"])))
    return vgs, density


def write(path, table, title):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])[::WRITE_EVERY]
    with path.open("w") as output:
        output.write(f"# generated by tables/make_tables.py: {title}\n")
        output.write(",".join(names) + "\n")
        for row in rows:
            output.write(",".join(f"{value:.5g}" for value in row) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "tables")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "tables")
    arguments = parser.parse_args()

    if "PDK_ROOT" not in os.environ:
        raise SystemExit("PDK_ROOT is not set")
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    if not library.is_file():
        raise SystemExit(f"no model library at {library}")
    work = arguments.work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")

    # The kit's .lib call costs seconds a run, so each corner's section is expanded once into includes.
    for corner in sorted({corner for _, _, corner, _ in SWEEPS}):
        (work / f"models_{corner}.spice").write_text("\n".join(model_lines(library, corner)) + "\n")

    print(f"{'table':34} " + " ".join(f"{'Vgs@' + f'{t:g}':>8} {'ID/W@' + f'{t:g}':>9}" for t in TARGETS))
    for device, length, corner, temperature in SWEEPS:
        temperature_name = f"m{-temperature}" if temperature < 0 else str(temperature)
        name = f"{device}_l{round(length * 100):03d}_{corner}_{temperature_name}c"
        try:
            sweeps = simulate(work / name, deck(device, length, temperature, work / f"models_{corner}.spice"))
        except MeasureError as error:
            raise SystemExit(f"{name}: {error}")
        table = characterise(sweeps, 1 if device.startswith("nfet") else -1)
        title = (f"ngspice DC sweep of sky130_fd_pr__{device}, W {WIDTH_UM:g} um, L {length:g} um, "
                 f"|Vds| {VDS_V:g} V, {corner}, {temperature} C, terminal gm, fT from gm / (2 pi Cgg with overlaps)")
        write(arguments.out / f"{name}.csv", table, title)

        cells = []
        for target in TARGETS:
            point = at_gm_id(table, target)
            cells.append(f"{point[0]:8.3f} {point[1]:9.3f}" if point else f"{'-':>8} {'-':>9}")
        print(f"{name:34} " + " ".join(cells))


if __name__ == "__main__":
    main()
