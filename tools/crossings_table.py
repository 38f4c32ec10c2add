"""RST table of the crossing runs, for doc/crossings.rst.

Usage: python3 tools/crossings_table.py build/crossings
Reads the BENCH.CORNER.txt files that `make crossings` leaves and lists every row that each run judged.
A run that printed no row line, or whose exit status is missing, is listed as failed to run.
"""

import re
import sys
from pathlib import Path

ROW = re.compile(r"^row (\S+), (met|missed|not measured)[^:]*: (.*?) at ([^;\s]+)(;.*)?$")
STATUS = re.compile(r"^exit status (\d+)$")


def judged(text: str) -> tuple[list[tuple[str, str, str]], int | None]:
    """The (row, verdict, figure) lines of one run, and its exit status."""
    rows, status = [], None
    for line in text.splitlines():
        if match := ROW.match(line.strip()):
            rows.append((match.group(1), match.group(2), match.group(3)))
        elif match := STATUS.match(line.strip()):
            status = int(match.group(1))
    return rows, status


def main(folder: str) -> None:
    runs = sorted(Path(folder).glob("*.*.txt"))
    if not runs:
        sys.exit(f"no crossing runs in {folder}")
    print(".. list-table::")
    print("   :header-rows: 1")
    print("   :widths: 12 22 20 46")
    print()
    print("   * - Bench")
    print("     - Crossing")
    print("     - Row")
    print("     - Figure and verdict")
    for run in runs:
        bench, corner = run.name.removesuffix(".txt").split(".", 1)
        rows, status = judged(run.read_text())
        if status is None or not rows:
            rows = [("(none)", "failed to run", f"exit status {status}")]
        for row, verdict, figure in rows:
            print(f"   * - {bench}")
            print(f"     - {corner}")
            print(f"     - {row}")
            print(f"     - {verdict}: {figure}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__.strip())
    main(sys.argv[1])
