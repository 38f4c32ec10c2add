"""Markdown table of the sign-off figures by corner, for the README.

Usage: python3 tools/results_table.py build/signoff/frontend/spec/values.csv
"""

import collections
import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "slow", "fast"]


def load_rows(root: Path) -> list[dict]:
    rows = []
    for name in ["signoff/frontend.limits.toml", "signoff/frontend.toml"]:
        rows += tomllib.loads((root / name).read_text()).get("spec", [])
    return rows


def drawn_cells(root: Path) -> list[str]:
    """Cells of signoff/frontend.toml that are simulated from their layout."""
    config = tomllib.loads((root / "signoff/frontend.toml").read_text())
    return [cell["name"] for cell in config.get("cell", []) if cell.get("layout") or cell.get("extracted")]


def netlist_label(netlists: set[str], drawn: list[str]) -> str:
    """What a row's figures were simulated on: the CSV's netlist column, with the drawn cells named."""
    if not netlists:
        return ""
    label = ", ".join(sorted(netlists))
    if netlists == {"schematic"} and drawn:
        label = "schematic, " + ", ".join(drawn) + " extracted"
    return label


def worst(row: dict, values: list[float]) -> str:
    if "samples" in row and row.get("statistic") == "mean":
        return f"{values[0]:.4g} (mean of {row['samples']} samples)"
    if "samples" in row:
        return f"{min(values):.4g} to {max(values):.4g} ({len(values)} samples)"
    if "max" in row and "min" not in row:
        return f"{max(values):.4g}"
    if "min" in row and "max" not in row:
        return f"{min(values):.4g}"
    return f"{values[0]:.4g}"


def main(values_path: str) -> None:
    root = Path(__file__).resolve().parents[1]
    values = collections.defaultdict(lambda: collections.defaultdict(list))
    netlists = collections.defaultdict(set)
    with open(values_path, newline="") as handle:
        for record in csv.DictReader(handle):
            # "tt", "slow, mean of 40 samples" or "fast sample 3"
            corner = re.split(r"[ ,]", record["where"].strip())[0]
            values[record["row"]][corner].append(float(record["value"]))
            netlists[record["row"]].add(record["netlist"])
    pending = (root / "signoff/pending").read_text()
    drawn = drawn_cells(root)

    print("| Row | Limit | tt | slow | fast | Netlist | Status |")
    print("|---|---|---|---|---|---|---|")
    for row in load_rows(root):
        name = row["name"]
        bounds = []
        if "min" in row:
            bounds.append(f"at least {row['min']:g}")
        if "max" in row:
            bounds.append(f"at most {row['max']:g}")
        limit = " and ".join(bounds) + (f" {row['unit']}" if row.get("unit") else "")
        cells = [worst(row, values[name][corner]) if values[name][corner] else "" for corner in CORNERS]
        if row.get("stretch"):
            status = "stretch, printed only"
        elif not any(values[name].values()):
            status = "not built yet (pending)"
        elif f"frontend:spec:{name} " in pending:
            status = "missed (pending)"
        else:
            status = "met"
        label = netlist_label(netlists[name], drawn)
        print(f"| {name} | {limit} | " + " | ".join(cells) + f" | {label} | {status} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__.strip())
    main(sys.argv[1])
