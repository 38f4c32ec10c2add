"""Table of the sign-off figures by corner, in Markdown for the README or reStructuredText for the datasheet.

Usage: python3 tools/results_table.py build/signoff/frontend/spec/values.csv [--rst]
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


def table_rows(values_path: str) -> list[list[str]]:
    root = Path(__file__).resolve().parents[1]
    values = collections.defaultdict(lambda: collections.defaultdict(list))
    netlists = collections.defaultdict(set)
    moved = collections.defaultdict(dict)
    with open(values_path, newline="") as handle:
        for record in csv.DictReader(handle):
            # "tt", "slow, mean of 40 samples", "fast sample 3" or "slow temp=85"
            words = re.split(r"[ ,]+", record["where"].strip())
            corner = words[0]
            values[record["row"]][corner].append(float(record["value"]))
            netlists[record["row"]].add(record["netlist"])
            conditions = [word for word in words[1:] if "=" in word]
            if conditions:
                moved[record["row"]][corner] = " ".join(conditions)
    pending = (root / "signoff/pending").read_text()
    drawn = drawn_cells(root)

    rows = []
    for row in load_rows(root):
        name = row["name"]
        bounds = []
        if "min" in row:
            bounds.append(f"at least {row['min']:g}")
        if "max" in row:
            bounds.append(f"at most {row['max']:g}")
        limit = " and ".join(bounds) + (f" {row['unit']}" if row.get("unit") else "")
        cells = [worst(row, values[name][corner]) if values[name][corner] else "" for corner in CORNERS]
        # a corner moved by the row's own conditions says so in its cell
        cells = [f"{cell} ({moved[name][corner]})" if cell and corner in moved[name] else cell
                 for cell, corner in zip(cells, CORNERS)]
        if row.get("stretch"):
            status = "stretch, printed only"
        elif not any(values[name].values()):
            status = "not built yet (pending)"
        elif f"frontend:spec:{name} " in pending:
            status = "missed (pending)"
        else:
            status = "met"
        label = netlist_label(netlists[name], drawn)
        if label and row.get("figure", "").startswith("model."):
            label = "model against " + label
        rows.append([name, limit, *cells, label, status])
    return rows


HEADER = ["Row", "Limit", "tt", "slow", "fast", "Netlist", "Status"]


def markdown(rows: list[list[str]]) -> str:
    lines = ["| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def restructured(rows: list[list[str]]) -> str:
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [HEADER, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def main(argv: list[str]) -> None:
    paths = [arg for arg in argv if not arg.startswith("--")]
    if len(paths) != 1 or set(argv) - {paths[0], "--rst"}:
        sys.exit(__doc__.strip())
    rows = table_rows(paths[0])
    print(restructured(rows) if "--rst" in argv else markdown(rows))


if __name__ == "__main__":
    main(sys.argv[1:])
