"""Tests of char/pool.tcl and char/worker.tcl: a failed job stops the run loudly.

Job folders are made in a temp folder with job.tcl files of a kind that no worker knows, so each
worker fails at once without ngspice. The pool must stop with a message that names the failed job
and its reason, start no job after the failure, and leave the worker's error in DIR/error.txt.
tclsh missing makes the tests fail, not skip.
"""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_a_failed_job_stops_the_pool(tmp_path):
    assert shutil.which("tclsh"), "tclsh is not on PATH"
    dirs = []
    for name in ("first", "second", "third"):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "job.tcl").write_text(f"name tt/cell/{name} kind no_such_kind\n")
        dirs.append(str(folder))
    jobfile = tmp_path / "jobs.txt"
    jobfile.write_text("\n".join(dirs) + "\n")
    script = tmp_path / "test.tcl"
    script.write_text(f"source {{{ROOT / 'char' / 'pool.tcl'}}}\n"
                      f"puts [catch {{pool::run {{{jobfile}}} 1}} message]|$message\n")
    run = subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    verdict = run.stdout.strip().split("\n")[-1]
    assert verdict.startswith("1|char: 1 job(s) failed; the first: ")
    assert dirs[0] in verdict and "tt/cell/first: no job of kind no_such_kind" in verdict
    assert "no job of kind no_such_kind" in (tmp_path / "first" / "error.txt").read_text()
    assert not (tmp_path / "first" / "result.tcl").exists()
    # With one worker, nothing starts after the failure.
    assert not (tmp_path / "second" / "worker.log").exists() and not (tmp_path / "third" / "worker.log").exists()
