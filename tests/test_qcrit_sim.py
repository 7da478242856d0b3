"""Tests of benches/qcrit_procs.tcl with ngspice, on small level-1 circuits (tests/cases/qcrit/,
no kit models, so each session starts at once).

toylatch.spice is a latch whose struck node n1 has only its 20 fF capacitor: a strike flips it when
it takes n1 past the strong inverter's threshold, vdd/2, so its critical charge is close to
C * vdd / 2 (18 fC at 1.8 V), and doubles with C. The search must find it from either stored value,
a charge just past it must flip and one just under must not, and each pulse must deliver its
charge. toyflip.spice upsets itself after the strike time, so its search must stop at 0 fC.
toyinv.spice stands in for the kit inverter in the gate-delay circuit.
qc::load is run as benches/qcrit.tcl runs it: a session started on the gate-delay circuit takes the
latch decks one after the other, each then the session's only circuit; a deck that ngspice cannot
read (a subcircuit or an include file that is not there) stops it with a message naming the job,
and so does a load whose output holds no circuit (load_no_circuit.out, ngspice 45's format).
tclsh or ngspice missing makes the tests fail, not skip.
"""

import shutil
import subprocess
from pathlib import Path

import pytest

from tclrun import run_tcl

ROOT = Path(__file__).resolve().parent.parent
PROCS = ROOT / "benches" / "qcrit_procs.tcl"
CASES = ROOT / "tests" / "cases" / "qcrit"
# The toy's timeline: 0.5 ns a "gate delay", so the strike is at 26 ns and the judgement at 126 ns.
TOY = """
    set circuit [dict create name toy cell toylatch nodes {n1 Q n2 !Q} strikes {n1 Q n2 !Q} load {q 0 none}]
    set deck [qc::latch_deck toy {HEADER} {NETLIST} $circuit]
    set session [spice::start toy [file join [pwd] session] $deck]
    set tl [qc::timeline 1.8 1.8 0.5e-9 0.5e-9]
    set ::log {}
    proc keep {entry} {
        lappend ::log $entry
    }
    proc flips {session circuit tl s node q} {
        return [dict get [qc::point $session $circuit $tl $s $node $q keep] flipped]
    }
"""


def tcl(tmp_path, body, netlist=CASES / "toylatch.spice"):
    """Runs body after sourcing benches/qcrit_procs.tcl and starting a session on the toy latch."""
    assert shutil.which("tclsh"), "tclsh is not on PATH"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    script = tmp_path / "test.tcl"
    setup = TOY.replace("HEADER", str(CASES / "level1.spice")).replace("NETLIST", str(netlist))
    script.write_text(f"source {{{PROCS}}}\n{setup}\n{body}\nspice::stop $session\n")
    run = subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout.split("\n")


def searched(lines):
    words = lines[0].split()
    return dict(zip(words[::2], words[1::2]))


@pytest.mark.parametrize("stored", [1, 0])
def test_toy_critical_charge_brackets_the_flip(tmp_path, stored):
    lines = tcl(tmp_path, f"""
        puts [qc::search [list flips $session $circuit $tl {stored} n1]]
        set found [qc::search [list flips $session $circuit $tl {stored} n1]]
        set past [qc::point $session $circuit $tl {stored} n1 [expr {{[dict get $found fc] * 1.03}}] keep]
        set under [qc::point $session $circuit $tl {stored} n1 [expr {{[dict get $found held_fc] / 1.03}}] keep]
        puts "[dict get $past flipped] [dict get $past out] | [dict get $under flipped] [dict get $under out]"
        foreach entry $::log {{
            if {{![dict exists $entry qinj_fc]}} {{
                puts "retried [dict get $entry retry]"
            }}
        }}
        puts "runs [llength $::log]"
    """)
    found = searched(lines)
    fc, held = float(found["fc"]), float(found["held_fc"])
    assert found["at_least"] == "0" and held < fc
    past, under = lines[1].split(" | ")
    assert past == "1 q n1 n2"
    assert under.strip() == "0"
    assert not any(line.startswith("retried") for line in lines)


def test_toy_critical_charge_against_a_hand_calculation(tmp_path):
    """n1 of capacitance C, its keeper too weak to act during the pulse: Qcrit ~ C * vdd / 2."""
    found = {}
    for farads in (20, 40):
        netlist = tmp_path / f"toylatch_{farads}f.spice"
        netlist.write_text((CASES / "toylatch.spice").read_text().replace("c1 n1 VGND 20f", f"c1 n1 VGND {farads}f"))
        assert f"c1 n1 VGND {farads}f" in netlist.read_text()
        (tmp_path / str(farads)).mkdir()
        lines = tcl(tmp_path / str(farads), "puts [qc::search [list flips $session $circuit $tl 1 n1]]", netlist)
        found[farads] = float(searched(lines)["fc"])
    for farads, fc in found.items():
        hand = farads * 1.8 / 2           # fC: C (fF) times the threshold's distance from the rail
        assert 0.75 * hand <= fc <= 1.3 * hand, (farads, fc, hand)
    assert found[40] / found[20] == pytest.approx(2.0, rel=0.15)


def test_each_pulse_delivers_its_charge(tmp_path):
    lines = tcl(tmp_path, """
        foreach q {0.1 3.7 55.0 200.0} {
            set r [qc::point $session $circuit $tl 1 n2 $q keep]
            puts "$q [dict get $r qinj_fc] [dict get $r charge_ok]"
        }
    """)
    for line in lines[:4]:
        wanted, delivered, ok = line.split()
        assert ok == "1"
        assert float(delivered) == pytest.approx(float(wanted), rel=0.01, abs=1e-3)


def test_a_latch_that_flips_with_no_strike_stops_the_search(tmp_path):
    lines = tcl(tmp_path, """
        puts [catch {qc::search [list flips $session $circuit $tl 1 n1]} message]|$message
        set r [qc::point $session $circuit $tl 1 n1 0.0 keep]
        puts "[dict get $r flipped] [dict get $r out] | [dict get $r pre]"
    """, CASES / "toyflip.spice")
    status, message = lines[0].split("|", 1)
    assert status == "1" and "flips with no strike" in message
    # right before the strike, wrong at the judgement: n1, n2 and Q all ended out of band
    assert lines[1].strip() == "1 q n1 n2 |"


def test_gate_delay_of_a_small_inverter(tmp_path):
    lines = tcl(tmp_path, f"""
        set delay [spice::start delay [file join [pwd] delay] [qc::delay_deck {{{CASES / 'level1.spice'}}} {{{CASES / 'toyinv.spice'}}} toyinv]]
        puts [qc::gate_delay $delay 1.8]
        puts [qc::gate_delay $delay 0.9]
        spice::stop $delay
    """)
    fast, slow = float(lines[0]), float(lines[1])
    # about R * 4 * 5 fF, R of the order of a kiloohm at 1.8 V; far slower near the threshold
    assert 1e-12 < fast < 1e-10
    assert slow > 3 * fast


def test_a_run_that_never_settles_is_judged_after_the_longer_window(tmp_path):
    """toywobble.spice: n1 swings within its band forever. The run is made again with a window
    four times as long, then judged there by the bands (held) and marked unsettled."""
    lines = tcl(tmp_path, """
        set r [qc::point $session $circuit $tl 1 n2 0.0 keep]
        puts "[dict get $r flipped] [dict get $r unsettled] [format %.4g [dict get $r judged_after]]"
        foreach entry $::log {
            puts "scale [dict get $entry scale]"
        }
    """, CASES / "toywobble.spice")
    flipped, unsettled, after = lines[0].split()
    assert (flipped, unsettled) == ("0", "n1")
    assert float(after) == pytest.approx(4 * 200 * 0.5e-9)
    assert lines[1:3] == ["scale 1", "scale 4"]


def test_load_makes_each_deck_the_sessions_only_circuit(tmp_path):
    """The latch with n1 at 20 fF, then at 40 fF, loaded into a session that began on the
    gate-delay circuit: 27 fC flips the first (critical charge near 18 fC), not the second (near
    36 fC), so each run is of the deck just loaded; each load leaves one circuit and no plot."""
    decks = {}
    for farads in (20, 40):
        decks[farads] = tmp_path / f"toylatch_{farads}f.spice"
        decks[farads].write_text((CASES / "toylatch.spice").read_text().replace("c1 n1 VGND 20f", f"c1 n1 VGND {farads}f"))
        assert f"c1 n1 VGND {farads}f" in decks[farads].read_text()
    lines = tcl(tmp_path, f"""
        set bench [spice::start "qcrit toy" [file join [pwd] bench] [qc::delay_deck {{{CASES / 'level1.spice'}}} {{{CASES / 'toyinv.spice'}}} toyinv]]
        puts "gate [qc::gate_delay $bench 1.8]"
        foreach farads {{20 40}} netlist {{{{{decks[20]}}} {{{decks[40]}}}}} {{
            set path [file join [pwd] bench toy_$farads.sp]
            qc::load $bench $path [qc::latch_deck "toy $farads fF" {{{CASES / 'level1.spice'}}} $netlist $circuit]
            set stream [open $path]
            puts "file $farads [string match "*$netlist*" [read $stream]]"
            close $stream
            puts "circuits $farads [regexp -all -line {{^(Current)?\\t[0-9]+\\t}} [spice::batch $bench setcirc]]"
            puts "plots $farads [regexp -all -line {{^(Current)?\\s*tran[0-9]*\\t}} [spice::batch $bench setplot]]"
            set r [qc::point $bench $circuit $tl 1 n1 27.0 keep]
            puts "flipped $farads [dict get $r flipped] [dict get $r charge_ok]"
        }}
        spice::stop $bench
    """)
    assert float(lines[0].split()[1]) > 0
    assert lines[1:9] == ["file 20 1", "circuits 20 1", "plots 20 0", "flipped 20 1 1",
                          "file 40 1", "circuits 40 1", "plots 40 0", "flipped 40 0 1"]


@pytest.mark.parametrize("broken, words", [
    ("cell", ["unknown subckt", "nokit"]),
    ("header", ["nokit.spice"]),
])
def test_a_deck_that_ngspice_cannot_read_stops_the_load(tmp_path, broken, words):
    """A latch deck of a subcircuit that the netlist does not hold (nokit), or whose header
    include is not there: the load stops with a message that names the job (toy)."""
    header = tmp_path / "nokit.spice" if broken == "header" else CASES / "level1.spice"
    cell = "nokit" if broken == "cell" else "toylatch"
    lines = tcl(tmp_path, f"""
        set bad [dict replace $circuit cell {cell}]
        puts "[catch {{qc::load $session [file join [pwd] bad.sp] [qc::latch_deck bad {{{header}}} {{{CASES / 'toylatch.spice'}}} $bad]}} message]|$message"
        if {{"{broken}" eq "header"}} {{
            exit 0
        }}
    """)
    status, message = lines[0].split("|", 1)
    assert status == "1" and message.startswith("toy: "), message
    for word in words:
        assert word in message, message


def test_a_load_that_reads_no_circuit_stops_with_the_job(tmp_path):
    """ngspice's output of the load holds no error line and no circuit (load_no_circuit.out):
    qc::load's own check stops it, naming the job and the deck."""
    out = run_tcl(tmp_path, [PROCS], f"""
        array set ::fake {{job {{qcrit tt_025C_1v80}}}}
        proc spice::batch {{session lines}} {{
            set stream [open {{{CASES / 'load_no_circuit.out'}}}]
            set text [read $stream]
            close $stream
            return $text
        }}
        puts "[catch {{qc::load ::fake [file join [pwd] toy.fo0.sp] {{* toy}}}} message]|$message"
    """, tmp_path)
    status, message = out.strip().split("|", 1)
    assert status == "1", message
    assert message.startswith("qcrit tt_025C_1v80: ngspice did not read the deck ") and message.endswith("toy.fo0.sp")
