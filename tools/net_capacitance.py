"""Capacitance on chosen nets of an extracted netlist, and how far two of them differ.

Every capacitor element (C...) inside the subcircuit with one terminal on a net counts with its full
value, so coupling to other nets is included. Devices (MIM plates, MOSFETs) are not capacitors here.

    python3 tools/net_capacitance.py --netlist build/layout/fe_stage1.sim.spice SN SP

Without --netlist it reads $SIGNOFF_NETLIST, as a command bench of the sign-off.
"""

import argparse
import os
import sys
from pathlib import Path

from merge_parallel import logical_lines

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def value(text: str) -> float:
    word = text.lower()
    for end in sorted(SUFFIX, key=len, reverse=True):
        if word.endswith(end) and word[:-len(end)]:
            try:
                return float(word[:-len(end)]) * SUFFIX[end]
            except ValueError:
                break
    try:
        return float(word)
    except ValueError:
        raise ValueError(f"unread capacitor value {text!r}") from None


def net_capacitance(text: str, subckt: str, nets: list[str]) -> dict[str, float]:
    """Sum of capacitor values touching each net inside subckt (names compared case-blind)."""
    wanted = {net.upper(): net for net in nets}
    totals = {net: 0.0 for net in nets}
    found = False
    inside = False
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            inside = found = True
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or not head.startswith("c"):
            continue
        if len(words) < 4:
            raise ValueError(f"unread capacitor line: {line}")
        a, b = words[1].upper(), words[2].upper()
        farads = value(words[3])
        for node in {a, b}:
            if node in wanted:
                totals[wanted[node]] += farads
    if not found:
        raise ValueError(f"no subcircuit {subckt}")
    return totals


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("nets", nargs=2)
    parser.add_argument("--netlist", type=Path, default=None)
    parser.add_argument("--subckt", default="fe_stage1")
    args = parser.parse_args()
    if args.netlist is None:
        if not os.environ.get("SIGNOFF_NETLIST"):
            sys.exit("no netlist: give --netlist or run under the sign-off")
        args.netlist = Path(os.environ["SIGNOFF_NETLIST"])
    if not args.netlist.exists():
        sys.exit(f"no netlist {args.netlist}")
    try:
        totals = net_capacitance(args.netlist.read_text(), args.subckt, args.nets)
    except ValueError as problem:
        sys.exit(str(problem))
    first, second = (totals[net] * 1e15 for net in args.nets)
    if first <= 0 or second <= 0:
        sys.exit(f"no capacitor on {args.nets[0] if first <= 0 else args.nets[1]}")
    for net in args.nets:
        print(f"{net.lower()}_ff = {totals[net] * 1e15:.2f}")
    print(f"mismatch_pct = {100 * abs(first - second) / min(first, second):.2f}")


if __name__ == "__main__":
    main()
