"""The drawn input pair of stage 1 is common-centroid (make layout builds the GDS first)."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "fe_stage1.gds"


def test_input_pair_shares_one_centroid():
    assert GDS.exists(), "no stage 1 layout: run make layout"
    run = subprocess.run([sys.executable, "tools/pair_centroid.py", str(GDS)], cwd=ROOT,
                         capture_output=True, text=True, timeout=900)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "SPG: 120 fingers, 960.00 um" in run.stdout
    assert "SNG: 120 fingers, 960.00 um" in run.stdout
