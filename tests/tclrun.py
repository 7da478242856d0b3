"""Runs a Tcl body in tclsh after sourcing project files: the own tests of char/ and benches/ share it.

tclsh missing fails the test (never a skip); a non-zero exit fails it with tclsh's output.
"""

import shutil
import subprocess


def run_tcl(tmp_path, sources, body, cwd, timeout=60):
    """Writes tmp_path/test.tcl (each source, then body), runs it in cwd, returns its stdout."""
    assert shutil.which("tclsh"), "tclsh is not on PATH"
    script = tmp_path / "test.tcl"
    script.write_text("".join(f"source {{{path}}}\n" for path in sources) + f"{body}\n")
    run = subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=timeout, cwd=cwd)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout
