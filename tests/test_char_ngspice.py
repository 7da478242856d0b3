"""Tests of char/session.tcl: ngspice's output read loudly.

The outputs in tests/cases/char/ (written here, in ngspice 45's format) hold a good batch, a failed
measure, a NaN, a missing measure, a garbled number, a time-step error and an empty log; each bad
one must stop with a message that names the job. Then real ngspice sessions on a small RC deck
(no kit models, so they start at once): a measure read back, an unknown command, a deck that
ngspice cannot read, ngspice ending in the middle of a batch, and a long command echoed whole with
no TERM.
tclsh or ngspice missing makes the tests fail, not skip.
"""

import shutil
from pathlib import Path

import pytest

from tclrun import run_tcl

ROOT = Path(__file__).resolve().parent.parent
SESSION = ROOT / "char" / "session.tcl"
CASES = ROOT / "tests" / "cases" / "char"

RC_DECK = """* rc: a 1 ns RC step
vd in 0 pwl(0 0)
r1 in q 1k
cq q 0 1p
.option noinit
.end"""


def tcl(tmp_path, body):
    """Runs body after sourcing char/session.tcl; returns tclsh's stdout lines."""
    return run_tcl(tmp_path, [SESSION], body, tmp_path, timeout=120).split("\n")


def measures(tmp_path, case, names):
    return tcl(tmp_path, f"""
        set stream [open {{{CASES / case}}}]
        set text [read $stream]
        close $stream
        puts [catch {{spice::measures corner/cell/job $text {{{names}}}}} message]|$message
    """)[0]


def test_good_output_gives_its_measures(tmp_path):
    status, values = measures(tmp_path, "good.out", "rf re").split("|")
    assert status == "0"
    found = dict(zip(*[iter(values.split())] * 2))
    assert float(found["rf"]) == pytest.approx(4.293429e-10)
    assert float(found["re"]) == pytest.approx(-6.94436e-14)


@pytest.mark.parametrize("case, names, says", [
    ("failed_measure.out", "rf re", "measure rf failed"),
    ("nan.out", "rf re", "measure re as nan, not a number"),
    ("missing_measure.out", "rf re", "no value for measure re"),
    ("garbled.out", "rf", "not a number"),
    ("timestep.out", "rf", "Timestep too small"),
])
def test_bad_output_stops_loudly(tmp_path, case, names, says):
    status, message = measures(tmp_path, case, names).split("|", 1)
    assert status == "1"
    assert message.startswith("corner/cell/job: ")
    assert says in message


def test_logs_that_are_empty_missing_or_in_error_stop_loudly(tmp_path):
    lines = tcl(tmp_path, f"""
        foreach path [list {{{CASES / 'empty.out'}}} {{{CASES / 'no_such.out'}}} {{{CASES / 'timestep.out'}}} \\
                           {{{CASES / 'failed_measure.out'}}} {{{CASES / 'good.out'}}}] {{
            puts [catch {{spice::log_text corner/cell/job $path}} message]|[lindex [split $message \\n] 0]
        }}
    """)
    assert lines[0].startswith("1|corner/cell/job: ") and "is empty" in lines[0]
    assert lines[1].startswith("1|corner/cell/job: ") and "there is no ngspice log" in lines[1]
    assert lines[2].startswith("1|") and "Timestep too small" in lines[2]
    assert lines[3].startswith("1|") and "measure rf failed" in lines[3]
    assert lines[4].startswith("0|")


def ngspice_session(tmp_path, deck, batches):
    """Starts a session on deck in tmp_path/job, sends each batch; one line for each outcome."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    body = [f"set deck {{{deck}}}",
            "if {[catch {set s [spice::start corner/cell/job [file join [pwd] job] $deck]} message]} {",
            "    puts start|1|$message; exit 0", "}", "puts start|0|ok"]
    for lines, names in batches:
        body.append(f"puts [catch {{spice::run $s {{{lines}}} {{{names}}}}} message]|$message")
    return tcl(tmp_path, "\n".join(body))


def test_a_session_reads_its_measures(tmp_path):
    lines = ngspice_session(tmp_path, RC_DECK, [
        ('{alter @vd[pwl] = [ 0 0 1e-9 0 1.001e-9 1 ]} {tran 1e-12 5e-9 0 1e-11} '
         '{meas tran tq WHEN v(q)=0.5 RISE=1} {meas tran qe FIND v(q) AT=4.9e-9}', "tq qe"),
    ])
    assert lines[0] == "start|0|ok"
    status, values = lines[1].split("|")
    assert status == "0", lines
    found = dict(zip(*[iter(values.split())] * 2))
    # 1 kOhm and 1 pF reach half the swing at ln 2 ns after the step.
    assert float(found["tq"]) - 1.0005e-9 == pytest.approx(0.6931e-9, rel=2e-3)
    log = (tmp_path / "job" / "session.log").read_text()
    assert "> meas tran tq WHEN v(q)=0.5 RISE=1" in log and "tq" in log


def test_a_session_reads_a_measure_of_a_long_name(tmp_path):
    """ngspice 45 pads a measure's name to 20 characters before its '=': a longer name is printed
    with no space before it ('name_of_twenty_four_chars= 6.9e-10'), and is read all the same."""
    lines = ngspice_session(tmp_path, RC_DECK, [
        ('{alter @vd[pwl] = [ 0 0 1e-9 0 1.001e-9 1 ]} {tran 1e-12 5e-9 0 1e-11} '
         '{meas tran rise_time_of_the_rc_node_q WHEN v(q)=0.5 RISE=1}', "rise_time_of_the_rc_node_q"),
    ])
    assert lines[0] == "start|0|ok"
    status, values = lines[1].split("|")
    assert status == "0", lines
    name, value = values.split()
    assert name == "rise_time_of_the_rc_node_q"
    assert float(value) - 1.0005e-9 == pytest.approx(0.6931e-9, rel=2e-3)


def test_a_session_stops_on_an_unknown_command_and_a_failed_measure(tmp_path):
    lines = ngspice_session(tmp_path, RC_DECK, [
        ("{tran 1e-12 2e-9} {no_such_command}", ""),
        ("{tran 1e-12 2e-9} {meas tran tq WHEN v(q)=5 RISE=1}", "tq"),
    ])
    assert lines[0] == "start|0|ok"
    assert lines[1].startswith("1|corner/cell/job: ngspice error") and "no such command" in lines[1]
    assert lines[2].startswith("1|corner/cell/job: ngspice measure tq failed")


def test_a_deck_that_ngspice_cannot_read_stops_the_start(tmp_path):
    lines = ngspice_session(tmp_path, "* broken\nxq in q no_such_subcircuit\n.end", [])
    assert lines[0].startswith("start|1|corner/cell/job: "), lines


def test_ngspice_ending_in_a_batch_stops_loudly(tmp_path):
    lines = ngspice_session(tmp_path, RC_DECK, [("{tran 1e-12 2e-9} quit", "")])
    assert lines[1].startswith("1|corner/cell/job: ngspice ended in the middle of a batch"), lines


def test_a_long_command_is_echoed_whole_without_a_terminal(tmp_path):
    """With no TERM, as CI runs, a command of 160 characters comes back on one line of the log,
    with no carriage return (readline's sideways scrolling split such an echo in CI)."""
    word = "w" * 150
    lines = tcl(tmp_path, f"""
        unset -nocomplain ::env(TERM) ::env(COLUMNS)
        set s [spice::start corner/cell/job [file join [pwd] job] {{{RC_DECK}}}]
        spice::batch $s {{{{echo {word}}}}}
        spice::stop $s
        puts done
    """)
    assert lines[0] == "done", lines
    log = (tmp_path / "job" / "session.log").read_bytes()
    assert b"\r" not in log
    assert f"-> echo {word}\n".encode() in log


def test_ports_of_a_subcircuit_are_checked_word_by_word(tmp_path):
    """spice::check_ports, which both benches use: case and spacing aside, the same ports in the
    same order; one more, one fewer or another order fails, as do a missing cell and file."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* two cells\n.SUBCKT toy_1  A   B\tY\nr1 a y 1k\n.ends\n.subckt toy.2 a y\n.ends\n")
    lines = tcl(tmp_path, f"""
        foreach {{cell ports}} {{toy_1 {{a b y}} toy_1 {{A B}} toy_1 {{A B Y Z}} toy_1 {{B A Y}} toy.2 {{A Y}} toyx2 {{A Y}} nokit_1 {{A}}}} {{
            puts [catch {{spice::check_ports bench {netlist} $cell $ports}} m]|$m
        }}
        puts [catch {{spice::check_ports bench {tmp_path / 'none.spice'} toy_1 {{A B Y}}}} m]|$m
    """)
    assert lines[0] == "0|" and lines[4] == "0|"
    for line in lines[1:4]:
        assert line.startswith("1|bench: toy_1 in ") and "has the ports 'A   B\tY'" in line
    # the '.' of toy.2 is matched as itself, not as any character
    assert lines[5].startswith("1|bench: ") and "holds no subcircuit toyx2" in lines[5]
    assert lines[6].startswith("1|bench: ") and "holds no subcircuit nokit_1" in lines[6]
    assert lines[7].startswith("1|bench: there is no netlist")
