"""Long records on the chain's model: the full linearity sweep and a thousand-pulse pile-up record.

    python3 -m model.records PARAMETERS.json FOLDER

PARAMETERS.json is what the model bench writes into its run folder at one corner.
"""

from __future__ import annotations

import json
import sys
from pathlib import Path

import numpy as np

from femeas import measure
from femeas.raw import read_vectors
from model import fit
from model.bench import MODEL_CHAIN, OSDI, BenchError, model_card, run_ngspice

RISE = 20e-9
FALL = 450e-9
FULL_SCALE = 250e-6
SWEEP_STEP = 2.5e-6
SWEEP_SPACING = 1.5e-6
PILEUP_PULSES = 1000
PILEUP_RATES = (1e5, 3e5, 1e6, 3e6)
PILEUP_SEED = 20261
SETTLE = 200e-9

DECK = """\
* model record: {title}
.temp {temp}
Isens sens 0 pwl(
{stimulus})
""" + MODEL_CHAIN + """
.control
pre_osdi {osdi}
set num_threads=1
set filetype=binary
tran {step} {stop} 0 {step}
write {name}.raw v(outp) v(outn)
.endc
.end
"""


def triangles(starts, peaks) -> np.ndarray:
    """Breakpoints of triangles that add where they overlap, as (time, current) rows."""
    starts = np.asarray(starts, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    corners = np.unique(np.concatenate(([0.0], starts, starts + RISE, starts + RISE + FALL)))
    current = np.zeros_like(corners)
    for start, peak in zip(starts, peaks):
        rising = (corners >= start) & (corners <= start + RISE)
        falling = (corners > start + RISE) & (corners <= start + RISE + FALL)
        current[rising] += peak * (corners[rising] - start) / RISE
        current[falling] += peak * (start + RISE + FALL - corners[falling]) / FALL
    return np.column_stack((corners, current))


def simulate(folder: Path, name: str, title: str, parameters: dict, temperature: float, points: np.ndarray,
             step: float) -> tuple[np.ndarray, np.ndarray]:
    stimulus = "\n".join(f"+ {time:.9e} {current:.6e}" for time, current in points)
    deck = folder / f"{name}.sp"
    deck.write_text(DECK.format(title=title, temp=temperature, stimulus=stimulus, parameters=model_card(parameters),
                                osdi=OSDI, name=name, step=step, stop=points[-1, 0],
                                sensor_c=fit.SENSOR_CAPACITANCE, sensor_r=fit.SENSOR_RESISTANCE))
    run_ngspice(deck, folder / f"{name}.log")
    vectors = read_vectors(folder / f"{name}.raw")
    return vectors["time"], vectors["v(outp)"] - vectors["v(outn)"]


def linearity_sweep(folder: Path, parameters: dict, temperature: float) -> dict[str, float]:
    currents = np.arange(0.0, FULL_SCALE + SWEEP_STEP / 2, SWEEP_STEP)
    starts = SETTLE + SWEEP_SPACING * np.arange(currents.size)
    points = triangles(starts, currents)
    points = np.vstack((points, [starts[-1] + SWEEP_SPACING, 0.0]))
    time, difference = simulate(folder, "linearity", "full linearity sweep", parameters, temperature, points, 0.2e-9)
    peaks = []
    for start in starts:
        level = measure.baseline(time, difference, start - 100e-9, start - 5e-9)
        window = (time >= start) & (time <= start + 600e-9)
        peaks.append(float(np.max(difference[window])) - level)
    result = measure.linearity_fit(currents, peaks)
    np.savetxt(folder / "linearity.txt", np.column_stack((currents, peaks)), fmt="%.6e",
               header="triangle peak (A), output peak (V)")
    return {"sweep_points": float(currents.size), "full_scale_v": peaks[-1], "inl_pct": result.inl_percent}


def pileup(folder: Path, parameters: dict, temperature: float, isolated_gain: float) -> list[dict[str, float]]:
    """Pulses of random height at Poisson times; each output peak against the height times the isolated gain.

    The peak is read from the output's own zero, as an ADC without baseline restoration would read it.
    """
    generator = np.random.default_rng(PILEUP_SEED)
    heights = generator.uniform(0.1, 1.0, PILEUP_PULSES) * FULL_SCALE
    gaps = generator.exponential(1.0, PILEUP_PULSES)
    rows = []
    for rate in PILEUP_RATES:
        starts = SETTLE + np.cumsum(gaps / rate)
        points = triangles(starts, heights)
        points = np.vstack((points, [starts[-1] + 1e-6, 0.0]))
        name = f"pileup_{rate:.0e}".replace("+", "")
        time, difference = simulate(folder, name, f"pile-up at {rate:g} pulses per second", parameters, temperature,
                                    points, 1e-9)
        level = float(np.interp(SETTLE - 10e-9, time, difference))
        errors = []
        for start, height in zip(starts, heights):
            window = (time >= start) & (time <= start + 120e-9)
            found = float(np.max(difference[window])) - level
            errors.append(100 * (found / (height * isolated_gain) - 1))
        errors = np.asarray(errors)
        rows.append({"rate_per_s": rate, "mean_err_pct": float(errors.mean()), "rms_err_pct": float(errors.std()),
                     "worst_err_pct": float(errors[np.argmax(np.abs(errors))]),
                     "over_1pct": float(np.mean(np.abs(errors) > 1.0))})
    return rows


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    source, folder = Path(argv[1]), Path(argv[2]).resolve()
    parameters = json.loads(source.read_text())
    parameters.pop("code", None)
    temperature = float(json.loads((source.parent / "corner.json").read_text())["temp"])
    folder.mkdir(parents=True, exist_ok=True)

    sweep = linearity_sweep(folder, parameters, temperature)
    for name, value in sweep.items():
        print(f"linearity {name} = {value:.6g}")
    gain = sweep["full_scale_v"] / FULL_SCALE
    for row in pileup(folder, parameters, temperature, gain):
        print("pile-up " + ", ".join(f"{name} = {value:.4g}" for name, value in row.items()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"model records: {error}", file=sys.stderr)
        sys.exit(1)
