"""Tests of benches/kit_procs.tcl and benches/kit.tcl (the kit comparison bench), without signoff.

Cases in tests/cases/kit/ (written for these tests):
- delay_*.out: ngspice 45's output for the measures of one output edge (design m1, step 3, Q
  rising at 1.8 V): a good one, and one whose first edge had the wrong sense, one that did not
  switch, one that did not start low, a failed, a missing, a garbled and a NaN measure;
- small.lib: a small Liberty file whose every table entry says where it stands (and two cells' areas);
- toycells.spice (with toyheader.spice): a latch of ideal switches and a capacitor, whose energy,
  leakage and delays are known from a hand calculation, and one whose output never moves, for tiny ngspice runs;
- toymux.spice (with toyheader.spice): a clock mux of ideal switches, for the kind clkmux: its energy a
  clock cycle, leakage and delays are known from a hand calculation.
tclsh or ngspice missing makes the tests fail, not skip. Every pytest.approx here has abs=0 and its
own rel: the default absolute tolerance (1e-12) would pass any figure in seconds, joules or watts.
"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tclrun import run_tcl

ROOT = Path(__file__).resolve().parent.parent
PROCS = ROOT / "benches" / "kit_procs.tcl"
BENCH = ROOT / "benches" / "kit.tcl"
CASES = ROOT / "tests" / "cases" / "kit"


def tcl(tmp_path, body, sources=(PROCS,)):
    return run_tcl(tmp_path, list(sources), body, tmp_path).split("\n")


def status(line):
    """A line 'STATUS|MESSAGE' from `puts [catch {...} m]|$m`."""
    code, _, message = line.partition("|")
    return code, message


# ---- measures: each output edge paired with its input edge and its own sense ------------------

def test_measures_pair_each_output_edge_with_its_input_edge(tmp_path):
    lines = tcl(tmp_path, """
        set tl [kit::timeline latch 10e-9 50e-12]
        foreach {name text} [kit::measures latch dlhr m1 $tl 1.8] {
            puts "$name|$text"
        }
    """)
    measures = dict(line.split("|", 1) for line in lines if line)
    # every name short enough for ngspice to print it with a space before its "="
    assert all(len(name) < 20 for name in measures)
    edges = {3: ("gate", "RISE", "RISE"), 8: ("gate", "RISE", "FALL"), 13: ("d", "RISE", "RISE"), 14: ("d", "FALL", "FALL")}
    for k, (pin, trig, targ) in edges.items():
        wanted = measures[f"m1_d{k}_m"]
        first = measures[f"m1_d{k}_x"]
        assert f"TRIG v({pin}) VAL=0.9 {trig}=1" in wanted and f"TARG v(q_dlhr) VAL=0.9 {targ}=1" in wanted
        assert f"TRIG v({pin}) VAL=0.9 {trig}=1" in first and "TARG v(q_dlhr) VAL=0.9 CROSS=1" in first
        low, high = ("0.36", "1.44") if targ == "RISE" else ("1.44", "0.36")
        assert f"TRIG v(q_dlhr) VAL={low} {targ}=1" in measures[f"m1_d{k}_s"]
        assert f"TARG v(q_dlhr) VAL={high} {targ}=1" in measures[f"m1_d{k}_s"]
    # the other steps hold the output: its least and greatest over the step
    held = sorted(int(re.match(r"m1_h(\d+)_min", n).group(1)) for n in measures if n.endswith("_min"))
    assert held == [1, 2, 4, 5, 6, 7, 9, 10, 11, 12]
    assert sorted(int(n[4:]) for n in measures if re.fullmatch(r"m1_b\d+", n)) == list(range(1, 16))


def test_timeline_and_sources(tmp_path):
    lines = tcl(tmp_path, """
        set tl [kit::timeline latch 10e-9 60e-12]
        puts "[lrange [dict get $tl t50] 0 2] | [lrange [dict get $tl from] 0 1] | [dict get $tl end] | [dict get $tl ramp]"
        set src [kit::sources latch $tl 1.8 60e-12]
        foreach pin {D GATE} {
            puts "$pin [dict get $src $pin]"
        }
        puts [catch {kit::timeline latch 150e-12 60e-12} m]|$m
    """)
    t50, start, end, ramp = [part.split() for part in lines[0].split("|")]
    assert [float(t) for t in t50] == pytest.approx([10e-9, 20e-9, 30e-9], rel=1e-6, abs=0)
    assert float(ramp[0]) == pytest.approx(100e-12, rel=1e-6, abs=0)          # 0-100% of a 60 ps 20-80% ramp
    assert [float(t) for t in start] == pytest.approx([10e-9 - 50e-12, 20e-9 - 50e-12], rel=1e-6, abs=0)
    assert float(end[0]) == pytest.approx(150e-9 - 50e-12, rel=1e-6, abs=0)   # 14 steps, then the run's end
    levels = {}
    for line in lines[1:3]:
        pin, *points = line.split()
        values = [float(v) for v in points[1::2]]
        times = [float(t) for t in points[0::2]]
        assert times == sorted(times)
        levels[pin] = [v for v in values]
    # D starts low; GATE starts high and first falls (step 1)
    assert levels["D"][0] == 0.0 and levels["GATE"][0] == 1.8 and levels["GATE"][2] == 0.0
    # D: up (step 2), down (7), up (13), down (14); GATE: 10 edges
    assert len(levels["D"]) == 1 + 2 * 4 and len(levels["GATE"]) == 1 + 2 * 10
    assert status(lines[3])[0] == "1" and "too short" in lines[3]


def test_a_kind_must_name_the_delay_of_every_edge_and_no_other(tmp_path):
    lines = tcl(tmp_path, """
        set tl [kit::timeline latch 10e-9 50e-12]
        set spec [kit::kind latch]
        dict set kit::KINDS nodelay [dict replace $spec steps [lreplace [dict get $spec steps] 2 2 {in GATE to 1 q 1}]]
        dict set kit::KINDS nohold [dict replace $spec steps [lreplace [dict get $spec steps] 3 3 {in GATE to 0 q 1 delay x}]]
        puts [catch {kit::measures nodelay dlhr m1 $tl 1.8} m]|$m
        puts [catch {kit::measures nohold dlhr m1 $tl 1.8} m]|$m
        puts [catch {kit::kind nokit} m]|$m
    """)
    assert status(lines[0])[0] == "1" and "switches the output but names no delay" in lines[0]
    assert status(lines[1])[0] == "1" and "names the delay x but holds the output" in lines[1]
    assert status(lines[2])[0] == "1" and "no kind of cell 'nokit'" in lines[2]


# ---- reading one edge from ngspice's output ---------------------------------------------------

def read_delay(tmp_path, case, q=1):
    return tcl(tmp_path, f"""
        set stream [open {{{CASES / case}}}]
        set text [read $stream]
        close $stream
        if {{[catch {{kit::delay [spice::measures job $text {{m1_d3_x m1_d3_m m1_d3_s m1_d3_b m1_d3_e}}] m1 3 {q} 1.8}} d]}} {{
            puts "error|$d"
        }} else {{
            puts "ok|[dict get $d delay]|[dict get $d slew]"
        }}
    """)[0]


def test_a_good_edge_reads_as_its_delay_and_slew(tmp_path):
    state, delay, slew = read_delay(tmp_path, "delay_good.out").split("|")
    assert state == "ok"
    assert float(delay) == pytest.approx(448.5219e-12, rel=1e-6, abs=0) and float(slew) == pytest.approx(173.0563e-12, rel=1e-6, abs=0)


@pytest.mark.parametrize("case, says", [
    ("delay_wrong_edge.out", "first edge was the wrong one"),
    ("delay_not_switched.out", "did not switch"),
    ("delay_not_low_before.out", "not at the other rail"),
    ("delay_failed.out", "measure m1_d3_m failed"),
    ("delay_missing.out", "no value for measure m1_d3_s"),
    ("delay_garbled.out", "m1_d3_s as 1.73O563e-10, not a number"),
    ("delay_nan.out", "m1_d3_s as nan, not a number"),
])
def test_a_bad_edge_stops(tmp_path, case, says):
    line = read_delay(tmp_path, case)
    assert line.startswith("error|"), line
    assert says in line


def test_an_edge_read_for_the_other_sense_stops(tmp_path):
    """The good rising edge judged as a falling one: it started low, so it is refused."""
    line = read_delay(tmp_path, "delay_good.out", q=0)
    assert line.startswith("error|") and "not at the other rail" in line


@pytest.mark.parametrize("before, after, ok", [
    (1.621, 0.179, True),    # each just within 10% of the swing of its rail
    (1.619, 0.0, False),     # just past it before the edge
    (1.8, 0.181, False),     # just past it after
])
def test_falling_edge_bands(tmp_path, before, after, ok):
    line = tcl(tmp_path, f"""
        set v {{m1_d8_x 3e-10 m1_d8_m 3e-10 m1_d8_s 5e-11 m1_d8_b {before} m1_d8_e {after}}}
        puts [catch {{kit::delay $v m1 8 0 1.8}} m]|$m
    """)[0]
    assert (status(line)[0] == "0") == ok, line


@pytest.mark.parametrize("low, high, q, ok", [
    (1.621, 1.8, 1, True), (1.619, 1.8, 1, False), (0.0, 0.179, 0, True), (0.0, 0.181, 0, False),
])
def test_a_held_output_stays_in_its_band(tmp_path, low, high, q, ok):
    line = tcl(tmp_path, f"puts [catch {{kit::held {{m1_h2_min {low} m1_h2_max {high}}} m1 2 {q} 1.8}} m]|$m")[0]
    assert (status(line)[0] == "0") == ok, line
    if not ok:
        assert f"should hold {q}" in line


@pytest.mark.parametrize("one, two, ok", [
    ("-1.00e-11", "-1.05e-11", True),     # 4.8% apart
    ("-1.00e-11", "-1.06e-11", False),    # 5.7% apart: not settled
    ("-1.06e-11", "-1.00e-11", False),
    ("-1.0e-14", "-5.9e-14", True),       # within 0.05 pA
    ("-1.0e-14", "-6.1e-14", False),
])
def test_standing_current_must_have_settled(tmp_path, one, two, ok):
    line = tcl(tmp_path, f"puts [catch {{kit::standing {{p_i1 {one} p_i2 {two}}} p}} m]|$m")[0]
    assert (status(line)[0] == "0") == ok, line


def test_leakage_checks_the_held_level_and_the_sign(tmp_path):
    lines = tcl(tmp_path, """
        puts [catch {kit::leakage {m1_l2_i1 -1e-11 m1_l2_i2 -1e-11 m1_l2_q 1.79} m1 2 1 1.8} m]|$m
        puts [catch {kit::leakage {m1_l2_i1 -1e-11 m1_l2_i2 -1e-11 m1_l2_q 0.3} m1 2 1 1.8} m]|$m
        puts [catch {kit::leakage {m1_l1_i1 1e-11 m1_l1_i2 1e-11 m1_l1_q 0.0} m1 1 0 1.8} m]|$m
    """)
    assert status(lines[0])[0] == "0" and float(status(lines[0])[1]) == pytest.approx(1.8e-11, rel=1e-6, abs=0)
    assert status(lines[1])[0] == "1" and "should hold 1" in lines[1]
    assert status(lines[2])[0] == "1" and "takes in" in lines[2]


# ---- picks and ratios ------------------------------------------------------------------------

@pytest.mark.parametrize("a, b, value, which", [
    ("3.0", "5.5", 5.5, "1"), ("5.5", "3.0", 5.5, "0"), ("-2e-15", "1e-16", 1e-16, "1"), ("4", "4", 4.0, "0"),
])
def test_greater_in_both_orders(tmp_path, a, b, value, which):
    got = tcl(tmp_path, f"puts [kit::greater {a} {b}]")[0].split()
    assert float(got[0]) == value and got[1] == which


def test_greater_and_ratio_refuse_bad_values(tmp_path):
    lines = tcl(tmp_path, """
        puts [catch {kit::greater 3.0 nan} m]|$m
        puts [catch {kit::ratio 1.0 0 x} m]|$m
        puts [catch {kit::ratio -1.0 2.0 x} m]|$m
        puts [kit::ratio 3.0 4.0 x]
    """)
    assert status(lines[0])[0] == "1" and "not a number" in lines[0]
    assert status(lines[1])[0] == "1" and status(lines[2])[0] == "1"
    assert float(lines[3]) == 0.75


# ---- the kit's Liberty ------------------------------------------------------------------------

def lib(tmp_path, body):
    return tcl(tmp_path, f"set L {{{CASES / 'small.lib'}}}\n{body}")


def test_liberty_table_reader_picks_the_right_point(tmp_path):
    lines = lib(tmp_path, """
        set c [kit::lib_cell $L toy_latch]
        set t [kit::lib_table $c Q GATE cell_rise]
        puts "[kit::lib_point $t 0.05 0.009] [kit::lib_point $t 0.2 0.001] [kit::lib_point $t 0.01 0.009]"
        puts "[kit::lib_point [kit::lib_table $c Q GATE cell_fall] 0.05 0.001] [kit::lib_point [kit::lib_table $c Q D cell_rise] 0.2 0.009]"
        puts [kit::lib_point [kit::lib_table [kit::lib_cell $L toy_latch_2] Q GATE cell_rise] 0.05 0.009]
        puts "[kit::lib_index $t index_1 3] [kit::lib_index $t index_2 2]"
        puts [kit::lib_units $L]
        puts "[kit::lib_leakage $c {!D&!GATE&!Q}] [kit::lib_leakage $c {D & !GATE & Q}]"
    """)
    assert lines[0] == "1.22 1.31 1.12"     # row: index_1 point, column: index_2 point
    assert lines[1] == "2.21 3.32"
    assert lines[2] == "9.22"               # toy_latch_2 is its own cell, not toy_latch
    assert lines[3] == "0.2 0.009"
    assert lines[4] == "time 1e-9 cap 1e-12 power 1e-9"
    assert lines[5] == "0.0071 0.0084"


def test_liberty_reader_refuses_what_it_cannot_read_exactly(tmp_path):
    lines = lib(tmp_path, f"""
        set c [kit::lib_cell $L toy_latch]
        set t [kit::lib_table $c Q GATE cell_rise]
        puts [catch {{kit::lib_point $t 0.03 0.009}} m]|$m
        puts [catch {{kit::lib_point $t 0.05 0.0090008}} m]|$m
        puts [catch {{kit::lib_point $t 0.05 0.0090011}} m]|$m
        puts [catch {{kit::lib_table $c Q D cell_fall}} m]|$m
        puts [catch {{kit::lib_table $c Q CLK cell_rise}} m]|$m
        puts [catch {{kit::lib_table [kit::lib_cell $L toy_double] Q GATE cell_rise}} m]|$m
        puts [catch {{kit::lib_cell $L nokit_latch}} m]|$m
        puts [catch {{kit::lib_cell {tmp_path / 'none.lib'} toy_latch}} m]|$m
        puts [catch {{kit::lib_leakage $c {{D&GATE&Q}}}} m]|$m
        puts [catch {{kit::lib_index $t index_1 4}} m]|$m
    """)
    assert status(lines[0])[0] == "1" and "not a point of the table's index_1" in lines[0]
    assert status(lines[1]) == ("0", "1.22")           # within 1e-4 of the index point
    assert status(lines[2])[0] == "1" and "index_2" in lines[2]
    assert status(lines[3])[0] == "1" and "5 values for 3 by 2" in lines[3]
    assert status(lines[4])[0] == "1" and "0 timing groups related to CLK" in lines[4]
    assert status(lines[5])[0] == "1" and "2 timing groups related to GATE" in lines[5]
    assert status(lines[6])[0] == "1" and "has no cell nokit_latch" in lines[6]
    assert status(lines[7])[0] == "1" and "there is no Liberty file" in lines[7]
    assert status(lines[8])[0] == "1" and "0 leakage_power groups" in lines[8]
    assert status(lines[9])[0] == "1" and "no point 4" in lines[9]


def test_the_bench_takes_its_slew_and_table_load_from_the_grid(tmp_path):
    lines = tcl(tmp_path, f"""
        set comparison {{kind latch grid {{cell toy_latch pin Q related GATE table cell_rise slew 2}}
            designs {{a {{lines {{}} load {{table 2}}}} b {{lines {{}} load {{inv x 4}}}}}}}}
        lassign [bench::grid $comparison {{{CASES / 'small.lib'}}}] slew c
        puts "$slew [dict get $c designs a load] | [dict get $c designs b load]"
        puts "[bench::unit gate_q_fall_slew] [bench::unit leakage_q0] [bench::unit write_energy_with_d]"
    """, sources=(BENCH,))
    slew, load = lines[0].split(" ", 1)
    assert float(slew) == pytest.approx(5e-11, rel=1e-6, abs=0) and load == "cap 9e-15 | inv x 4"
    assert lines[1] == "gate_q_fall_slew_ps 1e12 leakage_q0_pw 1e12 write_energy_with_d_fj 1e15"


# ---- a tiny ngspice run: energy, leakage and delay against a hand calculation -----------------

TOY = """
    set comparison {kind latch designs {
        rise {lines {"x%N% %D% %GATE% 0 0 %VPWR% %VPWR% %OUT% toy_latch"} load {cap 5e-15}}
        fall {lines {"x%N% %D% %GATE% 0 0 %VPWR% %VPWR% %OUT% toy_latch" "cu%N% %OUT% %VPWR% 20f"
                     "gd%N% %VPWR% 0 %D% 0 1n"} load {cap 5e-15}}
        leaky0 {lines {"x%N% %D% %GATE% 0 0 %VPWR% %VPWR% %OUT% toy_latch" "rd%N% %VPWR% %D% 1g"} load {cap 5e-15}}
        CELL
    }}
    set vdd 1.8
    set slew 50e-12
    set tl [kit::timeline latch 10e-9 $slew]
    set deck [kit::deck toy {HEADER} {NETLIST} $comparison $vdd [kit::sources latch $tl $vdd $slew]]
    set session [spice::start toy [file join [pwd] session] $deck]
    lassign [kit::run_lines $comparison $tl $vdd] lines names
    set values [spice::run $session $lines $names]
    set holds {}
    set j 0
    dict for {figure state} [dict get [kit::kind latch] hold] {
        lassign [kit::hold_lines $comparison [incr j] $state $vdd $slew] lines names
        set holds [dict merge $holds [spice::run $session $lines $names]]
    }
    spice::stop $session
"""


def toy(tmp_path, body, cell=""):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    setup = TOY.replace("HEADER", str(CASES / "toyheader.spice")).replace("NETLIST", str(CASES / "toycells.spice"))
    return tcl(tmp_path, setup.replace("CELL", cell) + body)


def test_toy_energy_leakage_and_delay_against_a_hand_calculation(tmp_path):
    lines = toy(tmp_path, """
        dict for {name p} [kit::prefixes $comparison] {
            puts "$name [kit::figures latch $p $values $holds $tl $vdd]"
        }
    """)
    got = {}
    for line in lines:
        if line:
            name, *words = line.split()
            got[name] = {k: float(v) for k, v in zip(words[::2], words[1::2])}
    vdd = 1.8
    rise, fall, leaky0 = got["rise"], got["fall"], got["leaky0"]
    # a write of 1 takes (10 fF + 5 fF) vdd^2 from VPWR, a write of 0 none (the capacitor to ground
    # discharges to ground); rleak's vdd^2 / 1 GOhm is taken off exactly
    assert rise["write_rise"] == pytest.approx(15e-15 * vdd ** 2, rel=5e-3, abs=0)
    assert abs(rise["write_fall"]) < 1e-17 and abs(rise["gate_pulse_energy"]) < 1e-17
    assert rise["write_energy"] == rise["write_rise"]
    assert rise["leakage_q0"] == pytest.approx(vdd ** 2 / 1e9, rel=5e-3, abs=0)
    assert rise["leakage_q1"] == pytest.approx(vdd ** 2 / 1e9, rel=5e-3, abs=0)
    # Q through two 5 kOhm switches into 15 fF: 50% at tau ln 2, 20%-80% in tau ln 4
    tau = 10e3 * 15e-15
    for edge in ("gate_q_rise", "gate_q_fall", "d_q_rise", "d_q_fall"):
        assert rise[edge] == pytest.approx(tau * math.log(2), rel=0.02, abs=0)
        assert rise[edge + "_slew"] == pytest.approx(tau * math.log(4), rel=0.02, abs=0)
    # 20 fF from Q to VPWR: a write of 0 takes 20 fF vdd^2 more than nothing, a write of 1 still
    # the 15 fF to ground: the greater is now the fall; the 1 nS from VPWR (D high) doubles leakage_q1
    assert fall["write_rise"] == pytest.approx(15e-15 * vdd ** 2, rel=5e-3, abs=0)
    assert fall["write_fall"] == pytest.approx(20e-15 * vdd ** 2, rel=5e-3, abs=0)
    assert fall["write_energy"] == fall["write_fall"]
    assert fall["leakage_q1"] == pytest.approx(2 * vdd ** 2 / 1e9, rel=5e-3, abs=0)
    assert fall["leakage"] == fall["leakage_q1"] > fall["leakage_q0"]
    # 1 GOhm from VPWR to D (D low in the Q = 0 hold): leakage_q0 is the greater
    assert leaky0["leakage_q0"] == pytest.approx(2 * vdd ** 2 / 1e9, rel=5e-3, abs=0)
    assert leaky0["leakage"] == leaky0["leakage_q0"] > leaky0["leakage_q1"]


def test_toy_run_with_a_measure_missing_or_garbled_stops(tmp_path):
    lines = toy(tmp_path, """
        set p [dict get [kit::prefixes $comparison] rise]
        puts [catch {kit::figures latch $p [dict remove $values ${p}_b5] $holds $tl $vdd} m]|$m
        puts [catch {kit::figures latch $p [dict replace $values ${p}_d8_s 1.2.3] $holds $tl $vdd} m]|$m
        puts [catch {kit::figures latch $p $values [dict remove $holds ${p}_l2_i2] $tl $vdd} m]|$m
    """)
    assert status(lines[0])[0] == "1" and "no value for measure m1_b5" in lines[0]
    assert status(lines[1])[0] == "1" and "'1.2.3', not a number" in lines[1]
    assert status(lines[2])[0] == "1" and "no value for measure m1_l2_i2" in lines[2]


def test_toy_output_that_never_switches_stops(tmp_path):
    with pytest.raises(AssertionError) as failed:
        toy(tmp_path, "", cell='stuck {lines {"x%N% %D% %GATE% 0 0 %VPWR% %VPWR% %OUT% toy_stuck"} load {cap 5e-15}}')
    assert "ngspice measure m4_d3_x failed" in str(failed.value)


# ---- the bench as signoff runs it ------------------------------------------------------------

def test_the_bench_without_its_files_exits_loudly(tmp_path):
    base = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt_025C_1v80", "SIGNOFF_VDD": "1.8",
            "SIGNOFF_NETLIST": str(CASES / "toycells.spice"), "PDK_ROOT": str(tmp_path)}
    for env, says in (
        (base | {"SIGNOFF_HEADER": str(tmp_path / "no_header.spice")}, "there is no model header"),
        ({k: v for k, v in base.items() if k != "SIGNOFF_NETLIST"} | {"SIGNOFF_HEADER": str(CASES / "toyheader.spice")},
         "SIGNOFF_NETLIST is not set"),
        (base | {"SIGNOFF_HEADER": str(CASES / "toyheader.spice")}, "holds no subcircuit ixsafe__dlhr_1"),
    ):
        run = subprocess.run(["tclsh", str(BENCH)], capture_output=True, text=True, timeout=60, cwd=ROOT, env=env)
        assert run.returncode == 1
        assert says in run.stderr
        assert " = " not in run.stdout


def test_ports_are_checked(tmp_path):
    lines = tcl(tmp_path, f"""
        puts [catch {{kit::check_ports {{{CASES / 'toycells.spice'}}} toy_latch {{D GATE VGND VNB VPB VPWR Q}}}} m]|$m
        puts [catch {{kit::check_ports {{{CASES / 'toycells.spice'}}} toy_latch {{D GATE VGND VPWR Q}}}} m]|$m
        puts [catch {{kit::check_ports {{{CASES / 'toycells.spice'}}} nokit_latch {{D}}}} m]|$m
    """)
    assert lines[0] == "0|"
    assert status(lines[1])[0] == "1" and "has the ports" in lines[1]
    assert status(lines[2])[0] == "1" and "holds no subcircuit nokit_latch" in lines[2]


# ---- the clock mux (kind clkmux, comparison clkmux) ---------------------------------------------

def clkmux_measures(tmp_path):
    return tcl(tmp_path, """
        set tl [kit::timeline clkmux 10e-9 53.1329e-12]
        set k 0
        foreach step [dict get [kit::kind clkmux] steps] {
            puts "step|[incr k]|$step"
        }
        puts "energy|[dict get [kit::kind clkmux] energy]"
        puts "from|[dict get $tl from]"
        foreach {name text} [kit::measures clkmux kitmux m2 $tl 1.8] {
            puts "$name|$text"
        }
    """)


def test_clkmux_steps_cycles_and_measures(tmp_path):
    lines = clkmux_measures(tmp_path)
    steps = {int(line.split("|")[1]): line.split("|")[2].split() for line in lines if line.startswith("step|")}
    steps = {k: dict(zip(words[::2], words[1::2])) for k, words in steps.items()}
    energy = next(line for line in lines if line.startswith("energy|")).split("|")[1]
    start = [float(t) for t in next(line for line in lines if line.startswith("from|")).split("|")[1].split()]
    measures = dict(line.split("|", 1) for line in lines if line and not line.startswith(("step|", "energy|", "from|")))
    assert len(steps) == 39
    # reset released, S's edge, and each clock's edges in time order, every step an edge of its own
    assert steps[1] == {"in": "RESET_B", "to": "1", "at": "5e-9", "q": "0"}
    assert [(s["in"], s["to"]) for k, s in sorted(steps.items()) if s["in"] in ("S", "RESET_B")] == [("RESET_B", "1"), ("S", "1")]
    at = [float(steps[k]["at"]) for k in sorted(steps)]
    assert at == sorted(at) and min(b - a for a, b in zip(at, at[1:])) == pytest.approx(2.5e-9, rel=1e-9, abs=0)
    assert max(float(s["at"]) for s in steps.values() if s["in"] == "A0") == pytest.approx(115e-9, rel=1e-9, abs=0)
    assert min(float(s["at"]) for s in steps.values() if s["in"] == "A1") == pytest.approx(72.5e-9, rel=1e-9, abs=0)
    # the judged edges: X low through the first A0 cycle, the delays of one A0 and one A1 cycle
    judged = {k: (s["in"], s["to"], s["q"], s.get("delay")) for k, s in steps.items() if "q" in s}
    assert judged == {1: ("RESET_B", "1", "0", None), 2: ("A0", "1", "0", None), 3: ("A0", "0", "0", None),
                      10: ("A0", "1", "1", "a0_x_rise"), 11: ("A0", "0", "0", "a0_x_fall"),
                      37: ("A1", "1", "1", "a1_x_rise"), 38: ("A1", "0", "0", "a1_x_fall")}
    # each energy window is one whole clock cycle, 10 ns, from the rising ramp's start
    assert energy == "a0_cycle_energy {10 11} a1_cycle_energy {37 38}"
    for first, last in ((10, 11), (37, 38)):
        assert start[last] - start[first - 1] == pytest.approx(10e-9, rel=1e-9, abs=0)
    # each delay pairs the clock's edge with X's edge of the same sense; free steps have no measure
    for k, (pin, trig) in {10: ("a0", "RISE"), 11: ("a0", "FALL"), 37: ("a1", "RISE"), 38: ("a1", "FALL")}.items():
        assert f"TRIG v({pin}) VAL=0.9 {trig}=1" in measures[f"m2_d{k}_m"]
        assert f"TARG v(q_kitmux) VAL=0.9 {trig}=1" in measures[f"m2_d{k}_m"]
        assert "TARG v(q_kitmux) VAL=0.9 CROSS=1" in measures[f"m2_d{k}_x"]
    assert sorted(int(re.match(r"m2_h(\d+)_min", n).group(1)) for n in measures if n.endswith("_min")) == [1, 2, 3]
    assert sorted(int(re.match(r"m2_d(\d+)_m", n).group(1)) for n in measures if re.fullmatch(r"m2_d\d+_m", n)) == [10, 11, 37, 38]
    assert sorted(int(n[4:]) for n in measures if re.fullmatch(r"m2_b\d+", n)) == list(range(1, 41))
    assert all(len(name) < 20 for name in measures)


@pytest.mark.parametrize("change, says", [
    ("dict set spec cycles {e A0@60}", "has an edge of S in it, at 62.5 ns"),
    ("dict set spec cycles {e A1@142.5}", "has no end"),
    ("dict set spec judge {A0@52 {q 1}}", "names the edge A0@52, which is none of its edges"),
    ("dict set spec judge {A0 {q 1}}", "names the edge 'A0', not PIN@NS"),
    ("dict set spec edges S {60}", "two edges at 60.0 ns"),
    ("dict set spec end 142.5", "ends at 142.5 ns, not after its last edge"),
    ("dict set spec edges CLK {1}", "edges of CLK, which is no input"),
    ("dict set spec edges A1 {clock 10 72.5}", "not {clock PERIOD FIRST LAST}"),
    ("dict set spec edges A1 {clock 0 72.5 80}", "not {clock PERIOD FIRST LAST}"),
    ("dict set spec judge A0@20 {q 1 delay x}; dict set spec judge A0@25 {delay y}", "names the delay y but no output level"),
])
def test_a_clocked_kind_refuses_what_it_cannot_time(tmp_path, change, says):
    line = tcl(tmp_path, f"""
        set spec [dict get $kit::KINDS clkmux]
        {change}
        dict set kit::KINDS bad $spec
        puts [catch {{kit::measures bad d m1 [kit::timeline bad 10e-9 50e-12] 1.8}} m]|$m
    """)[0]
    assert status(line)[0] == "1" and says in line, line


def test_clkmux_edges_just_past_two_ramps(tmp_path):
    """Edges 2.5 ns apart pass with ramps of 1.2499 ns (0-100%) and fail with 1.2501 ns."""
    lines = tcl(tmp_path, """
        puts [catch {kit::timeline clkmux 10e-9 [expr {0.6 * 1.2499e-9}]} m]|$m
        puts [catch {kit::timeline clkmux 10e-9 [expr {0.6 * 1.2501e-9}]} m]|$m
    """)
    assert status(lines[0])[0] == "0", lines[0]
    assert status(lines[1])[0] == "1" and "2.5e-09 s long, too short for ramps" in lines[1]


def test_clkmux_hold_runs_turn_a_clock_over_and_over(tmp_path):
    lines = tcl(tmp_path, """
        set c {kind clkmux designs {d {lines {} load {cap 1e-15}}}}
        set holds [dict get [kit::kind clkmux] hold]
        lassign [kit::hold_lines $c 2 [dict get $holds leakage_a0_high] 1.8 60e-12] lines names
        puts [join $lines \\n]
        set bad {start {A0 0 A1 0 S 0 RESET_B 0} edges {RESET_B 1 A0 1 A0 1} q 1}
        puts [catch {kit::hold_lines $c 1 $bad 1.8 60e-12} m]|$m
    """)
    a0 = next(line for line in lines if line.startswith("alter @v_a0"))
    values = [float(v) for v in a0.split("[ ")[1].split(" ]")[0].split()[1::2]]
    times = [float(t) for t in a0.split("[ ")[1].split(" ]")[0].split()[0::2]]
    # A0: up at 2 ns, down at 3, up at 4, down at 5, up at 6 (RESET_B's edge at 1 ns)
    assert values == [0.0, 0.0, 1.8, 1.8, 0.0, 0.0, 1.8, 1.8, 0.0, 0.0, 1.8]
    assert (times[1] + times[2]) / 2 == pytest.approx(2e-9, rel=1e-9, abs=0)
    assert (times[9] + times[10]) / 2 == pytest.approx(6e-9, rel=1e-9, abs=0)
    s = next(line for line in lines if line.startswith("alter @v_s["))
    assert [float(v) for v in s.split("[ ")[1].split(" ]")[0].split()[1::2]] == [0.0]
    assert "meas tran m1_l2_q FIND v(q_d) AT=0.001" in lines
    assert status(lines[-2])[0] == "1" and "turns A0 to the level it holds" in lines[-2]


# a tiny ngspice run of the clock mux of ideal switches: energy a cycle and delays against a hand calculation

TOYMUX = """
    set comparison {kind clkmux designs {
        mux {lines {"x%N% %A0% %A1% %S% %RESET_B% %OUT% 0 0 %VPWR% %VPWR% toy_mux"} load {cap 5e-15}}
        heavy {lines {"x%N% %A0% %A1% %S% %RESET_B% %OUT% 0 0 %VPWR% %VPWR% toy_mux"} load {cap 25e-15}}
    }}
    set vdd 1.8
    set slew 50e-12
    set tl [kit::timeline clkmux 10e-9 $slew]
    set deck [kit::deck toymux {HEADER} {NETLIST} $comparison $vdd [kit::sources clkmux $tl $vdd $slew]]
    set session [spice::start toymux [file join [pwd] session] $deck]
    lassign [kit::run_lines $comparison $tl $vdd] lines names
    set values [spice::run $session $lines $names]
    set holds {}
    set j 0
    dict for {figure state} [dict get [kit::kind clkmux] hold] {
        lassign [kit::hold_lines $comparison [incr j] $state $vdd $slew] lines names
        set holds [dict merge $holds [spice::run $session $lines $names]]
    }
    spice::stop $session
"""


def toymux(tmp_path, body):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    setup = TOYMUX.replace("HEADER", str(CASES / "toyheader.spice")).replace("NETLIST", str(CASES / "toymux.spice"))
    return tcl(tmp_path, setup + body)


def test_toy_mux_energy_a_cycle_and_delays_against_a_hand_calculation(tmp_path):
    lines = toymux(tmp_path, """
        dict for {name p} [kit::prefixes $comparison] {
            puts "$name [kit::figures clkmux $p $values $holds $tl $vdd]"
        }
    """)
    got = {}
    for line in lines:
        if line:
            name, *words = line.split()
            got[name] = {k: float(v) for k, v in zip(words[::2], words[1::2])}
    vdd = 1.8
    for name, load in (("mux", 5e-15), ("heavy", 25e-15)):
        figures = got[name]
        c = 10e-15 + load
        # one whole cycle: X's rise takes c vdd^2 from VPWR, its fall none; rleak's vdd^2 / 1 GOhm
        # over the 10 ns is taken off exactly
        for pin in ("a0", "a1"):
            assert figures[f"{pin}_cycle_energy"] == pytest.approx(c * vdd ** 2, rel=5e-3, abs=0)
            assert figures[f"{pin}_x_rise"] == pytest.approx(15e3 * c * math.log(2), rel=0.02, abs=0)
            assert figures[f"{pin}_x_fall"] == pytest.approx(10e3 * c * math.log(2), rel=0.02, abs=0)
            assert figures[f"{pin}_x_rise_slew"] == pytest.approx(15e3 * c * math.log(4), rel=0.02, abs=0)
            assert figures[f"{pin}_x_fall_slew"] == pytest.approx(10e3 * c * math.log(4), rel=0.02, abs=0)
        for state in ("a0_low", "a0_high", "a1_low", "a1_high"):
            assert figures[f"leakage_{state}"] == pytest.approx(vdd ** 2 / 1e9, rel=5e-3, abs=0)
    # the energy is the supply's: 20 fF more load, 20 fF vdd^2 more a cycle
    assert got["heavy"]["a0_cycle_energy"] - got["mux"]["a0_cycle_energy"] == pytest.approx(20e-15 * vdd ** 2, rel=5e-3, abs=0)


def test_toy_mux_measure_missing_garbled_or_of_the_wrong_sense_stops(tmp_path):
    lines = toymux(tmp_path, """
        set p [dict get [kit::prefixes $comparison] mux]
        puts [catch {kit::figures clkmux $p $values $holds $tl $vdd} m]|ok
        puts [catch {kit::figures clkmux $p [dict remove $values ${p}_d37_m] $holds $tl $vdd} m]|$m
        puts [catch {kit::figures clkmux $p [dict remove $values ${p}_b39] $holds $tl $vdd} m]|$m
        puts [catch {kit::figures clkmux $p [dict replace $values ${p}_b10 1.2.3] $holds $tl $vdd} m]|$m
        puts [catch {kit::figures clkmux $p [dict replace $values ${p}_d38_s 1.05e-10x] $holds $tl $vdd} m]|$m
        puts [catch {kit::figures clkmux $p $values [dict remove $holds ${p}_l4_q] $tl $vdd} m]|$m
        # wrong sense: X's first crossing in the step is another than the wanted edge
        set x [expr {[dict get $values ${p}_d10_m] + 2e-10}]
        puts [catch {kit::figures clkmux $p [dict replace $values ${p}_d10_x $x] $holds $tl $vdd} m]|$m
        # wrong sense: X high before A1's rising edge, or still high after its falling one
        puts [catch {kit::figures clkmux $p [dict replace $values ${p}_d37_b 1.7] $holds $tl $vdd} m]|$m
        puts [catch {kit::figures clkmux $p [dict replace $values ${p}_d38_e 1.7] $holds $tl $vdd} m]|$m
        # X high in a step that must hold it low, or low in the high hold run
        puts [catch {kit::figures clkmux $p [dict replace $values ${p}_h2_max 0.5] $holds $tl $vdd} m]|$m
        puts [catch {kit::figures clkmux $p $values [dict replace $holds ${p}_l2_q 0.1] $tl $vdd} m]|$m
    """)
    assert lines[0] == "0|ok"
    assert status(lines[1])[0] == "1" and "no value for measure m1_d37_m" in lines[1]
    assert status(lines[2])[0] == "1" and "no value for measure m1_b39" in lines[2]
    assert status(lines[3])[0] == "1" and "m1_b10 is '1.2.3', not a number" in lines[3]
    assert status(lines[4])[0] == "1" and "m1_d38_s is '1.05e-10x', not a number" in lines[4]
    assert status(lines[5])[0] == "1" and "no value for measure m1_l4_q" in lines[5]
    assert status(lines[6])[0] == "1" and "step 10" in lines[6] and "first edge was the wrong one" in lines[6]
    assert status(lines[7])[0] == "1" and "step 37" in lines[7] and "not at the other rail" in lines[7]
    assert status(lines[8])[0] == "1" and "step 38" in lines[8] and "did not switch" in lines[8]
    assert status(lines[9])[0] == "1" and "step 2: the output should hold 0" in lines[9]
    assert status(lines[10])[0] == "1" and "m1_l2: the output should hold 1" in lines[10]


# ---- the comparisons: which run, their cells and the kit mux's area ----------------------------

def test_the_comparisons_named_run_in_that_order_and_no_other(tmp_path):
    lines = tcl(tmp_path, """
        puts [dict keys [bench::chosen {}]]
        puts [dict keys [bench::chosen {clkmux latch}]]
        puts [dict keys [bench::chosen {clkmux}]]
        puts [catch {bench::chosen {latch nokit}} m]|$m
        puts [catch {bench::chosen {latch latch}} m]|$m
    """, sources=(BENCH,))
    assert lines[0] == "latch clkmux"
    assert lines[1] == "clkmux latch"
    assert lines[2] == "clkmux"
    assert status(lines[3])[0] == "1" and "no comparison 'nokit' (there are: latch, clkmux)" in lines[3]
    assert status(lines[4])[0] == "1" and "named twice" in lines[4]


def test_an_unknown_comparison_exits_before_anything_runs(tmp_path):
    run = subprocess.run(["tclsh", str(BENCH), "latch", "nokit"], capture_output=True, text=True, timeout=60, cwd=ROOT,
                         env={"PATH": "/usr/bin:/bin"})
    assert run.returncode == 1
    assert "no comparison 'nokit'" in run.stderr and " = " not in run.stdout


def test_only_the_cells_of_the_comparisons_named_must_be_in_the_netlist(tmp_path):
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt_025C_1v80", "SIGNOFF_VDD": "1.8",
           "SIGNOFF_NETLIST": str(CASES / "toymux.spice"), "SIGNOFF_HEADER": str(CASES / "toyheader.spice"), "PDK_ROOT": str(tmp_path)}
    for args, says in ((["clkmux"], "holds no subcircuit ixsafe__clkmux2gf_1"), (["latch"], "holds no subcircuit ixsafe__dlhr_1")):
        run = subprocess.run(["tclsh", str(BENCH), *args], capture_output=True, text=True, timeout=60, cwd=ROOT, env=env)
        assert run.returncode == 1 and says in run.stderr, run.stderr
    lines = tcl(tmp_path, """
        puts [bench::cells [dict get $bench::COMPARISONS clkmux]]
        puts [bench::cells [dict get $bench::COMPARISONS latch]]
    """, sources=(BENCH,))
    assert lines[0].split() == ["ixsafe__clkmux2gf_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nor2_1", "sky130_fd_sc_hd__dfrtp_1",
                                "sky130_fd_sc_hd__dlxtn_1", "sky130_fd_sc_hd__nor2b_1", "sky130_fd_sc_hd__a22o_1"]
    assert lines[1].split() == ["ixsafe__dlhr_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__maj3_1"]


def test_the_kit_mux_area_is_the_sum_of_its_cells(tmp_path):
    lines = tcl(tmp_path, f"""
        set L {{{CASES / 'small.lib'}}}
        puts [bench::area {{lines {{"x1 a b toy_latch" "x2 a b toy_latch" "x3 c d toy_latch_2"}}}} $L]
        puts [catch {{bench::area {{lines {{"x1 a b toy_latch" "x3 c d toy_double"}}}} $L}} m]|$m
        puts [catch {{bench::area {{lines {{"x1 a b nokit_latch"}}}} $L}} m]|$m
        puts "[bench::unit a0_x_rise] [bench::unit a1_x_fall_slew] [bench::unit a1_cycle_energy] [bench::unit leakage_a0_high]"
    """, sources=(BENCH,))
    assert float(lines[0]) == pytest.approx(2 * 5.0048 + 8.7584, rel=1e-9, abs=0)
    assert status(lines[1])[0] == "1" and "gives toy_double the area '', not a number" in lines[1]
    assert status(lines[2])[0] == "1" and "has no cell nokit_latch" in lines[2]
    assert lines[3] == "a0_x_rise_ps 1e12 a1_x_fall_slew_ps 1e12 a1_cycle_energy_fj 1e15 leakage_a0_high_pw 1e12"
