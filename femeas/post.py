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

STIMULUS = Path(__file__).resolve().parent.parent / "benches" / "inc" / "stimulus.inc"
RECORD_LENGTH = 1.1e-6
CHARGE_RECORD = 250e-9
TRIANGLE_COUNT = 7

SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$")


def spice_number(text: str) -> float:
    """A plain SPICE number such as 2.5u or 1.2e-6; an expression or a stray unit raises MeasureError."""
    match = SPICE_NUMBER.match(text.strip().lower())
    if not match:
        raise measure.MeasureError(f"{text!r} is not a plain SPICE number")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2) or "", 1.0)


def read_stimulus(path: Path = STIMULUS) -> dict[str, float]:
    """The .param values of the decks' shared stimulus file."""
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() != ".param":
            raise measure.MeasureError(f"{path}:{number}: only .param lines are read, not {line!r}")
        for word in words[1:]:
            name, equals, value = word.partition("=")
            if not equals or not name:
                raise measure.MeasureError(f"{path}:{number}: {word!r} is not name=value")
            values[name.lower()] = spice_number(value)
    return values


def stimulus(*names: str) -> list[float]:
    values = read_stimulus()
    missing = [name for name in names if name not in values]
    if missing:
        raise measure.MeasureError(f"{STIMULUS} has no {', '.join(missing)}")
    return [values[name] for name in names]


BLOCKS = {
    "preamp": ".xpre.",
    "stage1": ".xs1.",
    "cr": ".xcr.",
    "stage2": ".xs2.",
    "reference": ".xbias.",
    "tune": ".xtune.",
    "inbuf": ".xin.",
    "sensor": "rsens",
}
BLOCK_SUM_TOLERANCE = 0.02


def differential(vectors: dict[str, np.ndarray]) -> tuple[np.ndarray, np.ndarray]:
    return vectors["time"], vectors["v(outp)"] - vectors["v(outn)"]


def pulse(run: Path) -> dict[str, float]:
    charge, repeat = stimulus("t_charge", "t_repeat")
    time, vdiff = differential(read_vectors(run / "pulse.raw"))
    first, delay = record_amplitude(time, vdiff, charge, length=CHARGE_RECORD)
    second, _ = record_amplitude(time, vdiff, repeat, length=CHARGE_RECORD)
    return {
        "tpeak_ns": delay * 1e9,
        "charge_peak_mv": first * 1e3,
        "repeat_peak_mv": second * 1e3,
        "repeat_error_pct": abs(first / second - 1) * 100,
    }


def record_amplitude(time, vdiff, start: float, offset: float | None = None,
                     length: float = RECORD_LENGTH) -> tuple[float, float]:
    """Amplitude of one record above the level just before it, and the peak's offset from the record start.

    With offset given, the amplitude is read at that offset instead of at a peak (the zero-input record).
    """
    level = measure.baseline(time, vdiff, start - 150e-9, start - 10e-9)
    if offset is not None:
        return float(np.interp(start + offset, time, vdiff)) - level, offset
    found = measure.peak(time, vdiff, window=(start, start + length), baseline=level)
    return found.value - level, found.time - start


def linearity(run: Path) -> dict[str, float]:
    zero_record, first, spacing = stimulus("t_zero", "t_triangle", "t_spacing")
    peaks = stimulus(*(f"i_tri{k}" for k in range(1, TRIANGLE_COUNT + 1)))
    time, vdiff = differential(read_vectors(run / "linearity.raw"))
    figures = {}
    amplitudes = []
    for index, current in enumerate(peaks):
        amplitude, offset = record_amplitude(time, vdiff, first + index * spacing)
        amplitudes.append(amplitude)
        figures[f"peak_{current * 1e6:g}ua_v".replace(".", "p")] = amplitude
    # the zero-input record is read where the full-scale pulse peaked
    full_scale_offset = offset
    zero, _ = record_amplitude(time, vdiff, zero_record, full_scale_offset)
    figures["peak_0ua_v"] = zero
    fit = measure.linearity_fit([0.0] + peaks, [zero] + amplitudes)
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
    if abs(listed / device_total - 1) > BLOCK_SUM_TOLERANCE:
        raise measure.MeasureError(f"the blocks add up to {listed:g} V rms, the total is {device_total:g} V rms")
    return {block: float(np.sqrt(square)) for block, square in squares.items()}


def noise(run: Path) -> dict[str, float]:
    spectrum = read_vectors(run / "noise_spectrum.raw")
    output_rms = measure.integrate_noise(spectrum["frequency"], spectrum["onoise_spectrum"])
    start, current = stimulus("t_noise_triangle", "i_noise_triangle")
    peaks = []
    for name in ("noise_triangle.raw", "noise_triangle_half.raw"):
        time, vdiff = differential(read_vectors(run / name))
        level = measure.baseline(time, vdiff, 20e-9, start - 5e-9)
        found = measure.peak(time, vdiff, window=(start, start + RECORD_LENGTH), baseline=level)
        peaks.append(found.value - level)
    gain, moved = measure.small_signal_gain(peaks[0], peaks[1], current)
    eni = measure.equivalent_noise_current(output_rms, peaks[0], current)
    figures = {
        "noise_rms_uv": output_rms * 1e6,
        "gain_mv_per_ua": gain * 1e-3,
        "gain_halved_pct": moved,
        "eni_na": eni * 1e9,
    }
    blocks = noise_by_block(run / "noise_totals.txt")
    for block, rms in blocks.items():
        figures[f"eni_{block}_na"] = rms / gain * 1e9
    figures["eni_blocks_na"] = blocks_in_quadrature(blocks, gain, eni)
    return figures


def blocks_in_quadrature(blocks: dict[str, float], gain: float, eni: float) -> float:
    """ENI of the blocks summed in quadrature (A rms), which must match the ENI from the spectrum.

    ngspice's per-device totals and the integrated spectrum are separate paths to one figure, so a
    block that a renamed instance drops out of, or a spectrum cut short, shows here.
    """
    summed = float(np.sqrt(sum(rms * rms for rms in blocks.values()))) / gain
    if not eni > 0 or abs(summed / eni - 1) > BLOCK_SUM_TOLERANCE:
        raise measure.MeasureError(f"the blocks add up to {summed * 1e9:g} nA rms, the spectrum gives {eni * 1e9:g} nA rms")
    return summed * 1e9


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
