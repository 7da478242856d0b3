"""Own tests of char/'s clock mux (kind clkmux, char/clkmux.tcl) and of its schematic run
(char/char.tcl --schematic): the configuration it reads, the CDL made into an ngspice netlist,
the jobs' names, the pass tests of its constraint trials, and the Liberty group that
char/liberty.tcl writes from made-up results (tests/cases/char/clkmux_results.tcl), read back
with the reader of tests/test_char_liberty_writer.py. Garbled or missing results, an unknown
kind, a missing schematic and a wrong pin must stop with a message. One real ngspice run: the
leakage job on the schematic at tt, whose operating points must hold each state.
tclsh, ngspice or PDK_ROOT missing makes the tests fail, not skip.
"""

import os
import shutil
from pathlib import Path

import pytest

from tclrun import run_tcl
from test_char_liberty_writer import read_liberty, table

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "char" / "clkmux_results.tcl"
CELL = "ixsafe__clkmux2gf_1"
WRITE = f"puts [liberty::text $corner [list {CELL} [list [config::cell {CELL}] $area $results]] {{tclsh char/char.tcl --schematic}} 1]"


def tcl(tmp_path, body, timeout=60):
    return run_tcl(tmp_path, [ROOT / "char" / "config.tcl", ROOT / "char" / "liberty.tcl", CASE], body, ROOT,
                   timeout=timeout)


def char_procs(tmp_path, body):
    """Runs body with char/char.tcl's procedures defined (its main not run)."""
    return tcl(tmp_path, f"""
        set stream [open char/char.tcl]
        set text [read $stream]
        close $stream
        regsub {{^.*?namespace eval char \\{{\\}}}} $text {{}} text
        regsub {{if \\{{\\[catch \\{{char::main.*$}} $text {{}} text
        namespace eval char {{}}
        eval $text
        {body}
    """)


# ---- configuration and netlist ------------------------------------------------------------------

def test_schematic_corners_cells_and_area(tmp_path):
    lines = tcl(tmp_path, """
        config::schematic 1
        foreach corner [config::corners] { puts [dict get $corner name]|[dict get $corner process]|[dict get $corner vdd]|[dict get $corner temp] }
        puts cells|[config::cells]
        puts area|[config::area ixsafe__clkmux2gf_1]
        puts [catch {config::area ixsafe__dlhr_1} message]|$message
        puts [catch {config::schematic yes} message]|$message
    """).split("\n")
    assert lines[:3] == ["tt_025C_1v80|tt|1.80|25", "ss_100C_1v60|ss|1.60|100", "ff_n40C_1v95|ff|1.95|-40"]
    assert lines[3] == f"cells|{CELL}"
    assert lines[4] == "area|0"
    assert lines[5].startswith("1|") and "no figure of area for cell ixsafe__dlhr_1" in lines[5]
    assert lines[6].startswith("1|") and "takes 0 or 1" in lines[6]


def test_without_schematic_the_locked_corners_and_the_library(tmp_path):
    lines = tcl(tmp_path, "puts [config::cells]|[llength [config::corners]]").split("\n")
    assert lines[0] == "ixsafe__dlhr_1|3"


def test_cdl_m_lines_become_x_lines_and_nothing_else(tmp_path):
    cdl = ("* a comment with M in it\n.SUBCKT c A Y VGND VPWR\nMN0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
           "mp0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15\nXSUB A Y VGND VPWR other\n"
           "+ M=1\n.ENDS\n")
    (tmp_path / "in.cdl").write_text(cdl)
    out = tcl(tmp_path, f"""
        set stream [open {{{tmp_path / 'in.cdl'}}}]
        puts -nonewline [config::cdl_spice [read $stream]]
    """)
    want = cdl.replace("\nMN0 ", "\nXMN0 ").replace("\nmp0 ", "\nXmp0 ")
    assert out == want


def test_netlist_of_the_schematic_and_missing_ones(tmp_path):
    path = tmp_path / "net.spice"
    lines = tcl(tmp_path, f"""
        puts [config::netlist {CELL} {{{path}}}]
        puts [config::ports {{{path}}} {CELL}]
        puts [catch {{config::netlist ixsafe__nokit_1 {{{tmp_path / 'x.spice'}}}}} message]|$message
    """).split("\n")
    assert lines[0] == str(path)
    assert lines[1] == "A0 A1 S RESET_B X VGND VNB VPB VPWR"
    text = path.read_text()
    assert f"{CELL}, from cells/clkmux2gf/{CELL}.cdl by char/config.tcl" in text.split("\n")[0]
    devices = [line for line in text.split("\n") if line[:1] and line[0] in "MmXx"]
    assert len(devices) > 70 and not [line for line in devices if line[0] in "Mm"]
    assert lines[2].startswith("1|") and "0 schematics cells/*/ixsafe__nokit_1.cdl" in lines[2]
    assert not (tmp_path / "x.spice").exists()


def test_jobs_of_the_mux_and_their_pins(tmp_path):
    lines = char_procs(tmp_path, f"""
        set ::env(PDK_ROOT) /nonexistent
        config::schematic 1
        set netlist [config::netlist {CELL} {{{tmp_path / 'net.spice'}}}]
        set corner [lindex [config::corners] 0]
        puts [char::kinds {CELL}]
        foreach kind {{delay_A1 clear_RESET_B recovery_RESET_B_A0 hold_S_A1 inputs}} {{
            set job [char::job $corner {CELL} $kind $netlist]
            puts $kind|[dict get $job kind]|[expr {{[dict exists $job pin] ? [dict get $job pin] : "-"}}]|[expr {{[dict exists $job clock] ? [dict get $job clock] : "-"}}]
        }}
        puts [catch {{char::kinds ixsafe__nokit_1}} message]|$message
    """).split("\n")
    assert lines[0].split() == [
        "setup_S_A0", "hold_S_A0", "recovery_RESET_B_A0", "removal_RESET_B_A0",
        "setup_S_A1", "hold_S_A1", "recovery_RESET_B_A1", "removal_RESET_B_A1",
        "delay_A0", "delay_A1", "clear_RESET_B", "inputs", "leakage"]
    assert lines[1:6] == ["delay_A1|delay|A1|-", "clear_RESET_B|clear|RESET_B|-",
                          "recovery_RESET_B_A0|recovery|RESET_B|A0", "hold_S_A1|hold|S|A1", "inputs|inputs|-|-"]
    assert lines[6].startswith("1|") and "no description of cell ixsafe__nokit_1" in lines[6]


def test_the_schematic_option_is_given_once(tmp_path):
    run = __import__("subprocess").run(["tclsh", "char/char.tcl", "--schematic", "--schematic"], cwd=ROOT,
                                       capture_output=True, text=True, timeout=60)
    assert run.returncode == 1 and "usage:" in run.stderr


# ---- the races ----------------------------------------------------------------------------------

def test_what_each_constraint_races(tmp_path):
    lines = tcl(tmp_path, f"""
        set cell [config::cell {CELL}]
        foreach {{kind pin clock}} {{setup S A0 hold S A1 recovery RESET_B A0 removal RESET_B A1}} {{
            puts $kind$clock|[mux::race_of $cell $kind $pin $clock]
        }}
        puts [catch {{mux::race_of $cell setup RESET_B A0}} message]|$message
        puts [catch {{mux::race_of $cell recovery S A0}} message]|$message
        puts [catch {{mux::race_of $cell setup S A2}} message]|$message
        puts [catch {{mux::race_of $cell pulse S A0}} message]|$message
    """).split("\n")
    # {pin's edge, side enabled before (-1: in reset), select's level, s's edge}
    assert lines[:4] == ["setupA0|1 0 0 0", "holdA1|0 1 1 0", "recoveryA0|1 -1 0 1", "removalA1|1 -1 1 1"]
    assert "not of RESET_B" in lines[4] and "not of S" in lines[5]
    assert "A2 is not a clock" in lines[6] and "no constraint of kind pulse" in lines[7]


@pytest.mark.parametrize("kind, old, end, extreme, delay, passes", [
    # setup and recovery: s switches within 10% push-out of 1 ns (ch::PUSHOUT)
    ("setup", 1, 0.0, 0.0, "1.099e-9", 1),
    ("setup", 1, 0.0, 0.0, "1.101e-9", 0),
    ("recovery", 0, 1.8, 1.8, "1.099e-9", 1),
    ("recovery", 0, 1.8, 1.8, "1.101e-9", 0),
    ("setup", 1, 0.19, 0.0, "1.0e-9", 0),       # ends 0.19 V from its rail: more than 10% of 1.8 V
    ("setup", 1, 0.17, 0.0, "1.0e-9", 1),
    ("recovery", 0, 1.8, 1.8, "", 0),           # no delay: s did not switch
    # hold and removal: s keeps its level within 10% of the swing (ch::GLITCH)
    ("hold", 1, 1.8, 1.63, "", 1),
    ("hold", 1, 1.8, 1.61, "", 0),
    ("removal", 0, 0.0, 0.17, "", 1),
    ("removal", 0, 0.0, 0.19, "", 0),
    ("removal", 0, 1.8, 0.1, "", 0),            # ends at the other rail
])
def test_a_trial_passes_just_inside_each_limit(tmp_path, kind, old, end, extreme, delay, passes):
    out = tcl(tmp_path, f'puts [mux::passes {kind} {old} {end} {extreme} "{delay}" 1e-9 1.8]')
    assert out.strip() == str(passes)


def test_a_trial_of_an_unknown_kind_stops(tmp_path):
    out = tcl(tmp_path, 'puts [catch {mux::passes pulse 1 0 0 1e-9 1e-9 1.8} message]|$message')
    assert out.startswith("1|") and "no constraint of kind pulse" in out


def test_the_input_steps_switch_x_only_where_they_say(tmp_path):
    """A logic model of the cell (the CDL's state table) follows the inputs job's steps: each
    step's X is as the step says, no measured step switches X or a stored node it should not
    (clocks on the idle side, the select and the reset while cleared), and each pin has rising
    and falling measured edges."""
    out = tcl(tmp_path, f"puts [mux::input_steps [config::cell {CELL}]]")
    steps = [s.split() for s in out.strip().strip("{}").split("} {")]
    pins = {"A0": 0, "A1": 0, "S": 0, "RESET_B": 0}
    s0 = e0 = s1 = e1 = 0
    sl = 0
    measured = {}
    for pin, flag, after in steps:
        before = (s0, e0, s1, e1)
        pins[pin] ^= 1
        a0, a1, s, rb = pins["A0"], pins["A1"], pins["S"], pins["RESET_B"]
        if not rb:
            s0 = e0 = s1 = e1 = 0
        elif pin == "A0" and a0:
            s0 = int(not sl and not e1 and not s1)
        elif pin == "A1" and a1:
            s1 = int(sl and not e0 and not s0)
        if rb and not a0:
            e0 = s0
        if rb and not a1:
            e1 = s1
        if (s0 and e0) or (s1 and e1) or not rb:
            sl = s
        x = int((a0 and e0) or (a1 and e1))
        assert x == int(after), (pin, flag, after)
        if flag == "1":
            assert (s0, e0, s1, e1) == before, f"measured edge of {pin} changes a stored node"
            measured.setdefault(pin, set()).add(pins[pin])
    assert measured == {"A0": {0, 1}, "A1": {0, 1}, "S": {0, 1}, "RESET_B": {0, 1}}


# ---- the Liberty group --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def written(tmp_path_factory):
    text = tcl(tmp_path_factory.mktemp("clkmux"), WRITE)
    library = read_liberty(text).one("library", "ixsafe__tt_025C_1v80")
    return text, library, library.one("cell", CELL)


def test_header_says_schematic_area_and_definitions(written):
    text, _, _ = written
    head = text[:text.index("*/")]
    assert "Generated by char/ (char/char.tcl), with: tclsh char/char.tcl --schematic" in head
    assert "make schematic-lib" in head and "cells/FUNC/CELL.cdl" in head
    assert "area: 0, set in char/config.tcl" in " ".join(head.split())
    assert "setup_rising and recovery_rising" in head and "setup_falling" not in head
    assert all(len(line) <= 100 for line in head.split("\n"))


def test_state_groups_come_first_as_the_draft(written):
    _, _, cell = written
    order = [(g.name, g.args[0]) for g in cell.groups if g.name in ("pin", "ff", "latch")]
    assert order == [("pin", "IS0"), ("pin", "IS1"), ("pin", "IE0"), ("pin", "IE1"), ("pin", "ISL"),
                     ("ff", "IS0"), ("ff", "IS1"), ("latch", "IE0"), ("latch", "IE1"), ("latch", "ISL"),
                     ("pin", "A0"), ("pin", "A1"), ("pin", "S"), ("pin", "RESET_B"), ("pin", "X")]
    for name in ("IS0", "IS1", "IE0", "IE1", "ISL"):
        pin = cell.one("pin", name)
        assert pin.attr("direction") == "internal" and pin.attr("internal_node") == name
    ff0, ff1 = cell.one("ff", "IS0", "IS0N"), cell.one("ff", "IS1", "IS1N")
    assert (ff0.attr("clocked_on"), ff0.attr("next_state"), ff0.attr("clear")) == ("A0", "!ISL & !IE1 & !IS1", "!RESET_B")
    assert (ff1.attr("clocked_on"), ff1.attr("next_state"), ff1.attr("clear")) == ("A1", "ISL & !IE0 & !IS0", "!RESET_B")
    e0, e1, sl = cell.one("latch", "IE0", "IE0N"), cell.one("latch", "IE1", "IE1N"), cell.one("latch", "ISL", "ISLN")
    assert (e0.attr("enable"), e0.attr("data_in"), e0.attr("clear")) == ("!A0", "IS0", "!RESET_B")
    assert (e1.attr("enable"), e1.attr("data_in"), e1.attr("clear")) == ("!A1", "IS1", "!RESET_B")
    assert (sl.attr("enable"), sl.attr("data_in")) == ("(IS0 & IE0) | (IS1 & IE1) | !RESET_B", "S")
    assert "clear" not in sl.attrs
    assert cell.one("pin", "X").attr("function") == "(A0 & IE0) | (A1 & IE1)"
    assert float(cell.attr("area")) == 0.0


def test_inputs_and_leakage_in_the_kit_units(written):
    _, _, cell = written
    for pin, farads, clock, p in (("A0", (2.1, 2.2, 2.0), "true", 0.01), ("A1", (2.4, 2.5, 2.3), "true", 0.02),
                                  ("S", (1.1, 1.2, 1.0), "false", 0.03), ("RESET_B", (1.3, 1.4, 1.2), "false", 0.04)):
        group = cell.one("pin", pin)
        assert group.attr("direction") == "input" and group.attr("clock") == clock
        for key, value in zip(("capacitance", "rise_capacitance", "fall_capacitance"), farads):
            assert float(group.attr(key)) == pytest.approx(value / 1000), (pin, key)
        power = group.one("internal_power")
        assert [float(v) for v in table(power.one("rise_power", "power_inputs_1"))["values"][0]] == \
            pytest.approx([p + r / 1000 for r in range(7)])
        assert float(table(power.one("fall_power", "power_inputs_1"))["values"][0][6]) == pytest.approx(p + 0.106)
    when = {g.attr("when"): float(g.attr("value")) for g in cell.all("leakage_power")}
    assert when == {"!A0&!A1&!S&RESET_B": pytest.approx(0.01), "!A0&!A1&S&RESET_B": pytest.approx(0.02),
                    "!A0&!A1&!S&!RESET_B": pytest.approx(0.06)}
    assert float(cell.attr("cell_leakage_power")) == pytest.approx(0.03)


def test_arcs_of_x(written):
    _, _, cell = written
    x = cell.one("pin", "X")
    arcs = {t.attr("related_pin"): t for t in x.all("timing")}
    assert sorted(arcs) == ["A0", "A1", "RESET_B"]
    for pin, arc in (("A0", 1), ("A1", 2)):
        t = arcs[pin]
        assert (t.attr("timing_sense"), t.attr("timing_type")) == ("positive_unate", "combinational")
        for key, k in (("cell_rise", 1), ("cell_fall", 2), ("rise_transition", 3), ("fall_transition", 4)):
            values = table(t.one(key, "del_1_7_7"))["values"]
            assert float(values[2][3]) == pytest.approx(arc + k / 10 + 0.02 + 0.003), (pin, key)
            assert float(values[6][0]) == pytest.approx(arc + k / 10 + 0.06), (pin, key)
    clear = arcs["RESET_B"]
    assert (clear.attr("timing_sense"), clear.attr("timing_type")) == ("positive_unate", "clear")
    assert not clear.all("cell_rise") and not clear.all("rise_transition")
    assert float(table(clear.one("cell_fall", "del_1_7_7"))["values"][1][5]) == pytest.approx(3.1 + 0.015)
    assert float(table(clear.one("fall_transition", "del_1_7_7"))["values"][5][1]) == pytest.approx(3.2 + 0.051)
    energies = {p.attr("related_pin"): p for p in x.all("internal_power")}
    assert sorted(energies) == ["A0", "A1"]
    assert float(table(energies["A1"].one("fall_power", "power_outputs_1"))["values"][3][2]) == pytest.approx(2.6 + 0.032)


def test_constraints_of_the_select_and_the_reset(written):
    _, _, cell = written
    found = {}
    for pin in ("S", "RESET_B"):
        for t in cell.one("pin", pin).all("timing"):
            tables = [g for g in t.groups if g.name in ("rise_constraint", "fall_constraint")]
            assert len(tables) == 1
            found[(pin, t.attr("timing_type"), t.attr("related_pin"))] = (tables[0].name, table(tables[0]))
    assert sorted(found) == sorted((pin, f"{kind}_rising", clock)
                                   for pin, kinds in (("S", ("setup", "hold")), ("RESET_B", ("recovery", "removal")))
                                   for kind in kinds for clock in ("A0", "A1"))
    for (pin, kind, clock), (edge, values) in found.items():
        n = {"setup": 1, "hold": 2, "recovery": 3, "removal": 4}[kind.split("_")[0]]
        sign = 1 if n in (1, 3) else -1
        c = 0 if clock == "A0" else 1
        assert edge == ("fall_constraint" if (pin, clock) == ("S", "A1") else "rise_constraint")
        # rows by the clock's slew, columns by the pin's
        assert float(values["values"][2][1]) == pytest.approx(sign * (4 + n / 10 + c / 100 + 0.002 + 0.0001))
        assert values["index_1"] == values["index_2"] == ["0.0100000000", "0.5000000000", "1.5000000000"]


@pytest.mark.parametrize("change, says", [
    ("dict set results delay_A1 cell_rise [lreplace [dict get $results delay_A1 cell_rise] 3 3 {1 2 nan 4 5 6 7}]",
     "non-numeric"),
    ("dict unset results clear_RESET_B", "key \"clear_RESET_B\" not known"),
    ("dict unset results hold_S_A1", "key \"hold_S_A1\" not known"),
    ("dict set results setup_S_A0 [list up [lindex [dict get $results setup_S_A0] 1]]", "edge 'up', not rise or fall"),
    ("dict set results setup_S_A0 [list rise {{1e-9 1e-9} {1e-9 1e-9}}]", "rows of 2, 2 values, not 3 of 3"),
    ("dict set results leakage {states {{settled0 1e-11} {settled0 2e-11} {reset 6e-11}}}", "not {settled0, settled1, reset}"),
    ("dict set results leakage {states {{settled0 1e-11} {settled1 2e-11}}}", "not {settled0, settled1, reset}"),
    ("dict unset results inputs", "key \"inputs\" not known"),
])
def test_garbled_or_missing_results_stop_the_writer(tmp_path, change, says):
    out = tcl(tmp_path, f"{change}\nputs [catch {{{WRITE}}} message]|$message")
    assert out.startswith("1|liberty: ixsafe__clkmux2gf_1 at tt_025C_1v80: "), out
    assert says in out


def test_an_unknown_kind_stops_the_writer(tmp_path):
    out = tcl(tmp_path, f"""
        set cell [dict replace [config::cell {CELL}] kind nokit]
        puts [catch {{liberty::text $corner [list {CELL} [list $cell $area $results]] x 1}} message]|$message
    """)
    assert out.startswith("1|") and "kind nokit, which the writer does not know" in out


def test_a_latch_file_has_no_mux_lines(tmp_path):
    text = run_tcl(tmp_path, [ROOT / "char" / "config.tcl", ROOT / "char" / "liberty.tcl",
                              ROOT / "tests" / "cases" / "char" / "liberty_results.tcl"],
                   "puts [liberty::text $corner [list ixsafe__dlhr_1 [list [config::cell ixsafe__dlhr_1] $area $results]] {tclsh char/char.tcl}]",
                   ROOT)
    head = text[:text.index("*/")]
    assert "Clock mux" not in head and "schematic" not in head and "(make lib)" in head
    assert "setup_falling: the earliest data edge" in head


# ---- one real run -------------------------------------------------------------------------------

def test_leakage_on_the_schematic_holds_each_state(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    out = char_procs(tmp_path, f"""
        config::schematic 1
        set netlist [config::netlist {CELL} {{{tmp_path / 'net.spice'}}}]
        set job [char::job [lindex [config::corners] 0] {CELL} leakage $netlist]
        puts [mux::leakage $job {{{tmp_path / 'leakage'}}}]
    """)
    states = dict(entry.split() for entry in out.strip().removeprefix("states {{").removesuffix("}}").split("} {"))
    assert sorted(states) == ["reset", "settled0", "settled1"]
    for watts in states.values():
        assert 1e-13 < float(watts) < 1e-8


@pytest.mark.parametrize("value, passes", [("-0.99e-9", 1), ("-1.01e-9", 0), ("1.99e-8", 1), ("2.01e-8", 0),
                                           ("-1e-12", 1), ("nan", 0)])
def test_a_mux_delay_may_be_negative_within_its_range(tmp_path, value, passes):
    """A clock's or the reset's delay at a slow edge may be negative (ch::RANGE arc_delay, as the
    kit's tables at ff), a latch's may not (delay)."""
    out = tcl(tmp_path, f"""
        puts [expr {{![catch {{ch::sane arc_delay {value} here}}]}}]
        puts [catch {{ch::sane delay -1e-12 here}} message]|$message
    """).split("\n")
    assert out[0] == str(passes)
    assert out[1].startswith("1|here: the delay -1e-12 lies outside its sane range")
