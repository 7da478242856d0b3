"""Tests of benches/qcrit_procs.tcl with ngspice, on small level-1 circuits (tests/cases/qcrit/,
no kit models, so each session starts at once).

toylatch.spice is a latch whose struck node n1 has only its 20 fF capacitor: a strike flips it when
it takes n1 past the strong inverter's threshold, vdd/2, so its critical charge is close to
C * vdd / 2 (18 fC at 1.8 V), and doubles with C. The search must find it from either stored value,
a charge just past it must flip and one just under must not, and each pulse must deliver its
charge. toyflip.spice upsets itself after the strike time, so its search must stop at 0 fC.
toyinv.spice stands in for the kit inverter in the gate-delay circuit.
tclsh or ngspice missing makes the tests fail, not skip.
"""

import shutil
import subprocess
from pathlib import Path

import pytest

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
