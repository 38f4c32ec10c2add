"""Rated current of a drawn block's supply entries, over the block's own supply current.

An entry is a supply port's pin rectangle in the top cell. The supply leaves it into the block across
the edge where the most rated metal crosses. Its rating is the smallest of: the pin's width along
that edge, the via cuts inside the pin at every level from the pin's metal down to the lowest metal
that leaves it, and the metal that crosses that edge, each at the rating below. The sign-off has no current-density check, so this one stands in for it.

    python3 tools/supply_density.py build/layout/fe_stage1.gds --log build/runs/x/run.log
    python3 tools/supply_density.py build/layout/fe_stage1.gds --current VDD=2.25 --current VSS=2.36
"""

import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db

# SKY130 GDS layers: metal k is (67 + k, 20), its labels (67 + k, 5) and pins (67 + k, 16); the cuts
# from metal k to metal k + 1 are (67 + k, 44)
METAL = {k: (67 + k, 20) for k in range(1, 6)}
LABEL = {k: (67 + k, 5) for k in range(1, 6)}
PIN = {k: (67 + k, 16) for k in range(1, 6)}
CUT = {k: (67 + k, 44) for k in range(1, 5)}

# Ratings at 90 C. The cuts are the kit's figures. SkyWater gives no metal figures; these are the
# estimates that the kit's maintainers worked out for its aluminium thicknesses.
CUT_MA = {1: 0.29, 2: 0.48}
METAL_MA_PER_UM = {1: 0.65, 2: 0.65, 3: 1.5, 4: 1.5, 5: 2.3}

FIGURE = re.compile(r"^\s*(\w+)_ma\s*=\s*([-+0-9.eE]+)\s*$")


class EntryError(Exception):
    pass


def find_pin(layout: db.Layout, top: db.Cell, name: str) -> tuple[int, db.Box]:
    """Metal level and pin box of the port labelled name in the top cell."""
    for level, (layer, datatype) in LABEL.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if not shape.is_text() or shape.text_string != name:
                continue
            point = shape.text_trans.disp
            pins = layout.find_layer(*PIN[level])
            if pins is None:
                raise EntryError(f"{name}: label without a pin layer")
            for pin in top.shapes(pins).each():
                box = pin.bbox()
                if box.contains(point):
                    return level, box
            raise EntryError(f"{name}: label at {point} on no pin rectangle")
    raise EntryError(f"no port labelled {name} in {top.name}")


def region(layout: db.Layout, top: db.Cell, spec: tuple[int, int]) -> db.Region:
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    merged = db.Region(top.begin_shapes_rec(index))
    return merged


def side_strips(pin: db.Box, depth: int) -> dict[str, tuple[db.Box, int]]:
    """A thin strip just outside each edge of the pin, with the length of that edge."""
    return {
        "top": (db.Box(pin.left, pin.top, pin.right, pin.top + depth), pin.width()),
        "bottom": (db.Box(pin.left, pin.bottom - depth, pin.right, pin.bottom), pin.width()),
        "left": (db.Box(pin.left - depth, pin.bottom, pin.left, pin.top), pin.height()),
        "right": (db.Box(pin.right, pin.bottom, pin.right + depth, pin.top), pin.height()),
    }


def crossing(layout: db.Layout, top: db.Cell, strip: db.Box, side: str, level: int) -> dict[int, float]:
    """Length in um of each metal, up to the pin's level, that crosses one edge of the pin."""
    found = {}
    for metal in range(1, level + 1):
        pieces = (region(layout, top, METAL[metal]) & db.Region(strip)).merged()
        along = sum((p.bbox().width() if side in ("top", "bottom") else p.bbox().height())
                    for p in pieces.each())
        if along > 0:
            found[metal] = along * layout.dbu
    return found


def rate_entry(layout: db.Layout, top: db.Cell, name: str) -> dict:
    """Rating of one supply entry in mA, with the parts it was taken from."""
    level, pin = find_pin(layout, top, name)
    dbu = layout.dbu

    # The supply leaves the pin into the block across the edge where the most rated metal crosses;
    # the pin's width is taken along that edge.
    sides = {}
    for side, (strip, length) in side_strips(pin, max(1, int(round(0.01 / dbu)))).items():
        metals = crossing(layout, top, strip, side, level)
        sides[side] = (sum(um * METAL_MA_PER_UM[m] for m, um in metals.items()), metals, length)
    side = max(sides, key=lambda s: sides[s][0])
    exit_ma, leaving, length = sides[side]
    if not leaving:
        raise EntryError(f"{name}: no metal leaves the pin")
    parts = {f"metal{level} pin {length * dbu:.2f} um": length * dbu * METAL_MA_PER_UM[level]}
    text = " + ".join(f"metal{metal} {um:.2f} um" for metal, um in sorted(leaving.items()))
    parts[f"leaving {side} {text}"] = exit_ma

    # cuts inside the pin from its metal down to the lowest metal that leaves it
    for cut in range(min(leaving), level):
        count = (region(layout, top, CUT[cut]) & db.Region(pin)).count()
        if cut not in CUT_MA:
            raise EntryError(f"{name}: via{cut} on the path and no rating for it")
        parts[f"via{cut} {count} cuts"] = count * CUT_MA[cut]
    rated = min(parts.values())
    return {"level": level, "parts": parts, "rated_ma": rated}


def currents_from_log(text: str) -> dict[str, float]:
    """Supply currents printed by the deck as NAME_ma = value, by port name in capitals."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).upper()] = abs(float(match.group(2)))
    return found


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", default="fe_stage1")
    parser.add_argument("--supply", action="append", default=None, help="port name (default VDD, VSS)")
    parser.add_argument("--log", type=Path, help="run log with NAME_ma = value lines")
    parser.add_argument("--current", action="append", default=[], help="NAME=mA, instead of --log")
    args = parser.parse_args()
    supplies = args.supply or ["VDD", "VSS"]

    if not args.gds.exists():
        sys.exit(f"no layout {args.gds}")
    currents = {}
    if args.log is None and not args.current and os.environ.get("SIGNOFF_DIR"):
        args.log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    if args.log is not None:
        if not args.log.exists():
            sys.exit(f"no run log {args.log}")
        currents.update(currents_from_log(args.log.read_text()))
    for item in args.current:
        name, _, value = item.partition("=")
        currents[name.upper()] = abs(float(value))

    layout = db.Layout()
    layout.read(str(args.gds))
    top = layout.cell(args.cell)
    if top is None:
        sys.exit(f"no cell {args.cell} in {args.gds}")

    ratios = []
    for name in supplies:
        if currents.get(name, 0) <= 0:
            sys.exit(f"no supply current for {name}")
        try:
            entry = rate_entry(layout, top, name)
        except EntryError as problem:
            sys.exit(str(problem))
        ratio = entry["rated_ma"] / currents[name]
        ratios.append(ratio)
        detail = ", ".join(f"{part} {ma:.2f} mA" for part, ma in entry["parts"].items())
        print(f"{name}: {detail}; drawn {currents[name]:.3f} mA")
        print(f"{name.lower()}_rated_ma = {entry['rated_ma']:.3f}")
        print(f"{name.lower()}_ratio = {ratio:.3f}")
    print(f"density_min = {min(ratios):.3f}")


if __name__ == "__main__":
    main()
