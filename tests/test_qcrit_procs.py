"""Tests of benches/qcrit_procs.tcl without ngspice: the search, the picks and margins, the
strike's charge, the timeline, the flip judgement, and the reading of a run's output.

The outputs in tests/cases/qcrit/run_*.out (written here, in ngspice 45's format, for one run with
the probes q and n1 of a latch storing 1 at 1.8 V) hold a good run, a flipped one, and bad ones: an
empty log, a failed measure, a NaN, a missing value, a garbled number, a time-step error, a run
that stopped short, and a pulse short of its charge. Each bad one must stop with a message, never
give a value. tclsh missing makes the tests fail, not skip.
"""

import math
import subprocess
from pathlib import Path

import pytest

from tclrun import run_tcl

ROOT = Path(__file__).resolve().parent.parent
PROCS = ROOT / "benches" / "qcrit_procs.tcl"
CASES = ROOT / "tests" / "cases" / "qcrit"


def tcl(tmp_path, body):
    """Runs body after sourcing benches/qcrit_procs.tcl; returns tclsh's stdout lines."""
    return run_tcl(tmp_path, [PROCS], body, tmp_path).split("\n")


def search(tmp_path, rule, top=""):
    """qc::search with a test that flips when the Tcl expression rule (of q) holds, and the
    arguments top (the top charge and steps, if any); returns the charges tried and the result
    dict, or the error."""
    lines = tcl(tmp_path, f"""
        set tried {{}}
        proc flips {{q}} {{
            lappend ::tried $q
            return [expr {{{rule}}}]
        }}
        set status [catch {{qc::search flips {top}}} result]
        puts "tried $tried"
        puts "status $status"
        puts "result $result"
    """)
    tried = [float(word) for word in lines[0].split()[1:]]
    status = int(lines[1].split()[1])
    result = lines[2].split(" ", 1)[1]
    return tried, status, result


def as_dict(text):
    words = text.split()
    return dict(zip(words[::2], words[1::2]))


def test_search_stops_at_its_step_count(tmp_path):
    tried, status, result = search(tmp_path, "$q >= 23.4")
    assert status == 0
    # 0 fC, 200 fC, then exactly 8 bisection steps
    assert len(tried) == 10
    assert tried[:2] == [0.0, 200.0]
    found = as_dict(result)
    assert found["runs"] == "10" and found["steps"] == "8" and found["at_least"] == "0"
    fc, held = float(found["fc"]), float(found["held_fc"])
    assert held < 23.4 <= fc
    # 8 halvings of [0.1, 200] in log space
    assert fc / held == pytest.approx(2000 ** (1 / 256), rel=1e-9)
    # every step is the geometric middle of the bracket so far
    assert tried[2] == pytest.approx(math.sqrt(0.1 * 200), rel=1e-12)


def test_search_with_its_own_top_and_steps(tmp_path):
    """The vdd searches of the bench run to 5000 fC in 9 steps: a node at 1900 fC, which held the
    default top of 200 fC, now gets a figure, bracketed to 50000 ** (1/512)."""
    tried, status, result = search(tmp_path, "$q >= 1900.0", "5000.0 9")
    assert status == 0 and tried[:2] == [0.0, 5000.0] and len(tried) == 11
    found = as_dict(result)
    assert found["at_least"] == "0" and found["steps"] == "9"
    fc, held = float(found["fc"]), float(found["held_fc"])
    assert held < 1900.0 <= fc and fc / held == pytest.approx(50000 ** (1 / 512), rel=1e-9)
    tried, status, result = search(tmp_path, "$q >= 1900.0")
    assert status == 0 and as_dict(result)["at_least"] == "1" and as_dict(result)["fc"] == "200.0"
    tried, status, result = search(tmp_path, "$q >= 6000.0", "5000.0 9")
    assert status == 0 and tried == [0.0, 5000.0] and as_dict(result)["fc"] == "5000.0"


GUESS = "{fc 24.0 held_fc 23.3 at_least 0}"


@pytest.mark.parametrize("rule, runs, first", [
    # the guessed bracket holds: its two ends only
    ("$q >= 23.4", 3, [0.0, 24.0, 23.3]),
    # the node is weaker now: both ends flip, the search goes down from the lower end
    ("$q >= 11.0", 3 + 8, [0.0, 24.0, 23.3]),
    # stronger now: the upper end holds, the top is run, the search goes up from the upper end
    ("$q >= 150.0", 3 + 7, [0.0, 24.0, 200.0]),
])
def test_search_from_a_guess_ends_as_narrow_as_without(tmp_path, rule, runs, first):
    """A guess from another load starts the search at its bracket; wherever the node's charge
    now is, the bracket ends no wider than 8 halvings of [0.1, 200] and holds the node."""
    tried, status, result = search(tmp_path, rule, f'"" "" {GUESS}')
    assert status == 0 and tried[:3] == first and len(tried) == runs
    found = as_dict(result)
    fc, held = float(found["fc"]), float(found["held_fc"])
    threshold = float(rule.split()[-1])
    assert held < threshold <= fc and found["at_least"] == "0" and found["runs"] == str(runs)
    assert math.log(fc / held) <= math.log(2000) / 256 * (1 + 1e-9)
    # the same node with no guess: 10 runs, and a bracket no narrower
    plain_tried, _, plain = search(tmp_path, rule)
    assert len(plain_tried) == 10 and float(as_dict(plain)["fc"]) / float(as_dict(plain)["held_fc"]) >= fc / held * (1 - 1e-9)


def test_search_from_a_guess_that_held_the_top(tmp_path):
    tried, status, result = search(tmp_path, "0", '"" "" {fc 200.0 held_fc 200.0 at_least 1}')
    assert status == 0 and tried == [0.0, 200.0] and as_dict(result)["at_least"] == "1"
    tried, status, result = search(tmp_path, "$q >= 50.0", '"" "" {fc 200.0 held_fc 200.0 at_least 1}')
    assert status == 0 and tried[:2] == [0.0, 200.0] and len(tried) == 10
    assert as_dict(result)["at_least"] == "0"


@pytest.mark.parametrize("guess", ["{fc 24.0 held_fc 23.3}", "{fc 24.0 held_fc 30.0 at_least 0}",
                                   "{fc 300.0 held_fc 23.3 at_least 0}", "{fc x held_fc 23.3 at_least 0}",
                                   "{fc 24.0 held_fc 23.3 at_least maybe}", "{fc 24.0 held_fc 0.01 at_least 0}"])
def test_search_with_a_garbled_guess_fails(tmp_path, guess):
    tried, status, result = search(tmp_path, "$q >= 23.4", f'"" "" {guess}')
    assert status == 1 and tried == [] and "a search's guess needs fc, held_fc and at_least" in result


@pytest.mark.parametrize("top", ["0.05 8", "2e3 0", "2e3 x", "lots 8"])
def test_search_with_a_garbled_top_fails(tmp_path, top):
    tried, status, result = search(tmp_path, "$q >= 23.4", top)
    assert status == 1 and tried == [] and "a search needs a top charge above 0.1 fC" in result


def test_search_that_holds_at_the_top_gives_a_lower_bound(tmp_path):
    tried, status, result = search(tmp_path, "0")
    assert status == 0
    assert tried == [0.0, 200.0]
    found = as_dict(result)
    assert found["fc"] == "200.0" and found["at_least"] == "1"


def test_a_flip_at_zero_fails(tmp_path):
    tried, status, result = search(tmp_path, "1")
    assert status == 1
    assert tried == [0.0]
    assert "flips with no strike" in result


@pytest.mark.parametrize("entries, least, greatest", [
    ("{a 30.0 0} {b 12.5 0} {c 99.0 0}", "b", "c"),
    ("{c 99.0 0} {b 12.5 0} {a 30.0 0}", "b", "c"),
    ("{a 7.0 0} {b 3.0 0}", "b", "a"),
    ("{b 3.0 0} {a 7.0 0}", "b", "a"),
])
def test_least_and_greatest_in_either_order(tmp_path, entries, least, greatest):
    lines = tcl(tmp_path, f"""
        puts [lindex [qc::least {{{entries}}}] 0]
        puts [lindex [qc::greatest {{{entries}}}] 0]
    """)
    assert lines[:2] == [least, greatest]


def test_margin_takes_the_least_hardened_over_the_greatest_plain_that_flips(tmp_path):
    lines = tcl(tmp_path, """
        # the plain latch's 150 fC node flips; its 200 fC node holds (at_least 1) and is left out
        set m [qc::margin {{x1_v0 200.0 1} {x2_v1 60.0 0} {c_v0 90.0 0}} {{m_v0 30.0 0} {m_v1 150.0 0} {n_v0 200.0 1}}]
        puts [join [list [lindex $m 0] [lindex $m 1] [lindex $m 2 0] [lindex $m 3 0]] |]
        set m [qc::margin {{x1_v0 200.0 1} {x2_v1 200.0 1}} {{m_v0 40.0 0} {m_v1 25.0 0}}]
        puts [join [list [lindex $m 0] [lindex $m 1] [lindex $m 2 0] [lindex $m 3 0]] |]
        puts [catch {qc::margin {{x1_v0 200.0 1}} {{m_v0 200.0 1} {m_v1 200.0 1}}} message]|$message
    """)
    value, lower, least, greatest = lines[0].split("|")
    assert float(value) == pytest.approx(60.0 / 150.0)
    assert (lower, least, greatest) == ("0", "x2_v1", "m_v1")
    value, lower, least, greatest = lines[1].split("|")
    assert float(value) == pytest.approx(200.0 / 40.0)
    assert (lower, least, greatest) == ("1", "x1_v0", "m_v0")
    status, message = lines[2].split("|", 1)
    assert status == "1" and "no node of the plain latch flips" in message


def test_strike_shape_carries_its_charge(tmp_path):
    lines = tcl(tmp_path, """
        set shape [qc::shape]
        puts [expr {[llength $shape] / 2}]
        puts [qc::area $shape]
        puts [lindex $shape end-1]|[lindex $shape end]
    """)
    assert int(lines[0]) == 162
    # the double exponential's integral is tf - tr = 45 ps; the PWL cut at 1 ns keeps all but
    # about 1e-9 of it
    assert float(lines[1]) == pytest.approx(45e-12, rel=1e-3)
    assert lines[2] == "1e-9|0.0"


@pytest.mark.parametrize("measured, wanted, ok", [
    ("-2.0001e-14", "20.0", "1"),
    ("2.019e-14", "20.0", "1"),
    ("-1.86e-14", "20.0", "0"),     # 7% short, as an EXP source with a coarse step delivered
    ("0.0", "0.0", "1"),
    ("5e-18", "0.0", "0"),
])
def test_charge_check(tmp_path, measured, wanted, ok):
    assert tcl(tmp_path, f"puts [qc::charge_ok {measured} {wanted}]")[0] == ok


def test_charge_check_refuses_a_nan(tmp_path):
    lines = tcl(tmp_path, "puts [catch {qc::charge_ok nan 20.0} message]|$message")
    assert lines[0].startswith("1|") and "not a number" in lines[0]


def test_flip_judgement_bands(tmp_path):
    lines = tcl(tmp_path, """
        set wanted {q 1 x1 0 x2 1}
        puts [qc::out_of_band {q 1.75 x1 0.05 x2 1.79} $wanted 1.8]
        puts [qc::out_of_band {q 1.0 x1 0.17 x2 1.63} $wanted 1.8]
        puts [qc::out_of_band {q 0.85 x1 0.19 x2 1.6} $wanted 1.8]
        puts [catch {qc::out_of_band {q 1.8} $wanted 1.8} message]|$message
    """)
    assert lines[0] == ""
    assert lines[1] == ""            # Q still on its side, nodes within 10% of their rail
    assert lines[2] == "q x1 x2"     # Q past the middle, nodes more than 10% off
    assert lines[3].startswith("1|") and "no value of x1" in lines[3]


def test_timeline_judges_tens_of_gate_delays_after_the_strike(tmp_path):
    lines = tcl(tmp_path, """
        foreach {vdd vs tg_vdd tg} {1.8 1.8 1e-10 1e-10 1.8 0.5 1e-10 1.4e-6} {
            set tl [qc::timeline $vdd $vs $tg_vdd $tg]
            puts "[expr {[dict get $tl end] - [dict get $tl strike]}] [dict get $tl ramp_from] [dict get $tl ramp_to]\\
                [dict get $tl strike] [dict get $tl gate_down] [dict get $tl d_turns]"
        }
        puts [catch {qc::timeline 1.8 0.5 1e-10 0} message]|$message
    """)
    after, r0, r1, strike, gate_down, d_turns = map(float, lines[0].split())
    assert after == pytest.approx(200 * 1e-10)      # 20 ns at 0.1 ns a gate delay, not 2 ns
    assert r0 == r1                                 # no ramp at the corner's own supply
    assert gate_down - 1e-9 >= 2e-9 and d_turns > gate_down
    after, r0, r1, strike, gate_down, d_turns = map(float, lines[1].split())
    assert after == pytest.approx(200 * 1.4e-6)     # 280 us at 0.5 V
    assert after >= 10e-6
    assert r0 > d_turns and r1 - r0 == pytest.approx(10 * 1.4e-6) and strike - r1 == pytest.approx(20 * 1.4e-6)
    assert lines[2].startswith("1|") and "positive" in lines[2]


def test_sources_hold_d_opposite_and_ramp_the_supply(tmp_path):
    lines = tcl(tmp_path, """
        set tl [qc::timeline 1.8 0.5 1e-10 1.4e-6]
        foreach s {0 1} {
            puts [join [qc::sources $tl $s] |]
        }
    """)
    for s, line in zip((0, 1), lines):
        supply, gate, data = [[float(v) for v in part.split()] for part in line.split("|")]
        assert supply[1] == 1.8 and supply[-1] == 0.5
        assert data[1] == s and data[-1] == 1 - s           # D written as s, then held opposite
        assert gate[1] == 0 and max(gate[1::2]) == 1 and gate[-1] == 0
        assert data[-2] > gate[-2]                          # D turns after GATE has fallen


def read_run(tmp_path, case):
    """qc::read_run on one case, for a latch storing 1 at 1.8 V, probes q and n1, 20 fC struck."""
    return tcl(tmp_path, f"""
        set stream [open {{{CASES / case}}}]
        set text [read $stream]
        close $stream
        set tl [qc::timeline 1.8 1.8 0.5e-9 0.5e-9]
        if {{[catch {{qc::read_run corner/cell/run $text {{q 1 n1 1}} $tl 20.0}} result]}} {{
            puts "error|$result"
        }} else {{
            puts "ok|[dict get $result flipped]|[dict get $result out]|[dict get $result charge_ok]|[dict get $result qinj_fc]"
        }}
    """)[0]


def test_a_good_run_reads_as_held(tmp_path):
    status, flipped, out, charge_ok, qinj = read_run(tmp_path, "run_good.out").split("|")
    assert status == "ok" and flipped == "0" and out == "" and charge_ok == "1"
    assert float(qinj) == pytest.approx(20.001)


def test_a_flipped_run_names_its_nodes(tmp_path):
    status, flipped, out, charge_ok, _ = read_run(tmp_path, "run_flipped.out").split("|")
    assert status == "ok" and flipped == "1" and out == "q n1"


def test_a_short_charge_is_seen(tmp_path):
    status, flipped, out, charge_ok, qinj = read_run(tmp_path, "run_short_charge.out").split("|")
    assert status == "ok" and charge_ok == "0" and float(qinj) == pytest.approx(18.6)


@pytest.mark.parametrize("case, says", [
    ("run_empty.out", "no value for measure qinj"),
    ("run_failed_measure.out", "measure hi_n1 failed"),
    ("run_nan.out", "pre_n1 as nan, not a number"),
    ("run_missing.out", "no value for measure end_n1"),
    ("run_garbled.out", "not a number"),
    ("run_timestep.out", "Timestep too small"),
    ("run_short.out", "the run ended at 4.31"),
])
def test_bad_output_stops_loudly(tmp_path, case, says):
    line = read_run(tmp_path, case)
    assert line.startswith("error|corner/cell/run: "), line
    assert says in line


def test_a_missing_netlist_or_cell_stops(tmp_path):
    lines = tcl(tmp_path, f"""
        puts [catch {{qc::check_ports {tmp_path / 'none.spice'} toylatch "D GATE VGND VNB VPB VPWR Q"}} message]|$message
        puts [catch {{qc::check_ports {CASES / 'toylatch.spice'} nokit_latch "D GATE VGND VNB VPB VPWR Q"}} message]|$message
        puts [catch {{qc::check_ports {CASES / 'toylatch.spice'} toylatch "D GATE VGND VPWR Q"}} message]|$message
        puts [catch {{qc::check_ports {CASES / 'toylatch.spice'} toylatch "D GATE VGND VNB VPB VPWR Q"}} message]|$message
    """)
    assert lines[0].startswith("1|") and "there is no netlist" in lines[0]
    assert lines[1].startswith("1|") and "holds no subcircuit nokit_latch" in lines[1]
    assert lines[2].startswith("1|") and "has the ports" in lines[2]
    assert lines[3] == "0|"


def test_the_bench_without_its_files_exits_loudly(tmp_path):
    """benches/qcrit.tcl with a missing header, and with no SIGNOFF_NETLIST: exit 1, a message, no figure."""
    base = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt_025C_1v80", "SIGNOFF_VDD": "1.8",
            "SIGNOFF_NETLIST": str(CASES / "toylatch.spice")}
    for env, says in (
        (base | {"SIGNOFF_HEADER": str(tmp_path / "no_header.spice")}, "there is no model header"),
        ({key: value for key, value in base.items() if key != "SIGNOFF_NETLIST"} | {"SIGNOFF_HEADER": str(CASES / "level1.spice")},
         "SIGNOFF_NETLIST is not set"),
        (base | {"SIGNOFF_HEADER": str(CASES / "level1.spice")}, "holds no subcircuit ixsafe__dlhr_1"),
    ):
        run = subprocess.run(["tclsh", str(ROOT / "benches" / "qcrit.tcl")], capture_output=True, text=True,
                             timeout=60, cwd=ROOT, env=env)
        assert run.returncode == 1
        assert says in run.stderr
        assert "margin" not in run.stdout and "_fc =" not in run.stdout


# ---- D at both levels, every in-cell node of dlhr_1 (issue 9, item 1) -------------------------

BENCH = ROOT / "benches" / "qcrit.tcl"
CDL = ROOT / "cells" / "dlhr" / "ixsafe__dlhr_1.cdl"


def bench_tcl(tmp_path, body):
    """Runs body after sourcing benches/qcrit.tcl (which runs nothing when sourced)."""
    return run_tcl(tmp_path, [BENCH], body, tmp_path).split("\n")


@pytest.mark.parametrize("s", [0, 1])
def test_sources_hold_d_opposite_or_equal(tmp_path, s):
    lines = tcl(tmp_path, f"""
        set tl [qc::timeline 1.8 0.5 1e-10 1.4e-6]
        puts [lindex [qc::sources $tl {s}] 2]
        puts [lindex [qc::sources $tl {s} 0] 2]
        puts [lindex [qc::sources $tl {s} 1] 2]
        puts [lindex [qc::sources $tl {s}] 0]|[lindex [qc::sources $tl {s} 1] 0]
        puts [lindex [qc::sources $tl {s}] 1]|[lindex [qc::sources $tl {s} 1] 1]
        puts [catch {{qc::sources $tl {s} 2}} message]|$message
    """)
    default, opposite, equal = ([float(v) for v in line.split()] for line in lines[:3])
    assert default == opposite
    # D is written as s in both; afterwards it turns to the other value, or stays at s
    assert opposite[1] == s and opposite[-1] == 1 - s
    assert equal[1] == s and equal[-1] == s and set(equal[1::2]) == {s}
    assert equal[::2] == opposite[::2]                      # the same times: only the level differs
    # the supply and GATE do not depend on D's level
    assert lines[3].split("|")[0] == lines[3].split("|")[1]
    assert lines[4].split("|")[0] == lines[4].split("|")[1]
    assert lines[5].startswith("1|") and "not '2'" in lines[5]


def cdl_table():
    """The node-value table of cells/dlhr/ixsafe__dlhr_1.cdl: {(node, stored, deq): level}."""
    table = {}
    rows = [line for line in CDL.read_text().splitlines() if line.startswith("*   0 ") or line.startswith("*   1 ")]
    assert len(rows) == 2, rows
    for row in rows:
        words = row[1:].replace("|", " | ").split()
        s = int(words[0])
        gn, gp = words[1:3]
        drivers = words[3:12]
        x1, x2, x3, x4, c, q = words[12:18]
        assert drivers[1::3] == ["|", "|", "|"] and q == words[0]
        for node, value in (("gn", gn), ("gp", gp), ("x1", x1), ("x2", x2), ("x3", x3), ("x4", x4), ("c", c), ("q", q)):
            for deq in (0, 1):
                table[(node, s, deq)] = int(value)
        for k, node in enumerate(("dn", "t", "dp")):
            table[(node, s, 0)] = int(drivers[3 * k])        # D at !Q: opposite the stored value
            table[(node, s, 1)] = int(drivers[3 * k + 2])    # D at Q: equal to it
    return table


def test_held_levels_follow_the_cdl_table_at_both_d_levels(tmp_path):
    lines = bench_tcl(tmp_path, """
        set spec [dict get $bench::CELLS dlhr]
        dict for {node kind} [dict merge [dict get $spec nodes] [dict get $spec clocks] [dict get $spec inner]] {
            foreach s {0 1} {
                foreach deq {0 1} {
                    puts "$node $s $deq [qc::level $kind $s $deq]"
                }
            }
        }
    """)
    got = {(n, int(s), int(d)): v for n, s, d, v in (line.split() for line in lines if line)}
    table = cdl_table()
    for key, value in table.items():
        assert got[key] == str(value), key
    # the drivers differ between the two D levels, the storage nodes do not
    assert got[("dn", 0, 0)] != got[("dn", 0, 1)] and got[("dp", 1, 0)] != got[("dp", 1, 1)]
    # the C-element's inner nodes (the CDL's words): cp1 = 1, cn1 = 0; cp2 = 1 at Q = 0 and
    # floats at Q = 1; cn2 = 0 at Q = 1 and floats at Q = 0
    for deq in (0, 1):
        assert [got[("cp1", s, deq)] for s in (0, 1)] == ["1", "1"]
        assert [got[("cn1", s, deq)] for s in (0, 1)] == ["0", "0"]
        assert [got[("cp2", s, deq)] for s in (0, 1)] == ["1", "F"]
        assert [got[("cn2", s, deq)] for s in (0, 1)] == ["F", "0"]


def test_a_swapped_d_level_changes_every_driver(tmp_path):
    """D and !D read D's level: with deq swapped each driver's level, and so its strike, flips."""
    lines = tcl(tmp_path, """
        foreach kind {D !D} {
            foreach s {0 1} {
                puts "[qc::level $kind $s 0] [qc::level $kind $s 1] [qc::strike_sign $kind $s 0 {}] [qc::strike_sign $kind $s 1 {}]"
            }
        }
        puts [catch {qc::level D 0} message]|$message
        puts [catch {qc::level D 0 x} message]|$message
    """)
    # dp = D: stored 0, D opposite is 1 (pulled down), D equal is 0 (pulled up); and so on
    assert lines[:4] == ["1 0 -1 1", "0 1 1 -1", "0 1 1 -1", "1 0 -1 1"]
    assert lines[4].startswith("1|") and "needs D's level" in lines[4]
    assert lines[5].startswith("1|") and "not 'x'" in lines[5]


def test_strike_direction_of_held_and_floating_nodes(tmp_path):
    lines = tcl(tmp_path, """
        puts "[qc::strike_sign 1 0 0 {}] [qc::strike_sign 0 1 1 {}] [qc::strike_sign Q 1 0 {}] [qc::strike_sign !Q 1 0 {}]"
        puts "<[qc::direction Q 0 0]> [qc::direction {1 F} 1 0 up] [qc::direction {F 0} 0 1 down] [qc::direction 1 0 0 up]"
        puts "[qc::strike_sign {1 F} 1 0 up] [qc::strike_sign {F 0} 0 1 down] [qc::strike_sign 1 0 0 up] [qc::strike_sign 0 0 0 down]"
        puts [catch {qc::direction {1 F} 1 0} message]|$message
        puts [catch {qc::strike_sign {F 0} 0 0 {}} message]|$message
        puts [catch {qc::strike_sign 1 0 0 sideways} message]|$message
        puts [catch {qc::level Fup 0 0} message]|$message
    """)
    assert lines[0] == "-1 1 -1 1"
    # a held node without a way: toward the other rail (""); with one, as given, floating or not
    assert lines[1] == "<> up down up"
    assert lines[2] == "1 -1 1 -1"
    assert lines[3].startswith("1|") and "needs a direction" in lines[3]
    assert lines[4].startswith("1|") and "not toward the other rail" in lines[4]
    assert lines[5].startswith("1|") and "not 'sideways'" in lines[5]
    assert lines[6].startswith("1|") and "not 'Fup'" in lines[6]


def test_strikes_of_each_cell_and_load(tmp_path):
    lines = bench_tcl(tmp_path, """
        foreach {name load s} {dlhr fo0 0 dlhr fo0 1 dlhr fo4 0 dlhr fo4st 1 dlxtp fo0 0 dlxtp fo4 1} {
            puts [join [bench::strikes $name $load $s 0v5] ,]
        }
        puts [qc::key dlhr dn 1 1 {} 0v5 fo0]|[qc::key dlhr dn 1 0 {} 0v5 fo0]|[qc::key dlhr cn2 0 1 down 1v8 fo0]
    """)
    def triples(line):
        words = line.split(",")
        return list(zip(words[::3], words[1::3], words[2::3]))
    for s, line in zip((0, 1), lines[:2]):
        got = triples(line)
        nodes = {"x1", "x2", "x3", "x4", "c", "gn", "gp", "dn", "t", "dp", "cp1", "cp2", "cn1", "cn2", "q"}
        ways = {"cp1": "up", "cp2": "up", "cn1": "down", "cn2": "down"}   # pfets only, nfets only
        for deq in ("0", "1"):
            held = [(n, d) for n, q, d in got if q == deq]
            assert {n for n, d in held} == nodes and len(held) == 15
            assert all(d == ways.get(n, "") for n, d in held)
    # other loads and dlxtp_1: storage nodes, D opposite, as the locked rows have them
    assert triples(lines[2]) == [(n, "0", "") for n in ("x1", "x2", "x3", "x4", "c")]
    assert triples(lines[3]) == [(n, "0", "") for n in ("x1", "x2", "x3", "x4", "c")]
    assert triples(lines[4]) == triples(lines[5]) == [("a_560_47", "0", ""), ("a_713_21", "0", "")]
    assert lines[6] == "dlhr_dn_v1_deq_0v5_fo0|dlhr_dn_v1_0v5_fo0|dlhr_cn2_v0_down_deq_1v8_fo0"


def test_a_search_guesses_from_an_earlier_load_then_from_d_opposite(tmp_path):
    lines = bench_tcl(tmp_path, """
        set r {}
        dict set r [qc::key dlhr x1 1 0 {} 1v8 fo0] {fc 30.0 held_fc 29.0 at_least 0}
        dict set r [qc::key dlhr x1 1 1 {} 1v8 fo0] {fc 40.0 held_fc 39.0 at_least 0}
        dict set r [qc::key dlhr x1 1 0 {} 1v8 fo4] {fc 50.0 held_fc 49.0 at_least 0}
        dict set r [qc::key dlhr cn2 0 0 down 0v5 fo0] {fc 9.0 held_fc 8.8 at_least 0}
        puts [dict get [bench::guess $r dlhr x1 1 0 {} 1v8 fo4st] fc]
        puts [dict get [bench::guess $r dlhr x1 1 1 {} 1v8 fo4] fc]
        puts [dict get [bench::guess $r dlhr x1 1 1 {} 1v8 fo0] fc]
        puts [dict get [bench::guess $r dlhr cn2 0 1 down 0v5 fo0] fc]
        puts <[bench::guess $r dlhr x1 1 0 {} 1v8 fo0]>
        puts <[bench::guess $r dlhr x1 1 0 {} 0v5 fo4]>
        puts <[bench::guess $r dlhr x1 0 0 {} 1v8 fo4]>
        puts <[bench::guess $r dlhr cn2 0 1 up 0v5 fo0]>
        puts <[bench::guess $r dlxtp x1 1 0 {} 1v8 fo4]>
    """)
    # fo4st takes fo0's (the first load), not fo4's; D equal takes its own at fo0 before D opposite
    assert lines[:4] == ["30.0", "40.0", "30.0", "9.0"]
    # the first search, another supply, stored value, direction or cell: none
    assert lines[4:9] == ["<>"] * 5


def test_parts_split_the_strikes_by_supply(tmp_path):
    """Part main strikes every node at fo0 at 0.5 V only, part vdd at vdd only (and runs fo0 at
    vdd alone); storage nodes, D opposite, everywhere else; a third part is a usage error."""
    lines = bench_tcl(tmp_path, """
        proc count {name load s label} { llength [bench::strikes $name $load $s $label] }
        foreach part {main vdd} {
            set bench::PART $part
            set n [lmap {l s label} {fo0 0 1v8 fo0 0 0v5 fo4 1 1v8 fo4 1 0v5} {count dlhr $l $s $label}]
            set e [lmap {l label} {fo0 1v8 fo0 0v5 fo4 1v8} {bench::every $l $label}]
            puts "$part $n $e|[bench::supplies 1.8]|[bench::loads]"
        }
        puts [catch {bench::main {all}} m]|$m
        puts [catch {bench::main {main vdd}} m]|$m
    """)
    # 15 nodes at both D levels is 30 strikes (90 words); the storage nodes are 5 (15 words)
    assert lines[0] == "main 15 90 15 15 0 1 0|1v8 1.8 0v5 0.5|fo0 fo4 fo4st"
    assert lines[1] == "vdd 90 15 15 15 1 0 0|1v8 1.8|fo0"
    assert lines[2].startswith("1|usage: tclsh benches/qcrit.tcl [main|vdd]") and "'all'" in lines[2]
    assert lines[3].startswith("1|usage:") and "'main vdd'" in lines[3]


@pytest.mark.parametrize("low, high", [("dlhr_dn_v1_deq", "dlhr_gn_v0"), ("dlhr_gn_v0", "dlhr_dn_v1_deq")])
def test_margin_all_takes_the_least_over_every_strike(tmp_path, low, high):
    """Every strike of dlhr_1 at fo0 held 200 fC but two; the least of those two, whichever it is
    and whatever the order, sets margin_all; margin (storage nodes, D opposite) does not see it."""
    lines = bench_tcl(tmp_path, f"""
        set bench::PART vdd
        set results {{}}
        foreach name {{dlhr dlxtp}} {{
            foreach s {{0 1}} {{
                foreach {{node deq dir}} [bench::strikes $name fo0 $s 1v8] {{
                    dict set results [qc::key $name $node $s $deq $dir 1v8 fo0] {{fc 200.0 at_least 1}}
                }}
            }}
        }}
        dict set results {low}_1v8_fo0 {{fc 20.0 at_least 0}}
        dict set results {high}_1v8_fo0 {{fc 30.0 at_least 0}}
        dict set results dlxtp_a_560_47_v1_1v8_fo0 {{fc 8.0 at_least 0}}
        dict set results dlxtp_a_713_21_v0_1v8_fo0 {{fc 40.0 at_least 0}}
        set plain [bench::entries $results dlxtp 1v8 fo0 nodes]
        foreach part {{all nodes}} {{
            set m [qc::margin [bench::entries $results dlhr 1v8 fo0 $part] $plain]
            puts [join [list [lindex $m 0] [lindex $m 1] [lindex $m 2 0] [lindex $m 3 0]] |]
            set m [qc::margin [lreverse [bench::entries $results dlhr 1v8 fo0 $part]] [lreverse $plain]]
            puts [join [list [lindex $m 0] [lindex $m 1] [lindex $m 2 0] [lindex $m 3 0]] |]
        }}
        puts [llength [bench::entries $results dlhr 1v8 fo0 all]]
        bench::figures margin_all_1v8_fo0 [qc::margin [bench::entries $results dlhr 1v8 fo0 all] $plain]
    """)
    for line in lines[:2]:
        value, lower, least, greatest = line.split("|")
        assert float(value) == pytest.approx(20.0 / 40.0)
        assert (lower, least, greatest) == ("0", low, "dlxtp_a_713_21_v0")
    for line in lines[2:4]:
        value, lower, least, greatest = line.split("|")
        assert float(value) == pytest.approx(200.0 / 40.0) and lower == "1"
    assert int(lines[4]) == 60
    printed = "\n".join(lines[5:])
    assert "margin_all_1v8_fo0 = 0.5\n" in printed and "margin_all_1v8_fo0_least_fc = 20\n" in printed
    assert "margin_all_1v8_fo0_greatest_fc = 40\n" in printed and "margin_all_1v8_fo0_lower_bound = 0\n" in printed
    said = "D equal to the stored value" if low.endswith("_deq") else "D opposite the stored value"
    assert f"# margin_all_1v8_fo0: least {low} ({said})" in printed


def test_nodes_are_found_in_the_netlist_or_stop(tmp_path):
    stubs = CASES / "stubcells.spice"
    lines = tcl(tmp_path, f"""
        puts [qc::check_nodes {{{stubs}}} sky130_fd_sc_hd__dlxtp_1 {{a_560_47 a_713_21}}]
        puts [qc::check_nodes {{{stubs}}} ixsafe__dlhr_1 {{x1 cp2 CN2 gn}}]
        puts [catch {{qc::check_nodes {{{stubs}}} ixsafe__dlhr_1 {{x1 dc}}}} message]|$message
        puts [catch {{qc::check_nodes {{{stubs}}} sky130_fd_sc_hd__inv_1 {{x1}}}} message]|$message
        puts [catch {{qc::check_nodes {{{stubs}}} nokit_latch {{x1}}}} message]|$message
        puts [qc::probe a_560_47 [qc::check_nodes {{{stubs}}} sky130_fd_sc_hd__dlxtp_1 {{a_560_47}}]]|[qc::probe q]|[qc::probe x1]
    """)
    # the '#' of an unlabelled net is kept: ngspice would make xdut.a_560_47 a new, open net
    assert lines[0] == "a_560_47 a_560_47# a_713_21 a_713_21#"
    assert lines[1] == "x1 x1 cp2 cp2 CN2 CN2 gn gn"
    assert lines[2].startswith("1|") and "has no net dc" in lines[2]
    assert lines[3].startswith("1|") and "has no net x1" in lines[3]
    assert lines[4].startswith("1|") and "no complete subcircuit nokit_latch" in lines[4]
    assert lines[5] == "xdut.a_560_47#|q|xdut.x1"


def test_the_bench_stops_on_a_node_missing_from_the_netlist(tmp_path):
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt_025C_1v80", "SIGNOFF_VDD": "1.8",
           "SIGNOFF_NETLIST": str(CASES / "stubcells.spice"), "SIGNOFF_HEADER": str(CASES / "level1.spice")}
    run = subprocess.run(["tclsh", str(BENCH)], capture_output=True, text=True, timeout=60, cwd=ROOT, env=env)
    assert run.returncode == 1
    assert "ixsafe__dlhr_1" in run.stderr and "has no net t" in run.stderr
    assert "_fc =" not in run.stdout and not (tmp_path / "runs.csv").exists()
