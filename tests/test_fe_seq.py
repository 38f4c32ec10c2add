"""fe_seq in Icarus, in ngspice d_cosim and through Yosys's read_slang."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SEQ = ROOT / "rtl" / "fe_seq.sv"
WRAPPER = ROOT / "rtl" / "fe_seq_cosim.sv"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run(command, cwd, timeout=300):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    assert result.returncode == 0, f"{' '.join(map(str, command))} failed:\n{result.stdout}\n{result.stderr}"
    return result.stdout


def test_icarus_testbench(tmp_path):
    compiled = tmp_path / "fe_seq_tb.vvp"
    run([tool("iverilog"), "-g2012", "-Wall", "-s", "fe_seq_tb", "-o", compiled, SEQ, ROOT / "tests" / "fe_seq_tb.sv"],
        tmp_path)
    log = run([tool("vvp"), "-n", compiled], tmp_path)
    assert "FAIL" not in log, log
    assert "PASS fe_seq_tb" in log, log
    assert log.count("ok: target") == 10


def test_smoke_bench_in_ngspice(tmp_path):
    # The deck names build/fe_seq_cosim.vvp relative to its working directory, so it runs here on its own build
    (tmp_path / "build").mkdir()
    run([tool("iverilog"), "-g2012", "-s", "fe_seq_cosim", "-o", tmp_path / "build" / "fe_seq_cosim.vvp", SEQ, WRAPPER],
        tmp_path)
    (tmp_path / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "seq_smoke.sp", tmp_path / "benches")
    log = run([tool("ngspice"), "-b", "benches/seq_smoke.sp"], tmp_path, timeout=120)

    assert re.search(r"^smoke_code = 21$", log, re.M), log
    cycles = {name: float(value) for name, value in re.findall(r"^(\w+_cycles) = (\S+)", log, re.M)}
    # PD falls 2 ns before edge 0, and the outputs follow the edge by about 1 ns of bridges and model delay
    assert 40.0 < cycles["rst_fall_cycles"] < 40.3, log
    assert 90.0 < cycles["ready_rise_cycles"] < 90.3, log


def test_yosys_reads_it(tmp_path):
    script = f"read_slang {SEQ} {WRAPPER}; hierarchy -check -top fe_seq_cosim; proc; check -assert"
    run([tool("yosys"), "-q", "-p", script], tmp_path)
