#!/usr/bin/env python3
# ==============================================================================
# gmid.py  gm/ID design tables from ngspice sweeps
# ==============================================================================
"""Run tables/gmid.sp at one corner and write the gm/ID tables.

Usage: python3 tables/gmid.py [tt|ss|ff] [OUTDIR]
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LENGTHS = [0.15, 0.3, 0.5, 1.0, 2.0]
WIDTH = 5.0
GM_ID_POINTS = [6, 8, 10, 12, 15, 18, 20]
CORNERS = {"tt": 27, "ss": -20, "ff": 70}
CIRCUITS = ["circuits/ota.spice", "circuits/bias.spice", "circuits/comparator.spice"]
DEVICES = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet"}


# ------------------------------------------------------------------------------
# Sizes in use
# ------------------------------------------------------------------------------
def sizes_in_use(paths):
    """Set of (device, finger width, length) in um over the given netlists.

    The models are binned on the width of one finger, so w is divided by nf.
    """
    sizes = set()
    for path in paths:
        text = Path(path).read_text()
        lines = []
        for line in text.splitlines():
            line = line.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for number, line in enumerate(lines, start=1):
            fields = line.split()
            if not fields or not fields[0].lower().startswith("x"):
                continue
            model = next((field.lower() for field in fields if field.lower() in DEVICES), None)
            if model is None:
                continue
            values = dict(field.lower().split("=", 1) for field in fields if "=" in field)
            try:
                width = float(values["w"]) / float(values.get("nf", 1))
                length = float(values["l"])
            except (KeyError, ValueError):
                raise ValueError(f"{path}: {fields[0]}: no numeric w, l and nf") from None
            sizes.add((DEVICES[model], round(width, 4), round(length, 4)))
    if not sizes:
        raise ValueError(f"no nfet_01v8 or pfet_01v8 in {', '.join(map(str, paths))}")
    return sizes


def sweep_set(paths):
    """Sizes in use plus the reference grid, sorted by device, length, width."""
    grid = {(device, WIDTH, length) for device in DEVICES.values() for length in LENGTHS}
    return sorted(sizes_in_use(paths) | grid, key=lambda size: (size[0], size[2], size[1]))


def sweep_name(device, width, length):
    return f"{device}_w{width:g}_l{length:g}.txt"


# ------------------------------------------------------------------------------
# Parsing and interpolation
# ------------------------------------------------------------------------------
def read_sweep(path):
    """Rows of (vgs, gm, id, gds, cgg) from a wrdata file with vector names."""
    rows = []
    lines = Path(path).read_text().splitlines()
    if not lines or "v-sweep" not in lines[0]:
        raise ValueError(f"{path}: no header line")
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 5:
            raise ValueError(f"{path}:{number}: expected 5 columns, got {len(fields)}")
        rows.append(tuple(abs(float(value)) for value in fields))
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two points")
    return rows


def design_point(rows, gm_id, width=WIDTH):
    """Interpolate ID/W, gm/gds, fT and Vgs where gm/ID equals the target.

    Leakage bends gm/ID down at the bottom of the sweep, so only the falling
    side after the peak is searched.
    """
    points = [(gm / current, vgs, gm, current, gds, cgg)
              for vgs, gm, current, gds, cgg in rows if current > 0]
    peak = max(range(len(points)), key=lambda index: points[index][0])
    points = points[peak:]
    for (ratio_a, *a), (ratio_b, *b) in zip(points, points[1:]):
        if ratio_a >= gm_id >= ratio_b and ratio_a != ratio_b:
            share = (ratio_a - gm_id) / (ratio_a - ratio_b)
            vgs, gm, current, gds, cgg = (x + share * (y - x) for x, y in zip(a, b))
            return {
                "vgs": vgs,
                "id_w": current / width,
                "gm_gds": gm / gds,
                "ft_ghz": gm / (2 * math.pi * cgg) / 1e9,
            }
    raise ValueError(f"gm/ID {gm_id} lies outside the sweep")


# ------------------------------------------------------------------------------
# Sweep and table
# ------------------------------------------------------------------------------
def control_lines(sizes):
    """Control commands that sweep each size and write its file."""
    lines = []
    for device, width, length in sizes:
        instance = {"nfet": "xmn", "pfet": "xmp"}[device]
        source = {"nfet": "VGN", "pfet": "VGP"}[device]
        vectors = " ".join(f"@m.{instance}.msky130_fd_pr__{device}_01v8[{name}]"
                           for name in ("gm", "id", "gds", "cgg"))
        lines += [f"alterparam {device[0]}w = {width:g}",
                  f"alterparam {device[0]}l = {length:g}",
                  "reset",
                  f"save {vectors}",
                  f"dc {source} 0.2 1.4 0.01",
                  f"wrdata {sweep_name(device, width, length)} {vectors}",
                  "destroy all"]
    return "\n".join(lines)


def run(corner, outdir, paths=None):
    paths = [ROOT / path for path in CIRCUITS] if paths is None else paths
    sizes = sweep_set(paths)
    outdir.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    deck = (Path(__file__).with_name("gmid.sp").read_text()
            .replace("@KIT_LIB@", str(kit))
            .replace("@CORNER@", corner)
            .replace("@TEMP@", str(CORNERS[corner]))
            .replace("@SWEEPS@", control_lines(sizes)))
    (outdir / "run.sp").write_text(deck)
    with open(outdir / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=outdir, stdout=log,
                       stderr=subprocess.STDOUT, check=True)

    lines = [f"gm/ID table at {corner}, {CORNERS[corner]} C, |Vds| = 0.9 V, from ngspice",
             "", f"{'device':8} {'W um':>6} {'L um':>5} {'gm/ID':>6} {'ID/W uA/um':>11} "
             f"{'gm/gds':>7} {'fT GHz':>7} {'|Vgs| V':>8}"]
    with open(outdir / f"gmid_{corner}.csv", "w") as table:
        table.write("device,w_um,l_um,gm_id,id_w_ua_um,gm_gds,ft_ghz,vgs\n")
        for device, width, length in sizes:
            rows = read_sweep(outdir / sweep_name(device, width, length))
            for gm_id in GM_ID_POINTS:
                try:
                    point = design_point(rows, gm_id, width)
                except ValueError:
                    continue
                table.write(f"{device},{width:g},{length:g},{gm_id},{point['id_w'] * 1e6:.4g},"
                            f"{point['gm_gds']:.4g},{point['ft_ghz']:.4g},{point['vgs']:.4g}\n")
                lines.append(f"{device:8} {width:6.2f} {length:5.2f} {gm_id:6d} "
                             f"{point['id_w'] * 1e6:11.3f} {point['gm_gds']:7.1f} "
                             f"{point['ft_ghz']:7.2f} {point['vgs']:8.3f}")
    (outdir / f"gmid_{corner}.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    if corner not in CORNERS:
        sys.exit(f"unknown corner {corner}")
    run(corner, Path(sys.argv[2] if len(sys.argv) > 2 else f"build/tables/{corner}").resolve())
