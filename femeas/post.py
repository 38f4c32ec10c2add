"""Figures of the pulse, linearity and noise benches, from the raw files that their decks write.

Run by the sign-off as `python3 -m femeas.post BENCH` with SIGNOFF_DIR set to the run folder.
"""

from __future__ import annotations

import os
import re
import sys
from pathlib import Path

import numpy as np

from femeas import measure
from femeas.raw import read_vectors

# times and amplitudes as the decks set them
CHARGE_MIDDLE = 2.0e-6
ZERO_RECORD = 2.1e-6
TRIANGLE_STARTS = [3.3e-6 + 1.2e-6 * k for k in range(7)]
TRIANGLE_PEAKS = [2.5e-6, 25e-6, 50e-6, 100e-6, 150e-6, 200e-6, 250e-6]
RECORD_LENGTH = 1.1e-6
NOISE_TRIANGLE_START = 100e-9
NOISE_TRIANGLE_PEAK = 25e-6

BLOCKS = {
    "preamp": ".xpre.",
    "stage1": ".xs1.",
    "cr": ".xcr.",
    "stage2": ".xs2.",
    "bias": ".xbias.",
    "tune": ".xtune.",
    "inbuf": ".xin.",
    "sensor": "rsens",
}


def differential(vectors: dict[str, np.ndarray]) -> tuple[np.ndarray, np.ndarray]:
    return vectors["time"], vectors["v(outp)"] - vectors["v(outn)"]


def pulse(run: Path) -> dict[str, float]:
    time, vdiff = differential(read_vectors(run / "pulse.raw"))
    level = measure.baseline(time, vdiff, CHARGE_MIDDLE - 150e-9, CHARGE_MIDDLE - 10e-9)
    found = measure.peak(time, vdiff, window=(CHARGE_MIDDLE, CHARGE_MIDDLE + 250e-9), baseline=level)
    return {
        "tpeak_ns": (found.time - CHARGE_MIDDLE) * 1e9,
        "charge_peak_mv": (found.value - level) * 1e3,
    }


def record_amplitude(time, vdiff, start: float, offset: float | None = None) -> tuple[float, float]:
    """Amplitude of one record above the level just before it, and the peak's offset from the record start.

    With offset given, the amplitude is read at that offset instead of at a peak (the zero-input record).
    """
    level = measure.baseline(time, vdiff, start - 150e-9, start - 10e-9)
    if offset is not None:
        return float(np.interp(start + offset, time, vdiff)) - level, offset
    found = measure.peak(time, vdiff, window=(start, start + RECORD_LENGTH), baseline=level)
    return found.value - level, found.time - start


def linearity(run: Path) -> dict[str, float]:
    time, vdiff = differential(read_vectors(run / "linearity.raw"))
    figures = {}
    amplitudes = []
    for start, current in zip(TRIANGLE_STARTS, TRIANGLE_PEAKS):
        amplitude, offset = record_amplitude(time, vdiff, start)
        amplitudes.append(amplitude)
        figures[f"peak_{current * 1e6:g}ua_v".replace(".", "p")] = amplitude
    # the zero-input record is read where the full-scale pulse peaked
    full_scale_offset = offset
    zero, _ = record_amplitude(time, vdiff, ZERO_RECORD, full_scale_offset)
    figures["peak_0ua_v"] = zero
    fit = measure.linearity_fit([0.0] + TRIANGLE_PEAKS, [zero] + amplitudes)
    figures["fs_peak_v"] = amplitudes[-1]
    figures["inl_pct"] = fit.inl_percent
    figures["inl_worst_ua"] = fit.worst_current * 1e6
    return figures


NOISE_TOTAL = re.compile(r"^(onoise_total\S*)\s*=\s*(\S+)\s*$")


def noise_by_block(totals_path: Path) -> dict[str, float]:
    """Integrated output noise (V rms) of each block, from ngspice's per-device totals."""
    squares = dict.fromkeys(BLOCKS, 0.0)
    device_total = None
    for line in totals_path.read_text().splitlines():
        match = NOISE_TOTAL.match(line.strip())
        if not match:
            continue
        name, value = match.group(1).lower(), float(match.group(2))
        if name == "onoise_total":
            device_total = value
            continue
        # a device's total, not its parts (flicker, channel, body resistors, thermal)
        if "fet_01v8." in name or re.search(r"(_1overf|_thermal)$", name):
            continue
        if not (name.endswith("fet_01v8") or name.startswith("onoise_total_r")):
            continue
        for block, marker in BLOCKS.items():
            if marker in name:
                squares[block] += value * value
                break
    if device_total is None:
        raise measure.MeasureError(f"{totals_path} has no onoise_total")
    listed = float(np.sqrt(sum(squares.values())))
    if abs(listed / device_total - 1) > 0.02:
        raise measure.MeasureError(f"the blocks add up to {listed:g} V rms, the total is {device_total:g} V rms")
    return {block: float(np.sqrt(square)) for block, square in squares.items()}


def noise(run: Path) -> dict[str, float]:
    spectrum = read_vectors(run / "noise_spectrum.raw")
    output_rms = measure.integrate_noise(spectrum["frequency"], spectrum["onoise_spectrum"])
    time, vdiff = differential(read_vectors(run / "noise_triangle.raw"))
    level = measure.baseline(time, vdiff, 20e-9, NOISE_TRIANGLE_START - 5e-9)
    found = measure.peak(time, vdiff, window=(NOISE_TRIANGLE_START, NOISE_TRIANGLE_START + RECORD_LENGTH),
                         baseline=level)
    output_peak = found.value - level
    eni = measure.equivalent_noise_current(output_rms, output_peak, NOISE_TRIANGLE_PEAK)
    figures = {
        "noise_rms_uv": output_rms * 1e6,
        "gain_mv_per_ua": output_peak / NOISE_TRIANGLE_PEAK * 1e-3,
        "eni_na": eni * 1e9,
    }
    gain = output_peak / NOISE_TRIANGLE_PEAK
    for block, rms in noise_by_block(run / "noise_totals.txt").items():
        figures[f"eni_{block}_na"] = rms / gain * 1e9
    return figures


BENCHES = {"pulse": pulse, "linearity": linearity, "noise": noise}


def main(argv: list[str]) -> int:
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m femeas.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    figures = BENCHES[argv[1]](Path(folder))
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"{name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
