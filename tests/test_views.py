"""Tests of magic/views.tcl, run on scratch cells in a temp folder.

Each test copies the project's own layout cells/dlhr/ixsafe__dlhr_1.mag (no kit layout is used)
under a made-up ixsafe__ name into TMP/cells/scratch/, edited where a test says so, runs the script
with TMP as its working folder, and reads TMP/build/. Nothing is written elsewhere. The kit's LEF
of sky130_fd_sc_hd__dlxtp_1 is read (not copied) for the pin directions and uses that views.tcl
takes from it. Magic or PDK_ROOT missing makes the tests fail, not skip.
"""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "magic" / "views.tcl"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/nonexistent-PDK_ROOT"))
OWN_MAG = ROOT / "cells" / "dlhr" / "ixsafe__dlhr_1.mag"
KIT_LEF = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
RCFILE = PDK_ROOT / "sky130A/libs.tech/magic/sky130A.magicrc"


def scratch(tmp_path, cell, edit=lambda text: text):
    """Writes TMP/cells/scratch/CELL.mag from the project's dlhr_1 layout, passed through edit."""
    text = OWN_MAG.read_text()
    folder = tmp_path / "cells" / "scratch"
    folder.mkdir(parents=True, exist_ok=True)
    mag = folder / f"{cell}.mag"
    mag.write_text(edit(text))
    return mag


def run_views(tmp_path, *cells, cells_env=None):
    assert RCFILE.is_file(), f"no Magic set-up at {RCFILE}: is PDK_ROOT set?"
    env = dict(os.environ)
    env.pop("CELLS", None)
    if cells_env is not None:
        env["CELLS"] = cells_env
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(RCFILE), str(SCRIPT), *cells]
    return subprocess.run(cmd, cwd=tmp_path, env=env, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=120)


def fixed_bbox_um(mag):
    """FIXED_BBOX of a .mag as (width, height) in um (sky130A: 0.01 um a lambda)."""
    text = mag.read_text()
    num, den = map(int, re.search(r"^magscale (\d+) (\d+)$", text, re.M).groups())
    x0, y0, x1, y1 = map(int, re.search(r"^string FIXED_BBOX (.+)$", text, re.M).group(1).split())
    unit = 0.01 * num / den
    return round((x1 - x0) * unit, 3), round((y1 - y0) * unit, 3)


def macro(lef_text, name):
    """The MACRO NAME of a LEF text: its size, class, site, symmetry and {pin: (direction, use)}."""
    body = re.search(rf"^MACRO {name}\n(.*?)^END {name}$", lef_text, re.M | re.S).group(1)
    pins = {}
    for pin, block in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", body, re.M | re.S):
        pins[pin] = (re.search(r"DIRECTION (\w+)", block).group(1),
                     re.search(r"USE (\w+)", block).group(1))
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", body).groups()
    return {
        "size": tuple(round(float(v), 3) for v in size),
        "class": re.search(r"CLASS (\w+) ;", body).group(1),
        "site": re.search(r"SITE (\w+) ;", body).group(1),
        "symmetry": re.search(r"SYMMETRY ([^;]+);", body).group(1).strip(),
        "pins": pins,
    }


def test_lef_and_gds_of_a_scratch_cell(tmp_path):
    mag = scratch(tmp_path, "ixsafe__scratch_1")
    run = run_views(tmp_path, "ixsafe__scratch_1")
    assert run.returncode == 0, run.stdout + run.stderr
    lef = (tmp_path / "build/lef/ixsafe__scratch_1.lef").read_text()
    assert lef.startswith("# Written by magic/views.tcl")
    assert "magic/views.tcl ixsafe__scratch_1" in lef.splitlines()[1]
    m = macro(lef, "ixsafe__scratch_1")
    assert set(m["pins"]) == {"D", "GATE", "Q", "VPWR", "VGND", "VPB", "VNB"}
    assert m["size"] == fixed_bbox_um(mag)
    assert m["size"][1] == 2.72 and round(m["size"][0] / 0.46, 6) == int(round(m["size"][0] / 0.46))
    assert (m["class"], m["site"], m["symmetry"]) == ("CORE", "unithd", "X Y R90")
    gds = (tmp_path / "build/gds/ixsafe__scratch_1.gds").read_bytes()
    assert gds[:4] == b"\x00\x06\x00\x02"  # the GDS HEADER record
    assert b"ixsafe__scratch_1" in gds  # written from the drawing under the scratch name


def test_missing_pin_attributes_set_as_in_kit_lef(tmp_path):
    """The project's latch stripped of port class and use and of its LEF properties, named in
    CELLS: views.tcl sets them as the kit's LEF of dlxtp_1 has them."""
    def strip(text):
        text = re.sub(r"^port (\d+) nsew.*$", r"port \1 nsew", text, flags=re.M)
        return re.sub(r"^string LEF.*\n", "", text, flags=re.M)
    mag = scratch(tmp_path, "ixsafe__scratchlatch_1", strip)
    run = run_views(tmp_path, cells_env="ixsafe__scratchlatch_1")
    assert run.returncode == 0, run.stdout + run.stderr
    m = macro((tmp_path / "build/lef/ixsafe__scratchlatch_1.lef").read_text(),
              "ixsafe__scratchlatch_1")
    kit = macro(KIT_LEF.read_text(), "sky130_fd_sc_hd__dlxtp_1")
    assert m["pins"] == kit["pins"]
    assert m["pins"]["D"] == ("INPUT", "SIGNAL") and m["pins"]["Q"] == ("OUTPUT", "SIGNAL")
    assert m["pins"]["VPB"] == ("INOUT", "POWER") and m["pins"]["VNB"] == ("INOUT", "GROUND")
    assert m["size"] == fixed_bbox_um(mag)
    assert (m["class"], m["site"], m["symmetry"]) == ("CORE", "unithd", "X Y R90")


def test_missing_mag_fails(tmp_path):
    scratch(tmp_path, "ixsafe__scratch_1")
    stale = tmp_path / "build/lef/ixsafe__nomag_1.lef"
    stale.parent.mkdir(parents=True)
    stale.write_text("stale\n")
    run = run_views(tmp_path, "ixsafe__scratch_1", "ixsafe__nomag_1")
    assert run.returncode != 0
    assert "views.tcl: ERROR: ixsafe__nomag_1" in run.stderr + run.stdout
    assert not stale.exists()


@pytest.mark.parametrize("garble", ["truncated", "unknown_layer"])
def test_garbled_mag_fails(tmp_path, garble):
    edits = {
        "truncated": lambda text: text[: len(text) // 2],
        "unknown_layer": lambda text: text.replace("<< locali >>", "<< nolayer >>"),
    }
    scratch(tmp_path, "ixsafe__garbled_1", edits[garble])
    run = run_views(tmp_path, "ixsafe__garbled_1")
    assert run.returncode != 0
    assert "views.tcl: ERROR: ixsafe__garbled_1" in run.stderr + run.stdout
    assert not (tmp_path / "build/lef/ixsafe__garbled_1.lef").exists()


def test_mask_hints_are_read_and_written(tmp_path):
    """Magic prints a warning for every MASKHINTS_* property it loads; views.tcl lets that one line
    pass, and the GDS carries the hinted implant box (the layout's MASKHINTS_NSDM)."""
    mag = scratch(tmp_path, "ixsafe__scratchinv_1")
    hint = re.search(r"^string MASKHINTS_NSDM (-?\d+) (-?\d+) (-?\d+) (-?\d+)$", mag.read_text(), re.M)
    assert hint, "the project's layout has no MASKHINTS_NSDM"
    run = run_views(tmp_path, "ixsafe__scratchinv_1")
    assert run.returncode == 0, run.stdout + run.stderr
    assert "Mask-hint property" in run.stdout + run.stderr
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(tmp_path / "build/gds/ixsafe__scratchinv_1.gds"))
    nsdm = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(93, 44))).merged()
    # hint values are in 0.01 um (magscale 1 2 halves them into 0.005 um units): nm = 5 x value
    want = db.Box(*(5 * int(v) for v in hint.groups()))
    assert nsdm.bbox() == want, (nsdm.bbox(), want)
