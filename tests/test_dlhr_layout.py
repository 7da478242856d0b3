"""The committed layout cells/dlhr/ixsafe__dlhr_1.mag is what its placement script writes.

cells/dlhr/draw.py is the layout's generator; this test runs it into a temp folder and compares
the two files byte for byte, so a hand edit of the .mag or a stale .mag fails. The script needs
the klayout module of $PYTHON_EXE; a missing interpreter fails the test, it is never skipped.
"""

import os
import subprocess
from pathlib import Path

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

    for node in ("x1", "x2", "x3", "x4", "c", "gn", "gp", "dn", "dc", "dp"):
        assert labelled("locali", node), f"no li1 label {node}"
    for node in ("cn1", "cn2"):
        assert labelled("ndiff", node), f"no ndiff label {node}"
    for node in ("cp1", "cp2"):
        assert labelled("pdiff", node), f"no pdiff label {node}"
