"""The model bench: block runs of the transistor chain, the model's fit, and both on one 250 uA triangle.

Run by the sign-off as a command bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set.
"""

from __future__ import annotations

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from femeas import measure
from femeas.post import stimulus
from femeas.raw import RawFileError, read_vectors
from model import fit

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "fe_chain.osdi"

# the triangle starts after the operating point and is read up to its undershoot
TRIANGLE_START = 100e-9
RECORD_LENGTH = 600e-9
FIT_BAND = (30e3, 30e6)
COUPLING_BAND_TOP = 3e6

CHAIN_DECK = """\
* model: block runs of the transistor chain at the code that the chip finds
.include {header}
.include {netlist}
.include {root}/cells/fe_top.spice
.param pd_start=0 rst_start=0 t_pd=1 t_rst=1 code=16 cal=0 tri_on=0
.include {root}/benches/inc/pins.inc

Vdd vdd 0 {{vdd}}
Xdut vdd 0 in outp outn pd rst cal_rst cal_go cal_strobe code0 code1 code2 code3 code4 cmp fe_top

* sensor, with the 250 uA triangle of 20 ns rise and 450 ns fall
Isens sens 0 dc 0 ac 1 pwl(0 0 {start} 0 {peak_time} {{tri_on*{current}}} {end} 0)
Csens sens 0 {sensor_c}
Rsens sens in {sensor_r}
Cadcp outp 0 2p
Cadcn outn 0 2p

.control
set num_threads=1
.include {root}/benches/inc/sar.inc
set filetype=binary

op
write chain_op.raw v(in) v(outp) v(outn)

ac dec 20 10k 1g
write chain_ac.raw v(sens) v(in) v(xdut.xchain.outpre) v(xdut.xchain.refpre) v(xdut.xchain.out1p) v(xdut.xchain.out1n) v(xdut.xchain.xcr.xp) v(xdut.xchain.xcr.xn) v(xdut.s2sp) v(xdut.s2sn) v(outp) v(outn)

noise v(outp,outn) isens dec 25 1k 1g 1
setplot noise1
write chain_noise.raw frequency inoise_spectrum onoise_spectrum

alterparam tri_on = 1
reset
tran 0.2n {stop}
write chain_tran.raw v(outp) v(outn)
.endc
.end
"""

# the sensor, the model and the ADC's load, shared with the long records
MODEL_CHAIN = """\
Csens sens 0 {sensor_c}
Rsens sens in {sensor_r}
Nchain in outp outn 0 fe_chain
.model fe_chain fe_chain_model {parameters}
Cadcp outp 0 2p
Cadcn outn 0 2p
"""

MODEL_DECK = """\
* model: the Verilog-A chain on the same sensor, triangle and load
.param tri_on=1
.temp {temp}

Isens sens 0 dc 0 ac 1 pwl(0 0 {start} 0 {peak_time} {{tri_on*{current}}} {end} 0)
""" + MODEL_CHAIN + """
.control
pre_osdi {osdi}
set num_threads=1
set filetype=binary

tran 0.2n {stop}
write model_tran.raw v(outp) v(outn)

noise v(outp,outn) isens dec 25 1k 1g 1
setplot noise1
write model_noise.raw frequency inoise_spectrum onoise_spectrum
.endc
.end
"""


class BenchError(RuntimeError):
    """A simulation of the bench that failed or left no result."""


def environment(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the model bench runs under signoff")
    return value


def run_ngspice(deck: Path, log: Path) -> None:
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                              stderr=subprocess.STDOUT, env=env)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {deck} (see {log})")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation(s) aborted" in lowered or "timestep too small" in lowered:
            raise BenchError(f"{deck}: {line.strip()} (see {log})")


def triangle_values() -> dict[str, float]:
    (current,) = stimulus("i_tri7")
    return {
        "start": TRIANGLE_START,
        "peak_time": TRIANGLE_START + 20e-9,
        "end": TRIANGLE_START + 470e-9,
        "current": current,
        "stop": TRIANGLE_START + RECORD_LENGTH,
    }


def ct_switching(netlist: Path) -> str:
    """The array cell of CT as the preamplifier instantiates it."""
    for line in netlist.read_text(errors="replace").splitlines():
        words = line.split()
        if words and words[0] == "XCT" and words[-1].startswith("cnom="):
            return words[-2]
    raise BenchError(f"{netlist} has no CT array (XCT ... cnom=...)")


def fit_plates(netlist: Path) -> dict[str, float]:
    """CT's off plates: no clamp, because its bits are switched at VDD and OUTPRE falls away from VDD."""
    if ct_switching(netlist) != "fe_capdac_vdd":
        raise BenchError(f"{netlist}: CT is not switched at VDD, and the model carries no clamp for it")
    return {"c_plate": 0.0, "i_plate": 1e-15, "v_plate": 30e-3, "plate_fit_error_pct": 0.0}


def differential_peak(path: Path) -> tuple[float, float, np.ndarray, np.ndarray]:
    vectors = read_vectors(path)
    time = vectors["time"]
    difference = vectors["v(outp)"] - vectors["v(outn)"]
    level = measure.baseline(time, difference, TRIANGLE_START - 80e-9, TRIANGLE_START - 5e-9)
    found = measure.peak(time, difference, window=(TRIANGLE_START, TRIANGLE_START + RECORD_LENGTH),
                         baseline=level)
    return found.value - level, found.time - TRIANGLE_START, time, difference - level


def band(frequency) -> np.ndarray:
    return (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])


def found_code(log: Path) -> float:
    for line in log.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 3 and words[:2] == ["code", "="]:
            return float(words[2])
    raise BenchError(f"{log} does not give the code that the trim search found")


def fit_chain(folder: Path) -> tuple[dict[str, float], dict[str, float]]:
    """Model parameters and fit quality figures from the chain's operating point, AC and noise runs."""
    op = read_vectors(folder / "chain_op.raw")
    ac = read_vectors(folder / "chain_ac.raw")
    frequency = np.real(ac["frequency"])
    inside = band(frequency)
    frequency = frequency[inside]
    node = {name: ac[name][inside] for name in ac if name != "frequency"}

    detector = (node["v(in)"] - node["v(sens)"]) / fit.SENSOR_RESISTANCE
    preamp = node["v(xdut.xchain.outpre)"] - node["v(xdut.xchain.refpre)"]
    stage1 = node["v(xdut.xchain.out1p)"] - node["v(xdut.xchain.out1n)"]
    output = node["v(outp)"] - node["v(outn)"]

    coupling = node["v(xdut.xchain.xcr.xp)"] - node["v(xdut.xchain.xcr.xn)"]
    summing = node["v(xdut.s2sp)"] - node["v(xdut.s2sn)"]

    rin, lin, input_error = fit.fit_input(frequency, detector)
    pre, _ = fit.fit_block(frequency, preamp / detector, fit.amplifier,
                           [3e3, 25e-9, 1e-9], [100, 1e-9, 1e-12], [1e5, 1e-6, 1e-6])
    if pre.sign != -1:
        raise BenchError("OUTPRE - REFPRE does not fall with detector current")
    reference, _ = fit.fit_block(frequency, node["v(xdut.xchain.refpre)"] / preamp, fit.lowpass,
                                 [0.2, 70e-9], [1e-3, 1e-9], [10, 1e-5])
    if reference.sign != 1:
        raise BenchError("REFPRE does not follow OUTPRE")
    first, _ = fit.fit_block(frequency, stage1 / preamp, fit.stage,
                             [1.2, 15e-9, 0.3e-9], [0.1, 1e-9, 1e-13], [10, 1e-6, 1e-7])
    coupled = frequency <= COUPLING_BAND_TOP
    tau_cr, coupling_spread = fit.fit_coupling(frequency[coupled], (stage1 - coupling)[coupled],
                                               (coupling - summing)[coupled])

    def second_stage(frequency, gain, tau, tau_unity):
        return fit.stage(frequency, gain, tau, tau_unity, coupling=tau_cr)

    second, _ = fit.fit_block(frequency, output / stage1, second_stage,
                              [6, 15e-9, 1e-9], [0.5, 1e-9, 1e-13], [50, 1e-6, 1e-7])
    if pre.sign * first.sign * second.sign != 1:
        raise BenchError("the chain's output does not rise with detector current")

    noise = read_vectors(folder / "chain_noise.raw")
    temperature = float(environment("SIGNOFF_TEMP"))
    noise_fit = fit.fit_input_noise(np.real(noise["frequency"]), np.real(noise["inoise_spectrum"]),
                                    np.real(noise["onoise_spectrum"]), temperature, rin, lin)

    outp, outn = float(op["v(outp)"][0]), float(op["v(outn)"][0])
    parameters = {
        "vin": float(op["v(in)"][0]),
        "rin": rin,
        "lin": lin,
        "rt": pre.gain,
        "tau_p": pre.taus[0],
        "tau_pre_amp": pre.taus[1],
        "ref_gain": reference.gain,
        "tau_ref": reference.taus[0],
        "gain1": first.gain,
        "tau_1": first.taus[0],
        "tau_unity1": first.taus[1],
        "tau_cr": tau_cr,
        "gain2": second.gain,
        "tau_2": second.taus[0],
        "tau_unity2": second.taus[1],
        "vcm": 0.5 * (outp + outn),
        "offset": outp - outn,
        "noise_white": noise_fit.white,
        "noise_flicker": noise_fit.flicker,
        "noise_series": noise_fit.series,
    }
    quality = {
        "input_fit_error_pct": input_error,
        "preamp_fit_error_pct": pre.gain_error_pct,
        "ref_fit_error_pct": reference.gain_error_pct,
        "stage1_fit_error_pct": first.gain_error_pct,
        "coupling_spread_pct": coupling_spread,
        "stage2_fit_error_pct": second.gain_error_pct,
        "noise_fit_error_pct": noise_fit.error_pct,
    }
    return parameters, quality


def model_card(parameters: dict[str, float]) -> str:
    return " ".join(f"{name}={value:.6g}" for name, value in parameters.items())


def output_noise(path: Path) -> float:
    noise = read_vectors(path)
    return measure.integrate_noise(np.real(noise["frequency"]), np.real(noise["onoise_spectrum"]))


def figures(parameters: dict[str, float], quality: dict[str, float], chain: tuple, model: tuple,
            noise_rms: tuple[float, float], current: float) -> dict[str, float]:
    chain_peak, chain_time, chain_t, chain_v = chain
    model_peak, model_time, model_t, model_v = model
    on_chain_grid = np.interp(chain_t, model_t, model_v)
    record = (chain_t >= TRIANGLE_START) & (chain_t <= TRIANGLE_START + RECORD_LENGTH)
    shape_error = np.sqrt(np.mean((on_chain_grid[record] - chain_v[record]) ** 2)) / chain_peak
    taus = np.array([parameters["tau_1"], parameters["tau_cr"], parameters["tau_2"]])
    values = {
        "code": parameters.pop("code"),
        "peak_err_pct": abs(model_peak / chain_peak - 1) * 100,
        "chain_peak_v": chain_peak,
        "model_peak_v": model_peak,
        "peak_time_diff_ns": (model_time - chain_time) * 1e9,
        "shape_err_pct": shape_error * 100,
        "rin_ohm": parameters["rin"],
        "lin_nh": parameters["lin"] * 1e9,
        "rt_kohm": parameters["rt"] * 1e-3,
        "tau_p_ns": parameters["tau_p"] * 1e9,
        "tau_pre_amp_ns": parameters["tau_pre_amp"] * 1e9,
        "ref_gain": parameters["ref_gain"],
        "tau_ref_ns": parameters["tau_ref"] * 1e9,
        "c_plate_pf": parameters["c_plate"] * 1e12,
        "v_plate_mv": parameters["v_plate"] * 1e3,
        "plate_1ua_mv": -parameters["v_plate"] * np.log1p(1e-6 / parameters["i_plate"]) * 1e3,
        "gain1": parameters["gain1"],
        "tau_1_ns": parameters["tau_1"] * 1e9,
        "tau_unity1_ns": parameters["tau_unity1"] * 1e9,
        "tau_cr_ns": parameters["tau_cr"] * 1e9,
        "gain2": parameters["gain2"],
        "tau_2_ns": parameters["tau_2"] * 1e9,
        "tau_unity2_ns": parameters["tau_unity2"] * 1e9,
        "tau_spread_pct": float(np.max(np.abs(taus / taus.mean() - 1)) * 100),
        "vcm_v": parameters["vcm"],
        "offset_mv": parameters["offset"] * 1e3,
        "noise_white_pa": parameters["noise_white"] * 1e12,
        "noise_flicker_1mhz_pa": np.sqrt(parameters["noise_flicker"] / 1e6) * 1e12,
        "noise_series_nv": parameters["noise_series"] * 1e9,
        "eni_chain_na": noise_rms[0] / (chain_peak / current) * 1e9,
        "eni_model_na": noise_rms[1] / (model_peak / current) * 1e9,
    }
    values.update(quality)
    return values


def main() -> int:
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    temperature = environment("SIGNOFF_TEMP")
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing; make model builds it")
    triangle = triangle_values()
    sensor = {"sensor_c": fit.SENSOR_CAPACITANCE, "sensor_r": fit.SENSOR_RESISTANCE}

    chain_deck = folder / "chain.sp"
    chain_deck.write_text(CHAIN_DECK.format(header=header, netlist=netlist, root=ROOT, **triangle, **sensor))
    run_ngspice(chain_deck, folder / "chain.log")

    parameters, quality = fit_chain(folder)
    parameters["code"] = found_code(folder / "chain.log")
    clamp = fit_plates(Path(netlist))
    quality["plate_fit_error_pct"] = clamp.pop("plate_fit_error_pct")
    parameters.update(clamp)
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    corner = {"corner": environment("SIGNOFF_CORNER"), "vdd": float(environment("SIGNOFF_VDD")),
              "temp": float(temperature)}
    (folder / "corner.json").write_text(json.dumps(corner) + "\n")

    model_deck = folder / "model.sp"
    card = model_card({name: value for name, value in parameters.items() if name != "code"})
    model_deck.write_text(MODEL_DECK.format(parameters=card, osdi=OSDI, temp=temperature,
                                            **triangle, **sensor))
    run_ngspice(model_deck, folder / "model.log")

    chain = differential_peak(folder / "chain_tran.raw")
    model = differential_peak(folder / "model_tran.raw")
    noise_rms = (output_noise(folder / "chain_noise.raw"), output_noise(folder / "model_noise.raw"))
    for name, value in figures(parameters, quality, chain, model, noise_rms, triangle["current"]).items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, RawFileError, KeyError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
