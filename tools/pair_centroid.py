"""Centroids of stage 1's input pair, read from the drawn layout.

Magic extracts the flattened GDS, and every nfet whose gate is on SPG or SNG counts with its width.
A common-centroid pair has both centroids on one point; a unit on the wrong side moves them apart by
about a unit's pitch. Exits with status 1 when they lie farther apart than --max.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

GATES = ("SPG", "SNG")
DEVICE = re.compile(r'^device \S+ (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (.*)$')
PARAMETER = re.compile(r'\b([lw])=(\d+)')
NAME = re.compile(r'"([^"]*)"')


def extract(gds: Path, cell: str, work: Path) -> Path:
    """Flatten the cell and write Magic's extraction of it; returns the .ext file."""
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    script = work / "extract.tcl"
    script.write_text(
        "crashbackups stop\n"
        "drc off\n"
        f'gds read "{gds.resolve()}"\n'
        f"load {cell}\n"
        f"flatten {cell}_flat\n"
        f"load {cell}_flat\n"
        "extract no all\n"
        "extract all\n"
        "quit -noprompt\n"
    )
    log = work / "extract.log"
    with log.open("w") as out:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                       cwd=work, stdin=subprocess.DEVNULL, stdout=out, stderr=subprocess.STDOUT,
                       timeout=900, check=True)
    ext = work / f"{cell}_flat.ext"
    if not ext.exists():
        sys.exit(f"no extraction of {cell}: see {log}")
    return ext


def pair_devices(ext: Path) -> dict[str, list[tuple[float, float, float]]]:
    """(x, y, width) in um of each nfet gated by SPG or SNG."""
    scale = None
    devices: dict[str, list[tuple[float, float, float]]] = {gate: [] for gate in GATES}
    for line in ext.read_text().splitlines():
        if line.startswith("scale "):
            # scale rscale cscale lscale, where lscale is one unit's length in 1e-8 um
            scale = float(line.split()[3]) * 1e-8
            continue
        match = DEVICE.match(line)
        if not match or "nfet" not in match.group(1):
            continue
        if scale is None:
            sys.exit(f"{ext}: device before the scale line")
        x1, y1, x2, y2 = (int(match.group(k)) for k in range(2, 6))
        sizes = dict(PARAMETER.findall(match.group(6)))
        nets = NAME.findall(match.group(6))
        if "w" not in sizes or len(nets) < 2:
            sys.exit(f"{ext}: unread device line: {line}")
        gate = nets[1]
        if gate in devices:
            x = (x1 + x2) / 2 * scale
            y = (y1 + y2) / 2 * scale
            devices[gate].append((x, y, int(sizes["w"]) * scale))
    return devices


def centroid(units: list[tuple[float, float, float]]) -> tuple[float, float, float]:
    total = sum(w for _, _, w in units)
    x = sum(x * w for x, _, w in units) / total
    y = sum(y * w for _, y, w in units) / total
    return x, y, total


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", default="fe_stage1")
    parser.add_argument("--max", type=float, default=0.05, help="largest centroid offset in um")
    args = parser.parse_args()
    if not args.gds.exists():
        sys.exit(f"no layout {args.gds}: run make layout")

    with tempfile.TemporaryDirectory(prefix="pair_centroid.") as work:
        devices = pair_devices(extract(args.gds, args.cell, Path(work)))
    for gate in GATES:
        if not devices[gate]:
            sys.exit(f"no nfet gated by {gate} in {args.cell}")

    centres = {gate: centroid(devices[gate]) for gate in GATES}
    (xp, yp, wp), (xn, yn, wn) = (centres[gate] for gate in GATES)
    for gate in GATES:
        x, y, w = centres[gate]
        print(f"{gate}: {len(devices[gate])} fingers, {w:.2f} um, centroid ({x:.3f}, {y:.3f}) um")
    offset = math.hypot(xp - xn, yp - yn)
    print(f"centroid offset {offset:.4f} um, width ratio {wp / wn:.4f}")
    if offset > args.max:
        sys.exit(f"input pair not common-centroid: centroids {offset:.3f} um apart (at most {args.max})")


if __name__ == "__main__":
    main()
