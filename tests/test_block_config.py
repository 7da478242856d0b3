"""Tests of block/config.mk and the Makefile's block target: a missing view stops the flow by name.

block/config.mk is read by a small makefile here (as OpenROAD-flow-scripts includes it), with
IXSAFE_ROOT a folder made here whose views are present or not; the block target of the Makefile is
tried with `make -n` in a copy of the project's sources without the committed Liberty. No flow runs.
make missing makes the tests fail, not skip.
"""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "block" / "config.mk"
LIB = "lib/ixsafe__tt_025C_1v80.lib"


def views(root, cells, leave_out=()):
    """Writes a LEF and a GDS of each cell and the tt Liberty under root, but those in leave_out."""
    files = [f"build/lef/{c}.lef" for c in cells] + [f"build/gds/{c}.gds" for c in cells] + [LIB]
    for name in files:
        if name not in leave_out:
            path = root / name
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("stand-in view\n")


def read_config(tmp_path, root, cells):
    makefile = tmp_path / "reader.mk"
    makefile.write_text(f"include {CONFIG}\n"
                        "show:\n\t@echo LEFS=$(ADDITIONAL_LEFS)\n\t@echo LIBS=$(ADDITIONAL_LIBS)\n"
                        "\t@echo GDS=$(ADDITIONAL_GDS)\n")
    assert shutil.which("make"), "make is not on PATH"
    return subprocess.run(["make", "-s", "-f", str(makefile), "show", f"IXSAFE_ROOT={root}",
                           f"IXSAFE_CELLS={cells}"], capture_output=True, text=True, timeout=60)


def test_every_view_of_every_cell_is_given_to_the_flow(tmp_path):
    root = tmp_path / "p"
    views(root, ["ixsafe__a_1", "ixsafe__b_1"])
    done = read_config(tmp_path, root, "ixsafe__a_1 ixsafe__b_1")
    assert done.returncode == 0, done.stderr
    lines = dict(line.split("=", 1) for line in done.stdout.strip().split("\n"))
    assert lines["LEFS"].split() == [f"{root}/build/lef/ixsafe__a_1.lef", f"{root}/build/lef/ixsafe__b_1.lef"]
    assert lines["GDS"].split() == [f"{root}/build/gds/ixsafe__a_1.gds", f"{root}/build/gds/ixsafe__b_1.gds"]
    assert lines["LIBS"].split() == [f"{root}/{LIB}"]


@pytest.mark.parametrize("missing", ["build/lef/ixsafe__b_1.lef", "build/gds/ixsafe__b_1.gds", LIB,
                                     "build/lef/ixsafe__a_1.lef"])
def test_a_missing_view_stops_the_flow_by_name(tmp_path, missing):
    root = tmp_path / "p"
    views(root, ["ixsafe__a_1", "ixsafe__b_1"], leave_out=[missing])
    done = read_config(tmp_path, root, "ixsafe__a_1 ixsafe__b_1")
    assert done.returncode != 0
    assert f"block/config.mk: no view {root}/{missing}" in done.stderr
    assert "LEFS=" not in done.stdout


@pytest.mark.parametrize("root, cells, says", [("", "ixsafe__a_1", "IXSAFE_ROOT is not set"),
                                               ("p", "", "IXSAFE_CELLS is not set"),
                                               ("p", " ", "IXSAFE_CELLS is not set")])
def test_the_config_without_its_settings_stops(tmp_path, root, cells, says):
    views(tmp_path / "p", ["ixsafe__a_1"])
    done = read_config(tmp_path, tmp_path / root if root else "", cells)
    assert done.returncode != 0 and says in done.stderr


def test_the_block_target_stops_by_name_without_the_committed_liberty(tmp_path):
    """`make -n block` in a copy of the sources without lib/: make names the missing Liberty."""
    copy = tmp_path / "copy"
    for part in ["Makefile", "signoff/ixsafe.toml", "signoff/ixsafe.limits.toml", "block", "cells", "magic"]:
        source = ROOT / part
        if source.is_dir():
            shutil.copytree(source, copy / part)
        else:
            (copy / part).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(source, copy / part)
    done = subprocess.run(["make", "-n", "block", "FLOW_HOME=/nonexistent"], cwd=copy,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert f"No rule to make target '{LIB}'" in done.stderr
    # with the Liberty back, the same dry run gets to the flow's command, which passes the cells'
    # names (make runs a recursive make even under -n; with no flow there it stops after that)
    (copy / LIB).parent.mkdir(parents=True)
    shutil.copy(ROOT / LIB, copy / LIB)
    done = subprocess.run(["make", "-n", "block", "FLOW_HOME=/nonexistent"], cwd=copy,
                          capture_output=True, text=True, timeout=60)
    assert "No rule to make target" not in done.stderr
    assert 'IXSAFE_CELLS="ixsafe__dlhr_1"' in done.stdout
