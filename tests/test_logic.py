import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "ligaf_cal.sv"
COSIM = ROOT / "rtl" / "ligaf_cal_cosim.sv"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def test_icarus_bench(tmp_path):
    compiled = tmp_path / "ligaf_cal_tb.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(compiled), str(RTL), str(ROOT / "tests" / "rtl" / "ligaf_cal_tb.sv")],
                   check=True, capture_output=True, text=True, timeout=120)
    run = subprocess.run([tool("vvp"), "-n", str(compiled)], capture_output=True, text=True, timeout=300)
    print(run.stdout)

    assert run.returncode == 0, run.stderr
    failures = re.findall(r"^failures = (\d+)$", run.stdout, re.M)
    unknowns = re.findall(r"^reset_unknowns = (\d+)$", run.stdout, re.M)
    assert failures == ["0"]
    assert unknowns == ["0"]


def test_synthesis():
    run = subprocess.run([tool("yosys"), "-q", "-p",
                          f"read_slang {RTL} {COSIM}; synth -top ligaf_cal_cosim; check -assert; "
                          "select -assert-none t:$_DLATCH*"],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr


# The stand-in oscillator in the deck puts the race boundary at trial code
# 117.5, and the deck checks the code it ends on.
def test_cosim_smoke(tmp_path):
    build = tmp_path / "build"
    build.mkdir()
    subprocess.run([tool("iverilog"), "-g2012", "-s", "ligaf_cal_cosim", "-o", str(build / "ligaf_cal.vvp"), str(RTL), str(COSIM)],
                   check=True, capture_output=True, text=True, timeout=120)
    run = subprocess.run([tool("ngspice"), "-b", str(ROOT / "benches" / "cosim_smoke.sp")],
                         cwd=tmp_path, capture_output=True, text=True, timeout=300)
    print(run.stdout[-3000:])

    assert run.returncode == 0, run.stderr[-3000:]
    assert re.findall(r"^code_final = (\S+)$", run.stdout, re.M) == ["1.170000e+02"]
    assert re.findall(r"^code_ok = (\S+)$", run.stdout, re.M) == ["1.000000e+00"]
