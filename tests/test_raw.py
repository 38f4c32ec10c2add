"""Raw-file reader on written cases and on ngspice's own output."""

import shutil
import subprocess

import numpy as np
import pytest

from cases.analytic import semi_gaussian, truncate, write_pulse, write_raw
from femeas import RawFileError, read_raw, read_vectors, select_plot


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_real_plot_round_trip(tmp_path, binary):
    path = write_pulse(tmp_path, "pulse.raw", tau=21e-9, amplitude=0.6, binary=binary)
    vectors = read_vectors(path)
    assert sorted(vectors) == ["time", "v(outp,outn)"]
    expected = semi_gaussian(vectors["time"], 21e-9, 0.6, 10e-9)
    assert len(vectors["time"]) == 301
    np.testing.assert_allclose(vectors["v(outp,outn)"], expected, rtol=1e-14, atol=1e-18)


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_complex_plot(tmp_path, binary):
    frequency = np.logspace(3, 9, 13)
    response = 1 / (1 + 1j * frequency / 1e6)
    path = write_raw(tmp_path / "ac.raw", [("AC Analysis", [("frequency", "frequency", frequency + 0j),
                                                             ("V(Out)", "voltage", response)])], binary=binary)
    plot = read_raw(path)[0]
    assert plot.is_complex
    assert plot.scale.dtype == float
    np.testing.assert_allclose(plot.scale, frequency)
    np.testing.assert_allclose(plot["v(out)"], response, rtol=1e-14)
    np.testing.assert_allclose(plot["V(OUT)"], response, rtol=1e-14)


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_several_plots(tmp_path, binary):
    frequency = np.logspace(3, 9, 7)
    spectrum = ("Noise Spectral Density Curves", [("frequency", "frequency", frequency),
                                                  ("onoise_spectrum", "voltage-density", 1e-8 / np.sqrt(frequency))])
    total = ("Integrated Noise", [("v(onoise_total)", "voltage", np.array([3.5e-4]))])
    path = write_raw(tmp_path / "noise.raw", [spectrum, total], binary=binary)
    plots = read_raw(path)
    assert [plot.plotname for plot in plots] == ["Noise Spectral Density Curves", "Integrated Noise"]
    assert read_vectors(path, "integrated")["v(onoise_total)"][0] == 3.5e-4
    np.testing.assert_allclose(read_vectors(path, 0)["frequency"], frequency)
    with pytest.raises(RawFileError, match="say which"):
        read_vectors(path)
    with pytest.raises(RawFileError):
        read_vectors(path, "noise")


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="no such"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "empty.raw")


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
@pytest.mark.parametrize("keep", [0.98, 0.6, 0.3])
def test_truncated_file(tmp_path, binary, keep):
    path = truncate(write_pulse(tmp_path, "pulse.raw", tau=21e-9, binary=binary), keep)
    with pytest.raises(RawFileError):
        read_raw(path)


def test_truncated_second_plot(tmp_path):
    first = ("Transient Analysis", [("time", "time", np.arange(5.0)), ("v(a)", "voltage", np.ones(5))])
    second = ("Transient Analysis", [("time", "time", np.arange(50.0)), ("v(a)", "voltage", np.ones(50))])
    path = truncate(write_raw(tmp_path / "two.raw", [first, second]), 0.9)
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


@pytest.mark.parametrize(
    "old, new",
    [
        (b"No. Points: 301", b"No. Points: 3x1"),
        (b"Flags: real\n", b""),
        (b"Flags: real", b"Flags: imaginary"),
        (b"\t1\tv(outp,outn)\tvoltage\n", b""),
        (b"Title:", b"Tilte"),
        (b"No. Variables: 2", b"No. Variables: 3"),
        (b"\t1\tv(outp,outn)", b"\t7\tv(outp,outn)"),
    ],
)
@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_garbled_header(tmp_path, binary, old, new):
    path = write_pulse(tmp_path, "pulse.raw", tau=21e-9, binary=binary)
    data = path.read_bytes()
    assert old in data
    path.write_bytes(data.replace(old, new, 1))
    with pytest.raises(RawFileError):
        read_raw(path)


def test_extra_bytes_after_binary_plot(tmp_path):
    path = write_pulse(tmp_path, "pulse.raw", tau=21e-9)
    path.write_bytes(path.read_bytes() + b"\x00" * 16)
    with pytest.raises(RawFileError):
        read_raw(path)


def test_garbled_ascii_value(tmp_path):
    path = write_pulse(tmp_path, "pulse.raw", tau=21e-9, binary=False)
    data = path.read_bytes()
    position = data.index(b"Values:") + 200
    path.write_bytes(data[:position] + b"#" + data[position + 1 :])
    with pytest.raises(RawFileError):
        read_raw(path)


def test_ngspice_files(tmp_path):
    """ngspice's own binary and ASCII output of a 1 kOhm, 1 pF low-pass reads the same and fits the analytic step."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "rc.sp"
    deck.write_text(
        "rc low-pass\n"
        "v1 in 0 dc 0 ac 1 pwl(0 0 1p 1)\n"
        "r1 in out 1k\n"
        "c1 out 0 1p\n"
        ".tran 10p 5n\n"
        ".ac dec 5 1meg 10g\n"
        ".noise v(out) v1 dec 5 1meg 10g\n"
        ".end\n"
    )
    outputs = {}
    for kind in ("binary", "ascii"):
        (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nset filetype={kind}\n")
        raw = tmp_path / f"{kind}.raw"
        run = subprocess.run([ngspice, "-b", "-r", str(raw), str(deck)], cwd=tmp_path, capture_output=True,
                             text=True, timeout=120)
        assert run.returncode == 0, run.stdout + run.stderr
        outputs[kind] = read_raw(raw)

    names = sorted(plot.plotname for plot in outputs["binary"])
    assert names == ["AC Analysis", "Integrated Noise", "Noise Spectral Density Curves", "Transient Analysis"]
    for binary_plot, ascii_plot in zip(outputs["binary"], outputs["ascii"]):
        assert binary_plot.names == ascii_plot.names
        for name in binary_plot.names:
            np.testing.assert_allclose(binary_plot[name], ascii_plot[name], rtol=1e-12)

    transient, ac, spectrum, total = (select_plot(outputs["binary"], name)
                                      for name in ("transient", "ac analysis", "spectral", "integrated"))
    time = transient["time"]
    late = time > 0.1e-9
    np.testing.assert_allclose(transient["V(out)"][late], 1 - np.exp(-(time[late] - 1e-12) / 1e-9), atol=2e-3)
    corner = np.argmin(np.abs(ac["frequency"] - 1e8))
    expected = 1 / (1 + 1j * ac["frequency"][corner] * 2 * np.pi * 1e-9)
    np.testing.assert_allclose(ac["v(out)"][corner], expected, rtol=1e-6)
    assert spectrum["onoise_spectrum"][0] == pytest.approx(4.07e-9, rel=0.01)
    assert total["v(onoise_total)"].shape == (1,)
