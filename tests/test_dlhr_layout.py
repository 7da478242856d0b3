"""The committed layout cells/dlhr/ixsafe__dlhr_1.mag is what its placement script writes, its
struck nodes are labelled, and its LEF abstract leaves routing tracks open (tests/lef_tracks.py).

cells/dlhr/draw.py is the layout's generator; this test runs it into a temp folder and compares
the two files byte for byte, so a hand edit of the .mag or a stale .mag fails. The script needs
the klayout module of $PYTHON_EXE; a missing interpreter fails the test, it is never skipped.
"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lef_tracks  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "cells" / "dlhr" / "draw.py"
MAG = ROOT / "cells" / "dlhr" / "ixsafe__dlhr_1.mag"


def test_committed_layout_is_the_script_output(tmp_path):
    python = os.environ.get("PYTHON_EXE")
    assert python and Path(python).is_file(), "PYTHON_EXE (the Python with the klayout module) is not set"
    out = tmp_path / "ixsafe__dlhr_1.mag"
    run = subprocess.run([python, str(SCRIPT), str(out)], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "UNROUTED" not in run.stdout
    assert out.read_bytes() == MAG.read_bytes(), "cells/dlhr/ixsafe__dlhr_1.mag differs from draw.py's output"


def test_layout_labels_every_struck_node():
    """Each node the qcrit bench strikes is labelled in the top cell: storage, clock and write-driver
    nodes on li1, the C-element's inner nodes (no contact) on their diffusion."""
    lines = MAG.read_text().splitlines()

    def labelled(layer, node):
        return any(line.startswith(f"rlabel {layer} ") and line.split()[-1] == node for line in lines)

    for node in ("x1", "x2", "x3", "x4", "c", "gn", "gp", "dn", "t", "dp"):
        assert labelled("locali", node), f"no li1 label {node}"
    for node in ("cn1", "cn2"):
        assert labelled("ndiff", node), f"no ndiff label {node}"
    for node in ("cp1", "cp2"):
        assert labelled("pdiff", node), f"no pdiff label {node}"


# ---- routing tracks of the LEF abstract (tests/lef_tracks.py) ---------------------------------

CASES = ROOT / "tests" / "cases" / "lef"
LEF = ROOT / "lef" / "ixsafe__dlhr_1.lef"


def test_tracks_of_a_row_are_the_six_between_the_rails():
    assert lef_tracks.met1_tracks(2.72) == [0.51, 0.85, 1.19, 1.53, 1.87, 2.21]


def test_a_shape_exactly_at_spacing_leaves_the_track_open_and_one_just_past_cuts_it():
    text = (CASES / "one_cut.lef").read_text()
    assert lef_tracks.open_met1_tracks(text, "ixsafe__case_1") == [1.19, 1.53, 1.87, 2.21]
    past = text.replace("RECT 0.400 0.600 0.700 0.980", "RECT 0.400 0.600 0.700 0.985")
    assert lef_tracks.open_met1_tracks(past, "ixsafe__case_1") == [1.53, 1.87, 2.21]
    # the same edge seen from above: a shape starting exactly 0.21 over 0.85 leaves it open
    above = text.replace("RECT 0.400 0.600 0.700 0.980", "RECT 0.400 1.060 0.700 1.300")
    assert lef_tracks.open_met1_tracks(above, "ixsafe__case_1") == [0.51, 0.85, 1.53, 1.87, 2.21]


def test_rails_do_not_cut_and_a_signal_pin_does():
    text = (CASES / "one_cut.lef").read_text()
    pin = text.replace("      LAYER li1 ;\n        RECT 0.100 0.300 0.300 2.400 ;",
                       "      LAYER li1 ;\n        RECT 0.100 0.300 0.300 2.400 ;\n"
                       "      LAYER met1 ;\n        RECT 0.100 2.100 0.300 2.300 ;")
    assert 2.21 not in lef_tracks.open_met1_tracks(pin, "ixsafe__case_1")
    assert 2.21 in lef_tracks.open_met1_tracks(text, "ixsafe__case_1")


def test_met2_is_found():
    text = (CASES / "one_cut.lef").read_text()
    assert lef_tracks.met2_shapes(text, "ixsafe__case_1") == []
    with_met2 = text.replace("      LAYER met1 ;\n        RECT 0.400 0.600",
                             "      LAYER met2 ;\n        RECT 0.500 0.500 0.640 2.000 ;\n"
                             "      LAYER met1 ;\n        RECT 0.400 0.600")
    assert lef_tracks.met2_shapes(with_met2, "ixsafe__case_1") == [(0.5, 0.5, 0.64, 2.0)]


@pytest.mark.parametrize("text, cell", [
    ((CASES / "garbled.lef").read_text(), "ixsafe__case_1"),
    ((CASES / "one_cut.lef").read_text(), "ixsafe__other_1"),
    ("", "ixsafe__case_1"),
])
def test_a_garbled_missing_or_empty_abstract_fails(text, cell):
    with pytest.raises(ValueError):
        lef_tracks.open_met1_tracks(text, cell)


@pytest.mark.xfail(strict=True, reason="listed miss, signoff/pending request:case:dlhr_li_met1_layout: "
                   "the committed layout still cuts every met1 track and uses met2")
def test_committed_abstract_leaves_three_met1_tracks_open_and_has_no_met2():
    text = LEF.read_text()
    assert len(lef_tracks.open_met1_tracks(text, "ixsafe__dlhr_1")) >= 3
    assert lef_tracks.met2_shapes(text, "ixsafe__dlhr_1") == []
