"""Tests of the Verilog model cells/dlhr/ixsafe__dlhr_1.v (function only; the specify block is not
there yet).

Runs the Icarus bench tests/cases/ixsafe__dlhr_1_tb.v on the model, without and with
USE_POWER_PINS: write, hold while D moves, write the other value, GATE x, and (with power pins)
a supply drop. A second test runs the bench on a copy of the model with the GATE levels swapped
and expects it to fail. A third reads the model with Yosys, which must make one latch enabled by
GATE. iverilog, vvp or yosys missing makes the tests fail, not skip.
"""

import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "cells" / "dlhr" / "ixsafe__dlhr_1.v"
BENCH = ROOT / "tests" / "cases" / "ixsafe__dlhr_1_tb.v"
CHECKS = {False: 21, True: 28}  # checks the bench makes without and with USE_POWER_PINS


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH: the model's tests need Icarus Verilog and Yosys"
    return path


def run_bench(tmp_path, model, power_pins):
    defines = ["-DUSE_POWER_PINS"] if power_pins else []
    vvp_file = tmp_path / "tb.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-Wall", *defines, "-o", str(vvp_file),
                            str(BENCH), str(model)],
                           capture_output=True, text=True, timeout=60)
    assert build.returncode == 0, build.stdout + build.stderr
    return subprocess.run([tool("vvp"), "-n", str(vvp_file)], cwd=tmp_path,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("power_pins", [False, True], ids=["no_power_pins", "USE_POWER_PINS"])
def test_latch_function(tmp_path, power_pins):
    run = run_bench(tmp_path, MODEL, power_pins)
    out = run.stdout + run.stderr
    assert run.returncode == 0, out
    assert "FAIL" not in out, out
    assert re.search(rf"^PASS {CHECKS[power_pins]} checks$", run.stdout, re.M), out


def test_bench_fails_on_a_wrong_model(tmp_path):
    """A copy of the model that is transparent while GATE is low must fail the bench."""
    text = MODEL.read_text()
    swapped = (text.replace("1'b1:    buf_Q <= D;", "1'b1:    ;")
                   .replace("1'b0:    ;", "1'b0:    buf_Q <= D;"))
    assert swapped.count("1'b0:    buf_Q <= D;") == 1 and "1'b1:    ;" in swapped, \
        "the model's case items changed: update this test's edit"
    wrong = tmp_path / "wrong" / MODEL.name
    wrong.parent.mkdir()
    wrong.write_text(swapped)
    run = run_bench(tmp_path, wrong, power_pins=False)
    out = run.stdout + run.stderr
    assert run.returncode != 0, out
    assert re.search(r"^FAIL \d+ of 21 checks$", run.stdout, re.M), out


@pytest.mark.parametrize("defines", ["", "-DUSE_POWER_PINS"], ids=["no_power_pins", "USE_POWER_PINS"])
def test_yosys_reads_one_latch(tmp_path, defines):
    """Yosys reads the model (proc, opt) into one cell: a latch from D to Q, enabled while GATE is 1."""
    netlist = tmp_path / "model.json"
    run = subprocess.run([tool("yosys"), "-q", "-p",
                          f"read_verilog {defines} {MODEL}; proc; opt; write_json {netlist}"],
                         cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    module = json.loads(netlist.read_text())["modules"]["ixsafe__dlhr_1"]
    cells = list(module["cells"].values())
    assert [cell["type"] for cell in cells] == ["$dlatch"], cells
    bits = {name: net["bits"] for name, net in module["netnames"].items()}
    latch = cells[0]
    assert int(latch["parameters"]["EN_POLARITY"], 2) == 1
    assert latch["connections"]["EN"] == bits["GATE"]
    assert latch["connections"]["D"] == bits["D"]
    assert bits["Q"] == latch["connections"]["Q"]
