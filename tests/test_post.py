"""Grouping of ngspice's per-device noise totals by block."""

import math

import pytest

from femeas.measure import MeasureError
from femeas.post import blocks_in_quadrature, noise_by_block, read_stimulus

TOTALS = """\
onoise_total = {total:.6e}
onoise_total.m.xdut.xchain.xpre.xmb.msky130_fd_pr__nfet_01v8 = 3.000000e-05
onoise_total.m.xdut.xchain.xpre.xmb.msky130_fd_pr__nfet_01v8.id = 2.900000e-05
onoise_total.m.xdut.xchain.xpre.xmb.msky130_fd_pr__nfet_01v8.rd = 1.000000e-06
onoise_total_r.xdut.xchain.xs2.xrfp.rbody = 4.000000e-05
onoise_total_r.xdut.xchain.xs2.xrfp.rbody_thermal = 4.000000e-05
onoise_total_rsens = 1.200000e-05
onoise_total.m.xdut.xchain.xbias.xmn1.msky130_fd_pr__nfet_01v8 = 5.000000e-06
"""


def write_totals(folder, total):
    path = folder / "noise_totals.txt"
    path.write_text(TOTALS.format(total=total))
    return path


def test_devices_counted_once_by_block(tmp_path):
    total = math.sqrt(3e-5**2 + 4e-5**2 + 1.2e-5**2 + 5e-6**2)
    blocks = noise_by_block(write_totals(tmp_path, total))
    assert blocks["reference"] == pytest.approx(5e-6)
    assert blocks["preamp"] == pytest.approx(3e-5)
    assert blocks["stage2"] == pytest.approx(4e-5)
    assert blocks["sensor"] == pytest.approx(1.2e-5)
    assert blocks["stage1"] == 0.0


def test_blocks_that_miss_the_total_fail(tmp_path):
    with pytest.raises(MeasureError):
        noise_by_block(write_totals(tmp_path, 2e-4))


def test_missing_total_fails(tmp_path):
    path = tmp_path / "noise_totals.txt"
    path.write_text("onoise_total_rsens = 1.0e-05\n")
    with pytest.raises(MeasureError):
        noise_by_block(path)


def test_stimulus_values_with_spice_suffixes(tmp_path):
    path = tmp_path / "stimulus.inc"
    path.write_text("* times\n.param t_charge=2u t_repeat=3.5e-6\n\n.param i_tri1=2.5u big=1meg\n")
    values = read_stimulus(path)
    assert values["t_charge"] == pytest.approx(2e-6)
    assert values["t_repeat"] == pytest.approx(3.5e-6)
    assert values["i_tri1"] == pytest.approx(2.5e-6)
    assert values["big"] == pytest.approx(1e6)


@pytest.mark.parametrize("line", [".param t_charge={2u+1n}", ".param t_charge", "Isens sens 0 1m", ".param t=2us"])
def test_stimulus_lines_that_are_not_plain_fail(tmp_path, line):
    path = tmp_path / "stimulus.inc"
    path.write_text(line + "\n")
    with pytest.raises(MeasureError):
        read_stimulus(path)


def test_decks_share_the_stimulus_file():
    values = read_stimulus()
    for name in ("t_charge", "t_repeat", "t_zero", "t_triangle", "t_spacing", "t_noise_triangle"):
        assert values[name] > 0
    assert [values[f"i_tri{k}"] for k in range(1, 8)] == sorted(values[f"i_tri{k}"] for k in range(1, 8))


def test_blocks_in_quadrature_give_the_eni():
    blocks = {"preamp": 3e-5, "stage2": 4e-5}
    gain = 2e3
    assert blocks_in_quadrature(blocks, gain, 5e-5 / gain) == pytest.approx(25.0)


@pytest.mark.parametrize("eni", [2 * 5e-5 / 2e3, 0.5 * 5e-5 / 2e3, 0.0, float("nan")])
def test_blocks_that_miss_the_eni_fail(eni):
    with pytest.raises(MeasureError):
        blocks_in_quadrature({"preamp": 3e-5, "stage2": 4e-5}, 2e3, eni)
