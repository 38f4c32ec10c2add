"""Rated current of a supply entry, on small layouts drawn here."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import supply_density  # noqa: E402


def draw(path: Path, via1_cuts: int = 12, via2_cuts: int = 10, spine_um: float = 6.0,
         label: str = "VDD") -> Path:
    """A block with a metal3 pin 4 um wide on its bottom edge, cut rows inside it, and a metal1
    spine going up from it, in um with a 1 nm grid."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("blk")
    layer = {name: layout.layer(*spec) for name, spec in {
        "m1": (68, 20), "m2": (69, 20), "m3": (70, 20), "v1": (68, 44), "v2": (69, 44),
        "m3pin": (70, 16), "m3label": (70, 5), "m1far": (68, 20)}.items()}

    def box(name, x1, y1, x2, y2):
        top.shapes(layer[name]).insert(db.DBox(x1, y1, x2, y2))

    box("m3", 0, 0, 4, 1)
    box("m3pin", 0, 0, 4, 1)
    top.shapes(layer["m3label"]).insert(db.DText(label, db.DTrans(db.DVector(2, 0.5))))
    box("m2", 0, 0, 4, 1)
    for i in range(via2_cuts):
        box("v2", 0.05 + 0.38 * i, 0.1, 0.25 + 0.38 * i, 0.3)
    for i in range(via1_cuts):
        box("v1", 0.05 + 0.32 * i, 0.6, 0.2 + 0.32 * i, 0.75)
    box("m1", 2 - spine_um / 2, 0, 2 + spine_um / 2, 30)
    box("m1far", 40, 40, 41, 41)
    layout.write(str(path))
    return path


def rate(path: Path, name: str = "VDD") -> dict:
    layout = db.Layout()
    layout.read(str(path))
    return supply_density.rate_entry(layout, layout.cell("blk"), name)


def test_rating_is_the_weakest_level(tmp_path):
    # pin 4 um x 1.5 = 6 mA, via2 10 x 0.48 = 4.8, via1 6 x 0.29 = 1.74, and the spine counts only
    # across the pin's 4 um edge, 4 x 0.65 = 2.6
    entry = rate(draw(tmp_path / "a.gds", via1_cuts=6))
    assert entry["rated_ma"] == pytest.approx(1.74, rel=1e-6)
    assert any("via1 6 cuts" in part for part in entry["parts"])
    assert any("leaving top metal1 4.00 um" in part for part in entry["parts"])


def test_half_the_cuts_halve_the_rating(tmp_path):
    entry = rate(draw(tmp_path / "b.gds", via1_cuts=3))
    assert entry["rated_ma"] == pytest.approx(0.87, rel=1e-6)


def test_narrow_spine_sets_the_rating(tmp_path):
    # the spine only counts where it crosses the pin's edge, 4 um of it here
    entry = rate(draw(tmp_path / "c.gds", via1_cuts=20, via2_cuts=12, spine_um=2.0))
    assert entry["rated_ma"] == pytest.approx(1.3, rel=1e-6)


def test_missing_port_fails(tmp_path):
    with pytest.raises(supply_density.EntryError):
        rate(draw(tmp_path / "d.gds", label="VCC"), "VDD")


def test_currents_read_from_the_log():
    log = "stage1\nvdd_ma = -2.29\nvss_ma = 2.39\nother = 1\n"
    assert supply_density.currents_from_log(log) == {"VDD": 2.29, "VSS": 2.39}


def test_command_fails_without_a_current(tmp_path):
    gds = draw(tmp_path / "e.gds")
    run = subprocess.run([sys.executable, str(ROOT / "tools/supply_density.py"), str(gds), "--cell", "blk",
                          "--supply", "VDD", "--log", str(tmp_path / "missing.log")],
                         capture_output=True, text=True)
    assert run.returncode != 0


def test_command_prints_the_ratio(tmp_path):
    gds = draw(tmp_path / "f.gds", via1_cuts=6)
    run = subprocess.run([sys.executable, str(ROOT / "tools/supply_density.py"), str(gds), "--cell", "blk",
                          "--supply", "VDD", "--current", "VDD=0.87"],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "density_min = 2.000" in run.stdout
