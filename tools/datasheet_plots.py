"""Plots of the datasheet from one sign-off run of signoff/frontend.toml.

    python3 tools/datasheet_plots.py build/signoff/frontend doc

writes doc/pulse_shape.png, doc/linearity.png and doc/noise_spectrum.png from the pulse, linearity and
noise benches at tt, slow and fast (needs matplotlib). doc/fe_stage1_layout.png comes from
tools/layout_png.py.
"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from femeas.raw import read_vectors  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "black", "slow": "tab:blue", "fast": "tab:red"}
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def stimulus() -> dict[str, float]:
    """The stimulus times and amplitudes that the decks read."""
    values = {}
    for line in (ROOT / "benches/inc/stimulus.inc").read_text().splitlines():
        if line.startswith(".param"):
            for word in line.split()[1:]:
                name, value = word.split("=")
                values[name] = float(value.replace("u", "e-6").replace("n", "e-9"))
    return values


def figures(log: Path) -> dict[str, float]:
    values = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def bench_folder(run: Path, bench: str, corner: str) -> Path:
    folder = run / "spec" / bench / corner
    if not folder.is_dir():
        sys.exit(f"no {bench} run at {corner} in {run}")
    return folder


def pulse_shape(run: Path, out: Path) -> None:
    start = stimulus()["t_charge"]
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        vectors = read_vectors(bench_folder(run, "pulse", corner) / "pulse.raw")
        time = vectors["time"]
        window = (time > start - 20e-9) & (time < start + 250e-9)
        output = vectors["v(outp)"] - vectors["v(outn)"]
        ax.plot((time[window] - start) * 1e9, output[window] * 1e3, color=COLOURS[corner], label=corner)
    ax.set_xlabel("time after the charge (ns)")
    ax.set_ylabel("OUTP - OUTN (mV)")
    ax.set_title("Response to a 2 ns charge")
    ax.grid(alpha=0.3)
    ax.legend()
    fig.tight_layout()
    fig.savefig(out / "pulse_shape.png", dpi=110)
    plt.close(fig)


def linearity(run: Path, out: Path) -> None:
    amplitudes = stimulus()
    currents = [amplitudes[f"i_tri{k}"] for k in range(1, 8)]
    names = ["peak_2p5ua_v", "peak_25ua_v", "peak_50ua_v", "peak_100ua_v", "peak_150ua_v",
             "peak_200ua_v", "peak_250ua_v"]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), sharex=True,
                                      gridspec_kw={"height_ratios": [2, 1]})
    for corner in CORNERS:
        values = figures(bench_folder(run, "linearity", corner) / "post.log")
        current = np.array(currents) * 1e6
        peak = np.array([values[name] for name in names])
        slope, offset = np.polyfit(current, peak, 1)
        error = (peak - (slope * current + offset)) / peak[-1] * 100
        top.plot(current, peak, "o-", color=COLOURS[corner], label=corner, markersize=3)
        bottom.plot(current, error, "o-", color=COLOURS[corner], markersize=3)
    top.set_ylabel("output peak (V)")
    top.set_title("Peak against detector current (triangles)")
    top.grid(alpha=0.3)
    top.legend()
    bottom.set_xlabel("detector current peak (uA)")
    bottom.set_ylabel("error (% FS)")
    bottom.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "linearity.png", dpi=110)
    plt.close(fig)


def noise_spectrum(run: Path, out: Path) -> None:
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        vectors = read_vectors(bench_folder(run, "noise", corner) / "noise_spectrum.raw")
        frequency = np.real(vectors["frequency"])
        density = np.abs(vectors["onoise_spectrum"])
        ax.loglog(frequency, density * 1e9, color=COLOURS[corner], label=corner)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("output noise (nV/rtHz)")
    ax.set_title("Differential output noise density")
    ax.grid(alpha=0.3, which="both")
    ax.legend()
    fig.tight_layout()
    fig.savefig(out / "noise_spectrum.png", dpi=110)
    plt.close(fig)


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="folder of a signoff run of signoff/frontend.toml")
    parser.add_argument("out", type=Path)
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    pulse_shape(args.run, args.out)
    linearity(args.run, args.out)
    noise_spectrum(args.run, args.out)


if __name__ == "__main__":
    main()
