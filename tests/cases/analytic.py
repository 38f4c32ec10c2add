"""Analytic shaper pulses and noise densities, written as small ngspice raw files."""

from __future__ import annotations

import math
from pathlib import Path

import numpy as np


def semi_gaussian(time, tau: float, amplitude: float = 1.0, start: float = 0.0) -> np.ndarray:
    """CR-(RC)^2 output for a charge delivered at start, scaled to peak at amplitude.

    A charge-sensitive stage turns the charge into a step, and CR-(RC)^2 answers a step with
    (x^2 / 2) exp(-x), x = (t - start) / tau, which peaks at x = 2 (peaking time 2 tau).
    """
    x = np.clip((np.asarray(time, dtype=float) - start) / tau, 0.0, None)
    return amplitude * (math.e**2 / 4.0) * x**2 * np.exp(-x)


def cr_rc2_gain(frequency, tau: float) -> np.ndarray:
    """|H(f)| of CR-(RC)^2, H(s) = s tau / (1 + s tau)^3."""
    s_tau = 2j * math.pi * np.asarray(frequency, dtype=float) * tau
    return np.abs(s_tau / (1 + s_tau) ** 3)


def cr_rc2_white_rms(density: float, tau: float) -> float:
    """RMS output of white noise (V/rtHz) through CR-(RC)^2 from 0 to infinity.

    The integral of (w tau)^2 / (1 + (w tau)^2)^3 over f is 1 / (32 tau).
    """
    return density * math.sqrt(1.0 / (32.0 * tau))


def uneven_time(stop: float, fine_step: float, coarse_step: float, fine_until: float) -> np.ndarray:
    """A transient grid that is fine early and coarse later, as ngspice's own steps are."""
    fine = np.arange(0.0, fine_until, fine_step)
    coarse = np.arange(fine_until, stop + coarse_step / 2, coarse_step)
    return np.concatenate((fine, coarse))


def write_raw(path, plots, binary: bool = True, title: str = "analytic case") -> Path:
    """Write plots in ngspice's raw format.

    plots is a list of (plotname, [(name, kind, values), ...]); the first vector is the scale. A plot with any
    complex vector is written complex, with every value (the scale too) as a real and imaginary pair.
    """
    path = Path(path)
    with open(path, "wb") as handle:
        for plotname, vectors in plots:
            columns = [np.asarray(values) for _, _, values in vectors]
            points = len(columns[0])
            is_complex = any(np.iscomplexobj(column) for column in columns)
            header = [
                f"Title: {title}",
                "Date: Thu Jan  1 00:00:00  1970",
                f"Plotname: {plotname}",
                f"Flags: {'complex' if is_complex else 'real'}",
                f"No. Variables: {len(vectors)}",
                f"No. Points: {points:<8d}",
                "Variables:",
            ]
            header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind, _) in enumerate(vectors)]
            header.append("Binary:" if binary else "Values:")
            handle.write(("\n".join(header) + "\n").encode("latin-1"))

            table = np.column_stack([column.astype(complex if is_complex else float) for column in columns])
            if binary:
                if is_complex:
                    pairs = np.empty(table.shape + (2,))
                    pairs[..., 0], pairs[..., 1] = table.real, table.imag
                    table = pairs
                handle.write(np.ascontiguousarray(table, dtype="<f8").tobytes())
            else:
                lines = []
                for index, row in enumerate(table):
                    if is_complex:
                        values = [f"{value.real:.15e},{value.imag:.15e}" for value in row]
                    else:
                        values = [f"{value:.15e}" for value in row]
                    lines.append(f"{index}\t\t{values[0]}")
                    lines += [f"\t{value}" for value in values[1:]]
                handle.write(("\n".join(lines) + "\n\n").encode("latin-1"))
    return path


def write_pulse(folder, name: str, tau: float, amplitude: float = 1.0, start: float = 10e-9,
                stop: float = 300e-9, step: float = 1e-9, binary: bool = True, time=None) -> Path:
    """A transient plot with the shaper output as v(outp,outn) beside the time scale."""
    time = np.arange(0.0, stop + step / 2, step) if time is None else np.asarray(time, dtype=float)
    output = semi_gaussian(time, tau, amplitude, start)
    vectors = [("time", "time", time), ("v(outp,outn)", "voltage", output)]
    return write_raw(Path(folder) / name, [("Transient Analysis", vectors)], binary=binary)


def truncate(path, keep_fraction: float = 0.6) -> Path:
    """Cut a raw file short, as a run that died while writing leaves it."""
    path = Path(path)
    data = path.read_bytes()
    path.write_bytes(data[: int(len(data) * keep_fraction)])
    return path
