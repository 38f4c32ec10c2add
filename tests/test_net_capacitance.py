"""Capacitance on a net of an extracted netlist."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import net_capacitance  # noqa: E402

NETLIST = """* test
.subckt blk SN SP OUTP VSS
X0 SN SP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 SN VSS 100f
C1 OUTP SN 0.05p
+
C2 SP VSS 1.2e-13
C3 SN SP 10f
.ends
.subckt other SN VSS
C9 SN VSS 1p
.ends
"""


def test_sums_every_capacitor_on_each_net():
    totals = net_capacitance.net_capacitance(NETLIST, "blk", ["SN", "SP"])
    assert totals["SN"] == pytest.approx(160e-15)
    assert totals["SP"] == pytest.approx(130e-15)


def test_unknown_subcircuit_fails():
    with pytest.raises(ValueError):
        net_capacitance.net_capacitance(NETLIST, "nothere", ["SN", "SP"])


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        net_capacitance.net_capacitance(NETLIST.replace("100f", "lots"), "blk", ["SN", "SP"])


def test_command_prints_the_mismatch(tmp_path):
    path = tmp_path / "blk.spice"
    path.write_text(NETLIST)
    run = subprocess.run([sys.executable, str(ROOT / "tools/net_capacitance.py"), "--netlist", str(path),
                          "--subckt", "blk", "SN", "SP"], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "sn_ff = 160.00" in run.stdout
    assert "mismatch_pct = 23.08" in run.stdout


def test_command_fails_on_a_net_without_capacitors(tmp_path):
    path = tmp_path / "blk.spice"
    path.write_text(NETLIST)
    run = subprocess.run([sys.executable, str(ROOT / "tools/net_capacitance.py"), "--netlist", str(path),
                          "--subckt", "blk", "SN", "NONE"], capture_output=True, text=True)
    assert run.returncode != 0
