"""Tests of benches/clkmux_constraints_procs.tcl (the clock mux's constraint bench), without ngspice.

Case in tests/cases/clkmux_constraints/ (written for these tests): small.lib, a Liberty file whose
every constraint entry says where it stands (0.GRC: group G, row R, column C), with decoys of
entries 9; the tests make its broken variants (a table or group left out, a garbled number, an
even count of points, swapped template axes, a repeated group) by editing a copy. The bench itself
is run only up to its stops before ngspice (no environment, no Liberty, a missing table).
tclsh missing makes the tests fail, not skip. Every pytest.approx here has its own rel and abs=0.
"""

import os
import subprocess
from pathlib import Path

import pytest

from tclrun import run_tcl

ROOT = Path(__file__).resolve().parent.parent
PROCS = ROOT / "benches" / "clkmux_constraints_procs.tcl"
SMALL = ROOT / "tests" / "cases" / "clkmux_constraints" / "small.lib"
VDD = 1.8
CELL = "ixsafe__clkmux2gf_1"
# The group number of each constraint in small.lib.
GROUPS = {"setup_a0": 1, "setup_a1": 2, "hold_a0": 3, "hold_a1": 4,
          "recovery_a0": 5, "recovery_a1": 6, "removal_a0": 7, "removal_a1": 8}


def tcl(tmp_path, body):
    return run_tcl(tmp_path, [PROCS], body, tmp_path).split("\n")


def status(line):
    """A line 'STATUS|MESSAGE' from `puts [catch {...} m]|$m`."""
    code, _, message = line.partition("|")
    return code, message


def judge(tmp_path, name, start, end, extreme, delay, undisturbed, vdd=VDD):
    """cc::judge's answer as (status, message)."""
    lines = tcl(tmp_path, f'puts [catch {{cc::judge {name} {{{start}}} {{{end}}} {{{extreme}}} {{{delay}}} {{{undisturbed}}} {{{vdd}}}}} m]|$m')
    return status(lines[0])


def read(tmp_path, name, text=None):
    """cc::lib_constraint on small.lib (or on text written to a copy) as (status, message)."""
    path = SMALL
    if text is not None:
        path = tmp_path / "case.lib"
        path.write_text(text)
    lines = tcl(tmp_path, f'puts [catch {{cc::lib_constraint [lib::parse {{{path}}}] {CELL} {name}}} m]|$m')
    return status(lines[0])


# ---- reading the Liberty ------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(GROUPS))
def test_each_constraint_reads_the_middle_entry_of_its_own_table(tmp_path, name):
    code, message = read(tmp_path, name)
    assert code == "0", message
    value, clock_slew, pin_slew, i, j = (float(x) for x in message.split())
    assert value == pytest.approx(float(f"0.{GROUPS[name]}22") * 1e-9, rel=1e-9, abs=0)
    assert clock_slew == pytest.approx(0.25e-9, rel=1e-9, abs=0)
    assert pin_slew == pytest.approx(0.75e-9, rel=1e-9, abs=0)
    assert (i, j) == (1, 1)


def test_a_library_in_ps_is_scaled(tmp_path):
    text = SMALL.read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"')
    code, message = read(tmp_path, "hold_a1", text)
    assert code == "0", message
    assert float(message.split()[0]) == pytest.approx(0.422e-12, rel=1e-9, abs=0)


def group_span(text, pin, clock, ttype):
    """Where the timing group of pin related to clock of type ttype opens and closes in text."""
    start = text.index(f'related_pin : "{clock}";\n                timing_type : "{ttype}";', text.index(f'pin ("{pin}")'))
    open_at = text.rindex("            timing () {", 0, start)
    close_at = text.index("            }\n", start) + len("            }\n")
    return open_at, close_at


def drop_group(text, clock, ttype):
    """text without the timing group of S related to clock of type ttype."""
    open_at, close_at = group_span(text, "S", clock, ttype)
    return text[:open_at] + text[close_at:]


@pytest.mark.parametrize("text_of, wanted", [
    (lambda t: drop_group(t, "A1", "hold_rising"), "0 timing groups hold_rising related to A1"),
    (lambda t: t.replace('fall_constraint ("vio_3_3_1") {\n                    index_1("0.01, 0.25, 1.5");\n'
                         '                    index_2("0.02, 0.75, 2.0");\n                    values("0.4',
                         'cell_fall ("vio_3_3_1") {\n                    index_1("0.01, 0.25, 1.5");\n'
                         '                    index_2("0.02, 0.75, 2.0");\n                    values("0.4'),
     "0 tables fall_constraint"),
    (lambda t: t.replace("0.422", "0.4x2"), "'0.4x2', not a number"),
    (lambda t: t.replace('"0.421, 0.422, 0.423", ', ""), "6 values for 3 by 3"),
    (lambda t: t.replace('index_2("0.02, 0.75, 2.0");\n                    values("0.411', 'index_2("0.02, 0.75");\n                    values("0.411')
               .replace('"0.411, 0.412, 0.413", "0.421, 0.422, 0.423", "0.431, 0.432, 0.433"', '"0.411, 0.412", "0.421, 0.422", "0.431, 0.432"'),
     "2 points, no middle one"),
    (lambda t: t.replace('variable_1 : "related_pin_transition";\n        variable_2 : "constrained_pin_transition";',
                         'variable_1 : "constrained_pin_transition";\n        variable_2 : "related_pin_transition";'),
     "variable_1 'constrained_pin_transition'"),
    (lambda t: t.replace('time_unit : "1ns";', ""), "time_unit is ''"),
    (lambda t: t.replace("slew_upper_threshold_pct_fall : 80.0;", "slew_upper_threshold_pct_fall : 70.0;"), "not 80"),
    (lambda t: t.replace('cell ("ixsafe__clkmux2gf_1")', 'cell ("nokit")'), "0 cell groups 'ixsafe__clkmux2gf_1'"),
], ids=["group_missing", "table_missing", "garbled", "values_short", "even_points", "axes_swapped",
        "no_time_unit", "slew_70", "cell_missing"])
def test_a_missing_or_misshapen_table_stops_the_bench(tmp_path, text_of, wanted):
    text = SMALL.read_text()
    broken = text_of(text)
    assert broken != text
    code, message = read(tmp_path, "hold_a1", broken)
    assert code == "1" and wanted in message, message


def test_a_repeated_group_stops_the_bench(tmp_path):
    text = SMALL.read_text()
    open_at, close_at = group_span(text, "RESET_B", "A1", "removal_rising")
    code, message = read(tmp_path, "removal_a1", text[:close_at] + text[open_at:close_at] + text[close_at:])
    assert code == "1" and "2 timing groups removal_rising related to A1" in message, message


def test_a_missing_file_stops_the_bench(tmp_path):
    lines = tcl(tmp_path, f'puts [catch {{lib::parse {{{tmp_path / "none.lib"}}}}} m]|$m')
    code, message = status(lines[0])
    assert code == "1" and "no such file" in message


# ---- what each race does ------------------------------------------------------------------------

@pytest.mark.parametrize("name, race, kind", [
    ("setup_a0", "0 0 1", "setup"), ("hold_a0", "0 0 1", "hold"),
    ("setup_a1", "1 1 1", "setup"), ("hold_a1", "1 1 1", "hold"),
    ("recovery_a0", "0 0 0", "recovery"), ("removal_a0", "0 0 0", "removal"),
    ("recovery_a1", "1 1 0", "recovery"), ("removal_a1", "1 1 0", "removal"),
])
def test_the_race_of_each_constraint(tmp_path, name, race, kind):
    lines = tcl(tmp_path, f"puts [cc::race {name}]; puts [cc::kind {name}]")
    assert lines[:2] == [race, kind]


@pytest.mark.parametrize("name, value, wanted", [
    ("setup_a0", 0.2e-9, 9.8e-9), ("recovery_a1", -0.1e-9, 10.1e-9),
    ("hold_a1", 0.2e-9, 10.2e-9), ("removal_a0", -0.1e-9, 9.9e-9),
])
def test_the_pin_comes_before_the_clock_for_setup_and_recovery_and_after_it_for_hold_and_removal(tmp_path, name, value, wanted):
    lines = tcl(tmp_path, f"puts [cc::pin_time {name} 10e-9 {value}]")
    assert float(lines[0]) == pytest.approx(wanted, rel=1e-12, abs=0)


@pytest.mark.parametrize("value, wanted", [(0.2e-9, 0.14e-9), (-0.2e-9, -0.26e-9), (0.0, 0.0)])
def test_the_short_trial_is_thirty_percent_closer_to_failing(tmp_path, value, wanted):
    lines = tcl(tmp_path, f"puts [cc::short {value}]")
    assert float(lines[0]) == pytest.approx(wanted, rel=1e-12, abs=0)


def test_an_unknown_constraint_stops_the_bench(tmp_path):
    code, message = status(tcl(tmp_path, "puts [catch {cc::race setup_a2} m]|$m")[0])
    assert code == "1" and "no constraint 'setup_a2'" in message


# ---- judging a trial ----------------------------------------------------------------------------

D0 = 200e-12


@pytest.mark.parametrize("name", ["setup_a0", "setup_a1"])
@pytest.mark.parametrize("delay, passes", [(1.0999 * D0, "1"), (1.1001 * D0, "0")])
def test_setup_passes_up_to_ten_percent_push_out(tmp_path, name, delay, passes):
    code, message = judge(tmp_path, name, VDD, 0.0, 0.0, delay, D0)
    assert code == "0", message
    assert message.split()[0] == passes


@pytest.mark.parametrize("name", ["recovery_a0", "recovery_a1"])
@pytest.mark.parametrize("delay, passes", [(1.0999 * D0, "1"), (1.1001 * D0, "0")])
def test_recovery_passes_up_to_ten_percent_push_out(tmp_path, name, delay, passes):
    code, message = judge(tmp_path, name, 0.0, VDD, VDD, delay, D0)
    assert code == "0", message
    assert message.split()[0] == passes


@pytest.mark.parametrize("name", ["setup_a0", "recovery_a1"])
def test_setup_or_recovery_fails_where_s_did_not_switch(tmp_path, name):
    old = VDD if name.startswith("setup") else 0.0
    code, message = judge(tmp_path, name, old, old, old, "", D0)
    assert code == "0", message
    assert message.split()[0] == "0"


@pytest.mark.parametrize("name", ["hold_a0", "hold_a1"])
@pytest.mark.parametrize("extreme, passes", [(0.9001 * VDD, "1"), (0.8999 * VDD, "0")])
def test_hold_passes_up_to_a_tenth_of_the_supply(tmp_path, name, extreme, passes):
    code, message = judge(tmp_path, name, VDD, VDD, extreme, "", D0)
    assert code == "0", message
    holds, moved = message.split()
    assert holds == passes
    assert float(moved) == pytest.approx((VDD - extreme) / VDD, rel=1e-9, abs=0)


@pytest.mark.parametrize("name", ["removal_a0", "removal_a1"])
@pytest.mark.parametrize("extreme, passes", [(0.0999 * VDD, "1"), (0.1001 * VDD, "0")])
def test_removal_passes_up_to_a_tenth_of_the_supply(tmp_path, name, extreme, passes):
    code, message = judge(tmp_path, name, 0.0, 0.0, extreme, "", D0)
    assert code == "0", message
    assert message.split()[0] == passes


@pytest.mark.parametrize("name", ["hold_a0", "removal_a1"])
def test_hold_or_removal_fails_where_s_switched(tmp_path, name):
    old, new = (VDD, 0.0) if name.startswith("hold") else (0.0, VDD)
    code, message = judge(tmp_path, name, old, new, new, 300e-12, D0)
    assert code == "0", message
    assert message.split()[0] == "0"


@pytest.mark.parametrize("args, wanted", [
    (("setup_a0", VDD, 0.5 * VDD, 0.5 * VDD, "", D0), "not within 10% of a rail"),
    (("setup_a0", VDD, 0.1001 * VDD, 0.0, "", D0), "not within 10% of a rail"),
    (("hold_a1", VDD, 0.8999 * VDD, 0.8 * VDD, "", D0), "not within 10% of a rail"),
    (("recovery_a0", VDD, VDD, VDD, 300e-12, D0), "not at 0"),
    (("setup_a1", 0.0, 0.0, 0.0, 300e-12, D0), "not at 1"),
    (("setup_a0", "1.8O", 0.0, 0.0, 300e-12, D0), "'1.8O', not a number"),
    (("setup_a0", VDD, "", 0.0, 300e-12, D0), "'', not a number"),
    (("hold_a0", VDD, VDD, "nan", "", D0), "'nan', not a number"),
    (("setup_a0", VDD, 0.0, 0.0, "2e-1O", D0), "'2e-1O', not a number"),
    (("setup_a0", VDD, 0.0, 0.0, 300e-12, ""), "'', not a number"),
    (("setup_a0", VDD, 0.0, 0.0, "", D0), "no delay where s0 switched"),
    (("hold_a0", VDD, VDD, VDD, 300e-12, D0), "a delay where s0 did not switch"),
    (("setup_a0", VDD, 0.0, 0.0, 300e-12, D0, ""), "supply '' is not a number"),
], ids=["mid_rail", "just_past_low_rail", "just_past_high_rail", "not_old_before_0", "not_old_before_1",
        "garbled_start", "missing_end", "nan_extreme", "garbled_delay", "missing_undisturbed",
        "switched_without_delay", "delay_without_switch", "missing_supply"])
def test_a_garbled_or_missing_measure_or_an_unsettled_node_stops_the_bench(tmp_path, args, wanted):
    code, message = judge(tmp_path, *args)
    assert code == "1" and wanted in message, message


# ---- counting -----------------------------------------------------------------------------------

def test_failed_counts_the_constraints_that_do_not_hold(tmp_path):
    names = sorted(GROUPS)
    results = " ".join(f"{n} {0 if n in ('hold_a1', 'setup_a0') else 1}" for n in names)
    assert tcl(tmp_path, f"puts [cc::failed {{{results}}}]")[0] == "2"
    results = " ".join(f"{n} 1" for n in names)
    assert tcl(tmp_path, f"puts [cc::failed {{{results}}}]")[0] == "0"


@pytest.mark.parametrize("results, wanted", [
    ("setup_a0 1", "was not judged"),
    (" ".join(f"{n} 1" for n in sorted(GROUPS)) + " setup_a0 1", "judged twice"),
    (" ".join(f"{n} {'x' if n == 'hold_a0' else 1}" for n in sorted(GROUPS)), "holds 'x'"),
    ("setup_a0", "not pairs"),
])
def test_failed_stops_on_a_missing_repeated_or_garbled_result(tmp_path, results, wanted):
    code, message = status(tcl(tmp_path, f"puts [catch {{cc::failed {{{results}}}}} m]|$m")[0])
    assert code == "1" and wanted in message, message


# ---- the bench's own stops, before any ngspice run ----------------------------------------------

BENCH = ROOT / "benches" / "clkmux_constraints.tcl"


def bench(tmp_path, env):
    """Runs the bench in tmp_path with only env set (and PATH); returns (exit status, stderr)."""
    run = subprocess.run(["tclsh", str(BENCH)], capture_output=True, text=True, timeout=60,
                         cwd=tmp_path, env={"PATH": os.environ["PATH"], **env})
    return run.returncode, run.stderr


def signoff_env(tmp_path, corner):
    (tmp_path / "header.spice").write_text("* no models\n")
    (tmp_path / "cells.spice").write_text(f".subckt {CELL} A0 A1 S RESET_B X VGND VNB VPB VPWR\n.ends\n")
    return {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
            "SIGNOFF_DIR": str(tmp_path / "out"), "SIGNOFF_CORNER": corner, "SIGNOFF_VDD": "1.8"}


def test_the_bench_stops_without_its_environment(tmp_path):
    code, err = bench(tmp_path, {})
    assert code == 1 and "SIGNOFF_HEADER is not set" in err


def test_the_bench_stops_without_the_corners_liberty(tmp_path):
    code, err = bench(tmp_path, signoff_env(tmp_path, "nokit"))
    assert code == 1 and "ixsafe__nokit.lib: no such file" in err, err
    assert not (tmp_path / "out").exists()


def test_the_bench_stops_on_a_missing_table_before_simulating(tmp_path):
    (tmp_path / "lib" / "schematic").mkdir(parents=True)
    (tmp_path / "lib" / "schematic" / "ixsafe__small.lib").write_text(drop_group(SMALL.read_text(), "A0", "setup_rising"))
    code, err = bench(tmp_path, signoff_env(tmp_path, "small"))
    assert code == 1 and "0 timing groups setup_rising related to A0" in err, err
    assert not (tmp_path / "out").exists()
