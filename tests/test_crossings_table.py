"""Reading of the crossing runs for the crossings table."""

import importlib.util
from pathlib import Path

spec = importlib.util.spec_from_file_location(
    "crossings_table", Path(__file__).resolve().parent.parent / "tools" / "crossings_table.py")
crossings_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings_table)

RUN = """\
loops ff_hot_lowvdd: pm_rgc_deg=81.477..84.752
row pm_rgc, met on the schematic: 81.4771 deg (at least 50) at ff_hot_lowvdd; 9 values from 81.477 to 84.752
row trim_step_min, missed on the schematic: 1.53908 % (at least 1.6) at ff_hot_lowvdd
Not a sign-off.
exit status 1
"""


def test_rows_and_status_are_read():
    rows, status = crossings_table.judged(RUN)
    assert rows == [("pm_rgc", "met", "81.4771 deg (at least 50)"),
                    ("trim_step_min", "missed", "1.53908 % (at least 1.6)")]
    assert status == 1


def test_a_run_cut_short_has_no_status():
    rows, status = crossings_table.judged(RUN.replace("exit status 1\n", ""))
    assert status is None
    assert len(rows) == 2
