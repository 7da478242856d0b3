"""Tests of char/measure.tcl, the characteriser's pure procedures, run with tclsh.

The bisection stops at its step count and checks its ends; each bound that the characteriser
enforces (constraint pass tests, sane ranges) fails just past it and passes just inside; the worst
of unequal values is picked in every order; input ramps have the stated 20-80% time.
tclsh missing makes the tests fail, not skip.
"""

from pathlib import Path

import pytest

from tclrun import run_tcl

ROOT = Path(__file__).resolve().parent.parent
MEASURE = ROOT / "char" / "measure.tcl"


def tcl(tmp_path, body):
    """Runs body after sourcing char/measure.tcl; returns tclsh's stdout lines."""
    return run_tcl(tmp_path, [MEASURE], body, ROOT).split("\n")


def test_bisection_stops_at_its_step_count(tmp_path):
    # A cell that passes from 0.3137 up; the bracket is [1, -1] (pass end first).
    lines = tcl(tmp_path, """
        set calls 0
        proc passes {x} { incr ::calls; return [expr {$x >= 0.3137}] }
        lassign [ch::bisect 1.0 -1.0 $ch::STEPS passes] pass fail
        puts "$calls $pass $fail $ch::STEPS"
    """)
    calls, passing, failing, steps = lines[0].split()
    assert int(steps) == 8
    assert int(calls) == 2 + 8  # both ends, then one trial a step
    passing, failing = float(passing), float(failing)
    assert failing < 0.3137 <= passing
    assert passing - failing == pytest.approx(2.0 / 2 ** 8)


@pytest.mark.parametrize("tried, calls", [(0, 2 + 8), (1, 8)])
def test_bisection_after_its_ends_were_tried(tmp_path, tried, calls):
    """With tried 1 (ch::widen has just run both ends) the bisection makes its steps only, and ends
    on the same bracket as with both ends run again."""
    lines = tcl(tmp_path, f"""
        set calls 0
        proc passes {{x}} {{ incr ::calls; return [expr {{$x >= 0.3137}}] }}
        lassign [ch::bisect 1.0 -1.0 $ch::STEPS passes {tried}] pass fail
        puts "$calls $pass $fail"
        puts [catch {{ch::bisect 1.0 -1.0 $ch::STEPS passes yes}} message]|$message
    """)
    got, passing, failing = lines[0].split()
    assert int(got) == calls
    assert float(failing) < 0.3137 <= float(passing)
    assert float(passing) - float(failing) == pytest.approx(2.0 / 2 ** 8)
    assert lines[1] == "1|bisection: tried is 0 or 1, not 'yes'"


def test_bisection_with_other_step_counts(tmp_path):
    lines = tcl(tmp_path, """
        foreach steps {0 1 3} {
            set ::calls 0
            proc passes {x} { incr ::calls; return [expr {$x <= 0.7}] }
            lassign [ch::bisect -1.0 3.0 $steps passes] pass fail
            puts "$steps $::calls $pass $fail"
        }
    """)
    for line in lines[:3]:
        steps, calls, passing, failing = line.split()
        assert int(calls) == 2 + int(steps)
        assert float(passing) <= 0.7 < float(failing)
        assert float(failing) - float(passing) == pytest.approx(4.0 / 2 ** int(steps))


def test_bisection_refuses_ends_that_do_not_bracket(tmp_path):
    lines = tcl(tmp_path, """
        proc passes {x} { return [expr {$x >= 0.5}] }
        puts [catch {ch::bisect 0.4 -1.0 8 passes} message]|$message
        puts [catch {ch::bisect 1.0 0.6 8 passes} message]|$message
    """)
    assert lines[0].startswith("1|") and "should pass fails" in lines[0]
    assert lines[1].startswith("1|") and "should fail passes" in lines[1]


@pytest.mark.parametrize("values", ["1.5 3.25 2.0", "3.25 1.5 2.0", "2.0 1.5 3.25", "2.0 3.25 1.5",
                                    "-4e-10 -1e-10", "-1e-10 -4e-10"])
def test_worst_is_the_largest_in_any_order(tmp_path, values):
    lines = tcl(tmp_path, f"puts [ch::worst {{{values}}}]")
    assert float(lines[0]) == max(float(word) for word in values.split())


def test_worst_refuses_nothing_and_non_numbers(tmp_path):
    lines = tcl(tmp_path, """
        foreach values {{} {1.0 nan} {inf 2.0} {1.0 abc}} {
            puts [catch {ch::worst $values} message]|$message
        }
    """)
    assert all(line.startswith("1|") for line in lines[:4]), lines


def test_constraint_pass_tests_just_inside_and_just_past(tmp_path):
    # Push-out 10% of 300 ps; glitch and end within 10% of a 1.8 V swing.
    lines = tcl(tmp_path, """
        puts [ch::in_time 329.9e-12 300e-12]
        puts [ch::in_time 330.1e-12 300e-12]
        puts [ch::held 0.1799 0 1.8]
        puts [ch::held 0.1801 0 1.8]
        puts [ch::held 1.6201 1 1.8]
        puts [ch::held 1.6199 1 1.8]
        puts [ch::ends_right 1.6201 1 1.8]
        puts [ch::ends_right 1.6199 1 1.8]
        puts [ch::ends_right 0.1799 0 1.8]
        puts [ch::ends_right 0.1801 0 1.8]
    """)
    assert lines[:10] == ["1", "0", "1", "0", "1", "0", "1", "0", "1", "0"]


def test_sane_ranges_just_inside_and_just_past(tmp_path):
    lines = tcl(tmp_path, """
        foreach {kind range} $ch::RANGE {
            lassign $range low high
            foreach value [list [expr {$low + abs($low) * 1e-6}] [expr {$high - abs($high) * 1e-6}] \\
                                [expr {$low - abs($low) * 1e-6 - 1e-30}] [expr {$high + abs($high) * 1e-6 + 1e-30}]] {
                puts "$kind [catch {ch::sane $kind $value {job x}} message] $message"
            }
        }
        foreach value {nan inf -inf {} 1.0e-9x} {
            puts "delay [catch {ch::sane delay $value {job x}} message] $message"
        }
    """)
    rows = [line.split(" ", 2) for line in lines if line]
    kinds = {row[0] for row in rows}
    assert {"delay", "slew", "energy", "capacitance", "leakage", "constraint", "pulse"} <= kinds
    for kind in kinds - {"delay"}:
        inside_low, inside_high, past_low, past_high = [row for row in rows if row[0] == kind]
        assert inside_low[1] == inside_high[1] == "0", (inside_low, inside_high)
        assert past_low[1] == past_high[1] == "1", (past_low, past_high)
        assert "job x" in past_low[2] and "outside its sane range" in past_high[2]
    delay = [row for row in rows if row[0] == "delay"]
    assert [row[1] for row in delay[:4]] == ["0", "0", "1", "1"]
    assert all(row[1] == "1" and "not a number" in row[2] for row in delay[4:]), delay[4:]


def test_ramp_has_the_stated_slew_and_overlapping_ramps_add(tmp_path):
    lines = tcl(tmp_path, """
        puts [ch::pwl 0 1.8 {{1e-9 0.6e-9}}]
        puts [ch::pwl 1 1.8 {{2e-9 0.06e-9} {1e-9 0.06e-9}}]
        puts [ch::pwl 0 1.0 {{1e-9 0.6e-9} {1.25e-9 0.6e-9}}]
        puts [catch {ch::pwl 0 1.8 {{0.1e-9 0.6e-9}}} message]|$message
    """)
    one = [float(word) for word in lines[0].split()]
    assert one == pytest.approx([0, 0, 0.5e-9, 0, 1.5e-9, 1.8])  # 20-80% takes 0.6 ns of the 1 ns ramp
    two = [float(word) for word in lines[1].split()]
    assert two == pytest.approx([0, 1.8, 0.95e-9, 1.8, 1.05e-9, 0, 1.95e-9, 0, 2.05e-9, 1.8])  # in time order
    pulse = dict(zip(*[iter(float(word) for word in lines[2].split())] * 2))
    # A rise at 1 ns and a fall 0.25 ns later, each 1 ns long: the pulse peaks at 0.25 of the swing.
    assert max(pulse.values()) == pytest.approx(0.25)
    assert pulse[0.75e-9] == pytest.approx(0.25) and pulse[1.75e-9] == pytest.approx(0.0)
    assert lines[3].startswith("1|") and "before time 0" in lines[3]


def test_energy_and_charge_arithmetic(tmp_path):
    # A sense integrator (1 F, 1 Ohm) going from -1e-15 to -2.01e-13 V over 2 ns has integrated
    # -2e-13 As plus its shunt's -1.01e-13 * 2e-9; with -1e-6 A standing at the end, the source
    # delivered 2e-13 + 1.01e-13 * 2e-9 - 2e-15 C beyond its standing current.
    lines = tcl(tmp_path, """
        puts [ch::charge -1e-15 -2.01e-13 -1e-6 1e-9 3e-9]
        puts [ch::delivered 1.8 -1e-15 -2.01e-13 -1e-6 1e-9 3e-9]
        puts [ch::internal 3.6e-13 1e-13 1.8]
        puts [ch::capacitance 0 3.6e-15 0 0 1e-9 1.8]
    """)
    charge = 2e-13 + 1.01e-13 * 2e-9 - 2e-15
    assert float(lines[0]) == pytest.approx(charge, rel=1e-9)
    assert float(lines[1]) == pytest.approx(1.8 * charge, rel=1e-9)
    assert float(lines[2]) == pytest.approx(3.6e-13 - 0.5 * 1e-13 * 1.8 ** 2, rel=1e-9)
    assert float(lines[3]) == pytest.approx(2e-15, rel=1e-9)


# ---- ch::widen: the reach of a setup or hold bracket ---------------------------------------------

def test_widen_keeps_a_reach_that_brackets(tmp_path):
    lines = tcl(tmp_path, """
        set calls {}
        proc race {gap room} { lappend ::calls "$gap $room"; return [expr {$gap >= 0.1}] }
        puts [ch::widen 0.3 3 race]|[join $calls ,]
    """)
    assert lines[0] == "0.3|0.3 0.3,-0.3 0.3"


def test_widen_doubles_until_the_positive_end_passes(tmp_path):
    # passes only from 0.7 up: 0.3 and 0.6 fail at their positive ends, 1.2 brackets
    lines = tcl(tmp_path, """
        proc race {gap room} { return [expr {$gap >= 0.7}] }
        puts [ch::widen 0.3 3 race]
    """)
    assert float(lines[0]) == pytest.approx(1.2)


def test_widen_stops_at_its_count_and_fails(tmp_path):
    # passes from 2.5 up: 0.3, 0.6, 1.2, 2.4 (three doublings) all fail; a fourth is not tried
    lines = tcl(tmp_path, """
        set calls 0
        proc race {gap room} { incr ::calls; return [expr {$gap >= 2.5}] }
        puts [catch {ch::widen 0.3 3 race} message]|$message|$calls
    """)
    code, message, calls = lines[0].split("|")
    assert code == "1" and "no reach up to 2.4" in message and calls == "4"


def test_widen_refuses_a_negative_end_that_passes_and_a_bad_reach(tmp_path):
    lines = tcl(tmp_path, """
        proc always {gap room} { return 1 }
        puts [catch {ch::widen 0.3 2 always} message]|$message
        puts [catch {ch::widen 0 2 always} message]|$message
        puts [catch {ch::widen -0.3 2 always} message]|$message
    """)
    assert lines[0].startswith("1|") and "fails at its negative end" in lines[0]
    assert lines[1].startswith("1|") and lines[2].startswith("1|")
