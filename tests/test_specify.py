"""Tests of char/specify.tcl on the made-up Liberty tests/cases/specify/specify_case.lib.

Each test copies the model cells/dlhr/ixsafe__dlhr_1.v, renamed ixsafe__tlat_1 (the made-up
latch of that Liberty), and tests/cases/specify/ixsafe__tinv_1.v into TMP/cells/scratch/, runs
the script with TMP as its working folder and reads TMP/build/verilog/. Nothing is written
elsewhere. The expected values are read from the Liberty's text here, by a reader of this file's
own. The tests at the end take the clock mux's model cells/clkmux2gf/ixsafe__clkmux2gf_1.v and
the made-up tests/cases/specify/clkmux_case.lib (clear arc, recovery and removal). tclsh,
iverilog, vvp or yosys missing makes the tests fail, not skip.
"""

import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "char" / "specify.tcl"
CASES = ROOT / "tests" / "cases" / "specify"
LIB = CASES / "specify_case.lib"
MODEL = ROOT / "cells" / "dlhr" / "ixsafe__dlhr_1.v"
BENCH = ROOT / "tests" / "cases" / "ixsafe__dlhr_1_tb.v"
BEGIN = "// ---- BEGIN specify (generated) ----"
END = "// ---- END specify (generated) ----"
LATCH, INV = "ixsafe__tlat_1", "ixsafe__tinv_1"
NUMBER = r"-?\d+\.\d+(?:e-?\d+)?"

# The block of the latch: each line with {} for its values, and where each value comes from:
# (pin, related_pin, timing_type, table, entry as (index_1 position, index_2 position)).
LATCH_BLOCK = [
    ("( D => Q ) = ( {} , {} ) ;  // delays are tris , tfall",
     [("Q", "D", "combinational", "cell_rise", (0, 1)), ("Q", "D", "combinational", "cell_fall", (0, 1))]),
    ("( posedge GATE => ( Q +: D ) ) = ( {} , {} ) ;  // delays are tris , tfall",
     [("Q", "GATE", "rising_edge", "cell_rise", (0, 1)), ("Q", "GATE", "rising_edge", "cell_fall", (0, 1))]),
    ("$width ( posedge GATE &&& awake , {} , 0 , notifier ) ;",
     [("GATE", "GATE", "min_pulse_width", "rise_constraint", (0,))]),
    ("$setuphold ( negedge GATE , posedge D , {} , {} , notifier , awake , awake ) ;",
     [("D", "GATE", "setup_falling", "rise_constraint", (0, 0)), ("D", "GATE", "hold_falling", "rise_constraint", (0, 0))]),
    ("$setuphold ( negedge GATE , negedge D , {} , {} , notifier , awake , awake ) ;",
     [("D", "GATE", "setup_falling", "fall_constraint", (0, 0)), ("D", "GATE", "hold_falling", "fall_constraint", (0, 0))]),
]
# The inverter's template puts the load first: the second load is index_1, the smallest slew index_2.
INV_BLOCK = [
    ("( A => Y ) = ( {} , {} ) ;  // delays are tris , tfall",
     [("Y", "A", "combinational", "cell_rise", (1, 0)), ("Y", "A", "combinational", "cell_fall", (1, 0))]),
]


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH: the tests of char/specify.tcl need it"
    return path


# ---- The Liberty, read here without the script

def group(text, head):
    """The body of the first group whose header matches the regex head."""
    found = re.search(head + r"\s*\{", text)
    assert found, f"no group {head}"
    depth, i = 1, found.end()
    while depth:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        i += 1
    return text[found.end():i - 1]


def numbers(text):
    return [float(w) for w in re.split(r"[\s,\\]+", text.replace('"', " ")) if w]


def table(cell, pin, related, timing_type, name, lib_text=None):
    """(values as rows, index_1, index_2) of one table of the Liberty."""
    body = group(group(lib_text or LIB.read_text(), rf'cell \("{cell}"\)'), rf'pin \("{pin}"\)')
    timings = []
    for start in re.finditer(r"timing \(\)", body):
        timings.append(group(body[start.start():], r"timing \(\)"))
    [timing] = [t for t in timings if f'related_pin : "{related}"' in t and f'timing_type : "{timing_type}"' in t]
    tab = group(timing, rf'{name} \("[^"]*"\)')
    rows = [numbers(row) for row in re.findall(r'"([^"]*)"', re.search(r"values\((.*?)\);", tab, re.S).group(1))]
    return rows


def entry(rows, at):
    return rows[at[0]][at[1]] if len(at) == 2 else rows[0][at[0]]


# ---- Running the script

def scratch(tmp_path, edit=lambda text: text):
    """TMP/cells/scratch/: the dlhr model renamed to the made-up latch (passed through edit), and the inverter."""
    folder = tmp_path / "cells" / "scratch"
    folder.mkdir(parents=True, exist_ok=True)
    text = MODEL.read_text().replace("ixsafe__dlhr_1", LATCH).replace("IXSAFE__DLHR_1", "IXSAFE__TLAT_1")
    (folder / f"{LATCH}.v").write_text(edit(text))
    shutil.copy(CASES / f"{INV}.v", folder / f"{INV}.v")
    return folder


def run(tmp_path, lib, *cells):
    return subprocess.run([tool("tclsh"), str(SCRIPT), str(lib), *cells], cwd=tmp_path,
                          capture_output=True, text=True, timeout=60)


def built(tmp_path, cell):
    return (tmp_path / "build" / "verilog" / f"{cell}.v").read_text()


def split(text):
    """(lines up to and with BEGIN, lines between the markers, lines from END on)."""
    lines = text.split("\n")
    b = [i for i, line in enumerate(lines) if line.strip() == BEGIN]
    e = [i for i, line in enumerate(lines) if line.strip() == END]
    assert len(b) == 1 and len(e) == 1 and b[0] < e[0], (b, e)
    return lines[:b[0] + 1], lines[b[0] + 1:e[0]], lines[e[0]:]


def specify_lines(text):
    region = [line.strip() for line in split(text)[1]]
    return region[region.index("specify") + 1:region.index("endspecify")]


@pytest.fixture
def filled(tmp_path):
    scratch(tmp_path)
    result = run(tmp_path, LIB, LATCH, INV)
    assert result.returncode == 0, result.stdout + result.stderr
    return tmp_path


# ---- The block

@pytest.mark.parametrize("cell, block", [(LATCH, LATCH_BLOCK), (INV, INV_BLOCK)], ids=["latch", "inverter"])
def test_block_has_the_expected_lines_and_table_entries(filled, cell, block):
    lines = specify_lines(built(filled, cell))
    assert [re.sub(NUMBER, "{}", line) for line in lines] == [form for form, _ in block], lines
    for line, (form, sources) in zip(lines, block):
        values = [float(v) for v in re.findall(NUMBER, line)]
        assert values == [entry(table(cell, *source[:4]), source[4]) for source in sources], line


def test_latch_values_by_hand(filled):
    """The numbers of the made-up Liberty, written out: smallest slew, second load for delays."""
    assert specify_lines(built(filled, LATCH)) == [
        "( D => Q ) = ( 0.3125 , 0.2588 ) ;  // delays are tris , tfall",
        "( posedge GATE => ( Q +: D ) ) = ( 0.3516 , 0.2975 ) ;  // delays are tris , tfall",
        "$width ( posedge GATE &&& awake , 0.2216 , 0 , notifier ) ;",
        "$setuphold ( negedge GATE , posedge D , 0.1421 , -0.1207 , notifier , awake , awake ) ;",
        "$setuphold ( negedge GATE , negedge D , 0.0911 , -0.0634 , notifier , awake , awake ) ;",
    ]


@pytest.mark.parametrize("cell, block", [(LATCH, LATCH_BLOCK), (INV, INV_BLOCK)], ids=["latch", "inverter"])
def test_each_value_lies_within_its_table(filled, cell, block):
    for line, (_, sources) in zip(specify_lines(built(filled, cell)), block):
        for value, source in zip(re.findall(NUMBER, line), sources):
            values = [v for row in table(cell, *source[:4]) for v in row]
            assert min(values) <= float(value) <= max(values), (line, source)


def test_region_comment_names_generator_and_liberty(filled):
    region = "\n".join(split(built(filled, LATCH))[1])
    assert "Generated by char/specify.tcl" in region
    assert str(LIB) in region and f"cell {LATCH}" in region
    assert "smallest input slew and the second-smallest load" in region
    assert re.search(r"^\s*wire awake\s*;$", region, re.M) and re.search(r"^\s*reg  notifier\s*;$", region, re.M)
    inverter = "\n".join(split(built(filled, INV))[1])
    assert "notifier" not in inverter and "awake" not in inverter  # no checks, nothing to declare


def test_outside_the_region_is_unchanged(filled):
    for cell in (LATCH, INV):
        source = (filled / "cells" / "scratch" / f"{cell}.v").read_text()
        before, _, after = split(source)
        out_before, _, out_after = split(built(filled, cell))
        assert (out_before, out_after) == (before, after)


def test_same_output_twice_and_on_its_own_output(filled):
    first = {cell: built(filled, cell) for cell in (LATCH, INV)}
    again = run(filled, LIB, LATCH, INV)
    assert again.returncode == 0, again.stderr
    assert {cell: built(filled, cell) for cell in (LATCH, INV)} == first
    # make views copies the built model over its source; the next run gives the same file.
    for cell in (LATCH, INV):
        (filled / "cells" / "scratch" / f"{cell}.v").write_text(first[cell])
    third = run(filled, LIB, LATCH, INV)
    assert third.returncode == 0, third.stderr
    assert {cell: built(filled, cell) for cell in (LATCH, INV)} == first


def test_cells_from_the_configuration(tmp_path):
    scratch(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "ixsafe.toml").write_text(
        f'name = "ixsafe"\n\n[library]\ncells = ["{LATCH}",\n         "{INV}"]\nverilog = "cells/*/{{cell}}.v"\n')
    result = run(tmp_path, LIB)
    assert result.returncode == 0, result.stderr
    assert {p.name for p in (tmp_path / "build" / "verilog").iterdir()} == {f"{LATCH}.v", f"{INV}.v"}


def test_time_unit_is_converted(tmp_path):
    """A Liberty in ps gives the same delays in the model's ns."""
    scratch(tmp_path)
    text = LIB.read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"')
    lib = tmp_path / "ps.lib"
    lib.write_text(text)
    result = run(tmp_path, lib, INV)
    assert result.returncode == 0, result.stderr
    values = [float(v) for v in re.findall(NUMBER, specify_lines(built(tmp_path, INV))[0])]
    assert values == pytest.approx([0.0561e-3, 0.0389e-3], rel=1e-12)


# ---- Failures: non-zero exit, a message naming the file and the cell, no model written

def garble(old, new):
    def edit(text):
        assert text.count(old) >= 1, f"the case Liberty lost {old!r}: update this test"
        return text.replace(old, new, 1)
    return edit


FAILURES = {
    "cell_not_in_liberty": dict(cell="ixsafe__tlat_2", message="no cell ixsafe__tlat_2 in the Liberty"),
    "garbled_number": dict(lib=garble("0.3125000000", "0.31x5000000"),
                           message="cell_rise (del_1_3_4): cannot read values: '0.31x5000000' is not a number"),
    "short_row": dict(lib=garble('"0.3011000000, 0.3125000000, 0.3502000000, 0.5230000000"',
                                 '"0.3011000000, 0.3125000000, 0.3502000000"'),
                      message="cannot read values: 11 numbers for a 3 by 4 table"),
    "unclosed_values": dict(lib=garble('values("0.2216000000, 0.8400000000, 2.5100000000");',
                                       'values("0.2216000000, 0.8400000000, 2.5100000000";'),
                            message="cannot parse the Liberty in library (ixsafe_specify_case) / cell (ixsafe__tlat_1)"),
    "unknown_timing_type": dict(lib=garble('timing_type : "hold_falling"', 'timing_type : "skew_falling"'),
                                message="timing_type skew_falling is not one that char/specify.tcl writes"),
    "missing_end_marker": dict(model=garble(END, "// ---- specify ends ----"),
                               message=f"expected one line '{BEGIN}' and, after it, one line '{END}'; found 1 and 0"),
    "second_begin_marker": dict(model=garble(END, BEGIN + "\n    " + END), message="found 2 and 1"),
    "missing_liberty": dict(lib="missing", message="no such Liberty file"),
    "missing_model": dict(cell="ixsafe__nomodel_1", extra_cell_in_lib=True,
                          message="cells/*/ixsafe__nomodel_1.v: expected one model for cell ixsafe__nomodel_1"),
}


@pytest.mark.parametrize("case", FAILURES, ids=list(FAILURES))
def test_fails_loudly(tmp_path, case):
    spec = FAILURES[case]
    cell = spec.get("cell", LATCH)
    folder = scratch(tmp_path, spec.get("model", lambda text: text))
    if cell == "ixsafe__tlat_2":
        shutil.copy(folder / f"{LATCH}.v", folder / f"{cell}.v")
    text = LIB.read_text()
    if spec.get("extra_cell_in_lib"):
        body = group(text, rf'cell \("{INV}"\)')
        text = text.rstrip().removesuffix("}") + f'    cell ("{cell}") {{{body}}}\n}}\n'
    lib = tmp_path / "case.lib"
    if spec.get("lib") == "missing":
        lib = tmp_path / "nowhere.lib"
    else:
        lib.write_text(spec.get("lib", lambda t: t)(text))
    stale = tmp_path / "build" / "verilog" / f"{cell}.v"
    stale.parent.mkdir(parents=True)
    stale.write_text("stale\n")
    result = run(tmp_path, lib, cell)
    assert result.returncode != 0, result.stdout + result.stderr
    assert result.stderr.startswith("specify.tcl: ERROR: "), result.stderr
    assert spec["message"] in result.stderr, result.stderr
    named = {"missing_end_marker": f"cells/scratch/{LATCH}.v", "second_begin_marker": f"cells/scratch/{LATCH}.v",
             "missing_model": f"cells/*/{cell}.v"}.get(case, str(lib))
    assert named in result.stderr and cell in result.stderr, result.stderr
    assert not stale.exists(), "a failed cell left a model in build/verilog"


# ---- The filled model in Icarus and Yosys

@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]], ids=["no_power_pins", "USE_POWER_PINS"])
def test_filled_model_compiles_and_passes_the_bench(filled, defines):
    model = filled / "build" / "verilog" / f"{LATCH}.v"
    plain = subprocess.run([tool("iverilog"), "-g2012", "-Wall", *defines, "-o", str(filled / "plain.vvp"), str(model)],
                           capture_output=True, text=True, timeout=60)
    assert plain.returncode == 0 and not (plain.stdout + plain.stderr).strip(), plain.stdout + plain.stderr
    # With the specify block elaborated (-gspecify), the dlhr bench still passes on the renamed model.
    bench = filled / "tb.v"
    bench.write_text(BENCH.read_text().replace("ixsafe__dlhr_1", LATCH))
    build = subprocess.run([tool("iverilog"), "-g2012", "-gspecify", *defines, "-o", str(filled / "tb.vvp"),
                            str(bench), str(model)], capture_output=True, text=True, timeout=60)
    said = [line for line in (build.stdout + build.stderr).splitlines()
            if line.strip() and "warning: Timing checks are not supported." not in line]
    assert build.returncode == 0 and not said, build.stdout + build.stderr
    sim = subprocess.run([tool("vvp"), "-n", str(filled / "tb.vvp")], cwd=filled,
                         capture_output=True, text=True, timeout=60)
    checks = 28 if defines else 21
    assert sim.returncode == 0 and re.search(rf"^PASS {checks} checks$", sim.stdout, re.M), sim.stdout + sim.stderr


@pytest.mark.parametrize("defines", ["", "-DUSE_POWER_PINS"], ids=["no_power_pins", "USE_POWER_PINS"])
def test_yosys_reads_the_filled_model_as_one_latch(filled, defines):
    """Yosys's read_verilog (no -specify) skips the block: the model is still one latch."""
    model = filled / "build" / "verilog" / f"{LATCH}.v"
    netlist = filled / "model.json"
    result = subprocess.run([tool("yosys"), "-q", "-p", f"read_verilog {defines} {model}; proc; opt; write_json {netlist}"],
                            cwd=filled, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    cells = json.loads(netlist.read_text())["modules"][LATCH]["cells"].values()
    assert [cell["type"] for cell in cells] == ["$dlatch"], cells


def test_project_models_have_the_markers():
    """Every model in cells/ has the pair of markers the script fills."""
    models = sorted(ROOT.glob("cells/*/*.v"))
    assert models
    for model in models:
        split(model.read_text())


# ---- Pin names, notifier outside the markers, pin-level pulse widths, usage errors

def with_lib(tmp_path, *edits):
    """TMP/case.lib: the case Liberty passed through edits."""
    text = LIB.read_text()
    for edit in edits:
        text = edit(text)
    lib = tmp_path / "case.lib"
    lib.write_text(text)
    return lib


def refused(tmp_path, lib, cell, message, named):
    """Runs on cell, which must fail with message, naming named and the cell, and leave no model."""
    stale = tmp_path / "build" / "verilog" / f"{cell}.v"
    stale.parent.mkdir(parents=True, exist_ok=True)
    stale.write_text("stale\n")
    result = run(tmp_path, lib, cell)
    assert result.returncode == 1, result.stdout + result.stderr
    assert result.stderr.startswith("specify.tcl: ERROR: "), result.stderr
    assert message in result.stderr, result.stderr
    assert named in result.stderr and cell in result.stderr, result.stderr
    assert not stale.exists(), "a failed cell left a model in build/verilog"


def filled_lines(tmp_path, lib, cell):
    result = run(tmp_path, lib, cell)
    assert result.returncode == 0, result.stdout + result.stderr
    return specify_lines(built(tmp_path, cell))


# The first related_pin "GATE" of the case Liberty is that of D's setup_falling group; its pin Q.
SETUP_RELATED = 'related_pin : "GATE";'
PIN_Q = 'pin ("Q") {'


@pytest.mark.parametrize("old, new, message", [
    # One character past GATE, and a regular expression that matches GATE.
    (SETUP_RELATED, 'related_pin : "GAT.";', f"cell {LATCH}: pin D: pin 'GAT.' is not a plain Verilog name"),
    (SETUP_RELATED, 'related_pin : "GATE[0]";', "pin 'GATE[0]' is not a plain Verilog name"),
    (SETUP_RELATED, 'related_pin : "1GATE";', "pin '1GATE' is not a plain Verilog name"),
    (PIN_Q, 'pin ("Q.") {', f"cell {LATCH}: pin 'Q.' is not a plain Verilog name"),
], ids=["related_GAT.", "related_bus_bit", "related_leading_digit", "pin_Q."])
def test_pin_name_not_plain_verilog_is_refused(tmp_path, old, new, message):
    scratch(tmp_path)
    lib = with_lib(tmp_path, garble(old, new))
    refused(tmp_path, lib, LATCH, message, str(lib))


# A comment outside the markers that reads like a declaration of GATE2.
COMMENTED_PORT = garble("    // Module ports\n", "    // input GATE2 of the two-gate variant;\n    // Module ports\n")


@pytest.mark.parametrize("related, model", [
    ("GAT", None),        # a prefix of the port GATE
    ("ATE", None),        # a suffix of it
    ("GATE_N", None),     # GATE and more
    ("buf_Q", None),      # a reg of the model, not a port
    ("GATE2", COMMENTED_PORT),  # only in a comment
], ids=["prefix", "suffix", "longer", "reg_not_port", "in_comment_only"])
def test_pin_that_is_not_a_port_is_refused(tmp_path, related, model):
    scratch(tmp_path, model or (lambda text: text))
    lib = with_lib(tmp_path, garble(SETUP_RELATED, f'related_pin : "{related}";'))
    refused(tmp_path, lib, LATCH, f"cell {LATCH}: pin {related} is not a port of cells/scratch/{LATCH}.v",
            str(lib))


@pytest.mark.parametrize("declarations", [
    "    output Q   ;\n    input  D, GATE;\n",
    "    output Q   ;\n    input  D,\n           GATE;  // two inputs\n",
    "    output Q   ;\n    input  /* data */ D ; input GATE;\n",
], ids=["one_list", "over_two_lines", "block_comment"])
def test_ports_are_read_from_each_declaration(tmp_path, declarations):
    scratch(tmp_path, garble("    output Q   ;\n    input  D   ;\n    input  GATE;\n", declarations))
    lines = filled_lines(tmp_path, LIB, LATCH)
    assert [re.sub(NUMBER, "{}", line) for line in lines] == [form for form, _ in LATCH_BLOCK], lines


@pytest.mark.parametrize("declaration, name", [
    ("    reg  notifier ;\n", "notifier"),
    ("    wire awake ;\n", "awake"),
    ("    reg  buf_Q, notifier ;\n", "notifier"),
], ids=["reg_notifier", "wire_awake", "notifier_in_a_list"])
def test_notifier_or_awake_declared_outside_the_markers_is_refused(tmp_path, declaration, name):
    keep = "" if "buf_Q" in declaration else "    reg  buf_Q  ;\n"
    model = garble("    reg  buf_Q  ;\n", keep + declaration)
    scratch(tmp_path, model)
    refused(tmp_path, LIB, LATCH,
            f"cells/scratch/{LATCH}.v: cell {LATCH}: declares {name} outside the markers, where the block declares it",
            f"cells/scratch/{LATCH}.v")


def test_a_longer_name_than_notifier_outside_the_markers_is_kept(tmp_path):
    scratch(tmp_path, garble("    reg  buf_Q  ;\n", "    reg  buf_Q  ;\n    reg  notifier_q ;\n    wire awake_n ;\n"))
    lines = filled_lines(tmp_path, LIB, LATCH)
    assert [re.sub(NUMBER, "{}", line) for line in lines] == [form for form, _ in LATCH_BLOCK], lines
    region = "\n".join(split(built(tmp_path, LATCH))[1])
    assert re.search(r"^\s*reg  notifier\s*;$", region, re.M), region


def test_notifier_outside_the_markers_of_a_cell_without_checks_is_kept(tmp_path):
    scratch(tmp_path)
    inverter = tmp_path / "cells" / "scratch" / f"{INV}.v"
    declared = garble("    not not0 (Y, A);\n", "    reg  notifier ;\n    not not0 (Y, A);\n")
    inverter.write_text(declared(inverter.read_text()))
    assert filled_lines(tmp_path, LIB, INV) == ["( A => Y ) = ( 0.0561 , 0.0389 ) ;  // delays are tris , tfall"]


def pin_widths(pin, head, high, low):
    """Adds min_pulse_width_high and _low (None: left out) to pin, after its first line head."""
    lines = [f"            min_pulse_width_{side} : {value};\n" for side, value in (("high", high), ("low", low))
             if value is not None]
    return garble(f'pin ("{pin}") {{\n            {head}\n', f'pin ("{pin}") {{\n            {head}\n' + "".join(lines))


INV_A = "capacitance : 0.0024000000;"
LATCH_GATE = "capacitance : 0.0018000000;"
INV_DELAY = "( A => Y ) = ( 0.0561 , 0.0389 ) ;  // delays are tris , tfall"


@pytest.mark.parametrize("high, low", [("0.2500000000", "0.3100000000"), ("0.3100000000", "0.2500000000")],
                         ids=["low_larger", "high_larger"])
def test_pin_pulse_widths_give_width_lines(tmp_path, high, low):
    """min_pulse_width_high gives the posedge $width, _low the negedge one."""
    scratch(tmp_path)
    lib = with_lib(tmp_path, pin_widths("A", INV_A, high, low))
    assert filled_lines(tmp_path, lib, INV) == [
        INV_DELAY,
        f"$width ( posedge A &&& awake , {float(high)} , 0 , notifier ) ;",
        f"$width ( negedge A &&& awake , {float(low)} , 0 , notifier ) ;",
    ]
    region = "\n".join(split(built(tmp_path, INV))[1])
    assert re.search(r"^\s*wire awake\s*;$", region, re.M) and re.search(r"^\s*reg  notifier\s*;$", region, re.M)


@pytest.mark.parametrize("high, low, line", [
    ("0.2500000000", None, "$width ( posedge A &&& awake , 0.25 , 0 , notifier ) ;"),
    (None, "0.3100000000", "$width ( negedge A &&& awake , 0.31 , 0 , notifier ) ;"),
], ids=["high_alone", "low_alone"])
def test_pin_pulse_width_alone(tmp_path, high, low, line):
    scratch(tmp_path)
    lib = with_lib(tmp_path, pin_widths("A", INV_A, high, low))
    assert filled_lines(tmp_path, lib, INV) == [INV_DELAY, line]


def test_pin_pulse_widths_are_converted_to_the_model_unit(tmp_path):
    """A Liberty in ps: 250 ps and 310 ps are 0.25 and 0.31 in the model's ns."""
    scratch(tmp_path)
    lib = with_lib(tmp_path, garble('time_unit : "1ns"', 'time_unit : "1ps"'),
                   pin_widths("A", INV_A, "250.00", "310.00"))
    lines = filled_lines(tmp_path, lib, INV)
    assert [re.sub(NUMBER, "{}", line) for line in lines[1:]] == [
        "$width ( posedge A &&& awake , {} , 0 , notifier ) ;", "$width ( negedge A &&& awake , {} , 0 , notifier ) ;"]
    assert [float(re.findall(NUMBER, line)[0]) for line in lines[1:]] == pytest.approx([0.25, 0.31], rel=1e-12)


@pytest.mark.parametrize("high, posedge", [("0.3000000000", 0.3), ("0.2000000000", 0.2216)],
                         ids=["pin_larger", "table_larger"])
def test_pin_pulse_width_and_table_give_the_larger(tmp_path, high, posedge):
    """GATE's min_pulse_width group gives posedge 0.2216; with min_pulse_width_high the larger is written."""
    scratch(tmp_path)
    lib = with_lib(tmp_path, pin_widths("GATE", LATCH_GATE, high, "0.1500000000"))
    lines = filled_lines(tmp_path, lib, LATCH)
    widths = [line for line in lines if line.startswith("$width")]
    assert widths == [f"$width ( posedge GATE &&& awake , {posedge} , 0 , notifier ) ;",
                      "$width ( negedge GATE &&& awake , 0.15 , 0 , notifier ) ;"], lines


@pytest.mark.parametrize("value, message", [
    ("0.2x50000000", "cell ixsafe__tinv_1: pin A: cannot read min_pulse_width_high: '0.2x50000000' is not a number"),
    ("", "min_pulse_width_high has no value"),
], ids=["garbled", "empty"])
def test_pin_pulse_width_unreadable_is_refused(tmp_path, value, message):
    scratch(tmp_path)
    lib = with_lib(tmp_path, garble(f"            {INV_A}\n",
                                    f"            {INV_A}\n            min_pulse_width_high : {value};\n"))
    refused(tmp_path, lib, INV, message, str(lib))


USAGE = "specify.tcl: ERROR: usage: tclsh char/specify.tcl LIB.lib [CELL ...]"


def configured_and_built(tmp_path):
    """The scratch models, a configuration naming both cells and a built model of each; the models' folder."""
    scratch(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "ixsafe.toml").write_text(f'[library]\ncells = ["{LATCH}", "{INV}"]\n')
    out = tmp_path / "build" / "verilog"
    out.mkdir(parents=True)
    for cell in (LATCH, INV):
        (out / f"{cell}.v").write_text(f"built {cell}\n")
    return out


@pytest.mark.parametrize("args, why", [
    ([], "no LIB given"),
    (["--help"], "'--help' is not a .lib file"),
    ([LATCH], f"'{LATCH}' is not a .lib file"),                # the cell where LIB goes
    ([LATCH, "LIB"], f"'{LATCH}' is not a .lib file"),         # the two swapped
    (["LIB", LATCH, f"{INV}.v"], f"'{INV}.v' is not a cell name"),  # a good cell, then a file name
    (["LIB", f"{LATCH}-", INV], f"'{LATCH}-' is not a cell name"),
], ids=["none", "option", "cell_only", "swapped", "bad_second_cell", "bad_first_cell"])
def test_usage_error_deletes_nothing(tmp_path, args, why):
    out = configured_and_built(tmp_path)
    result = subprocess.run([tool("tclsh"), str(SCRIPT), *[str(LIB) if a == "LIB" else a for a in args]],
                            cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1, result.stdout + result.stderr
    assert result.stderr == f"{USAGE} ({why})\n", result.stderr
    assert {p.name: p.read_text() for p in out.iterdir()} == {f"{c}.v": f"built {c}\n" for c in (LATCH, INV)}


def test_liberty_named_but_missing_is_no_usage_error(tmp_path):
    """Just past the usage rules: a LIB named *.lib that is not there fails after removing the models
    of the cells (here those of the configuration), as for any failed cell."""
    out = configured_and_built(tmp_path)
    result = run(tmp_path, tmp_path / "nowhere.lib")
    assert result.returncode == 1, result.stdout + result.stderr
    assert result.stderr == (f"specify.tcl: ERROR: {tmp_path / 'nowhere.lib'}: no such Liberty file"
                             f" (cells: {LATCH} {INV})\n"), result.stderr
    assert not list(out.iterdir())


# ---- The clock mux: a clear arc (and preset), recovery and removal

MUX = "ixsafe__clkmux2gf_1"
MUX_MODEL = ROOT / "cells" / "clkmux2gf" / f"{MUX}.v"
MUX_LIB = CASES / "clkmux_case.lib"
MUX_BENCH = ROOT / "tests" / "cases" / f"{MUX}_tb.v"
# The values from a hand calculation: delays at the smallest slew and second load, constraints at the smallest
# slews. RESET_B's recovery to A0 is the larger of 0.213 (when S, first) and 0.187 (when !S),
# its removal the larger of -0.041 (first) and -0.022 (second).
MUX_PATHS = [
    "( A0 => X ) = ( 0.115 , 0.109 ) ;  // delays are tris , tfall",
    "( A1 => X ) = ( 0.117 , 0.111 ) ;  // delays are tris , tfall",
    "( negedge RESET_B => ( X +: RESET_B ) ) = ( 0.225 ) ;  // delay is tfall",
]
MUX_CHECKS = [
    "$width ( negedge RESET_B &&& awake , 0.312 , 0 , notifier ) ;",
    "$recrem ( posedge RESET_B , posedge A0 , 0.213 , -0.022 , notifier , awake , awake ) ;",
    "$recrem ( posedge RESET_B , posedge A1 , 0.224 , -0.033 , notifier , awake , awake ) ;",
    "$setuphold ( posedge A0 , posedge S , 0.152 , -0.061 , notifier , awake , awake ) ;",
    "$setuphold ( posedge A0 , negedge S , 0.138 , -0.047 , notifier , awake , awake ) ;",
    "$setuphold ( posedge A1 , posedge S , 0.156 , -0.064 , notifier , awake , awake ) ;",
    "$setuphold ( posedge A1 , negedge S , 0.141 , -0.05 , notifier , awake , awake ) ;",
]
MUX_CLEAR = 'timing_sense : "positive_unate";\n                timing_type : "clear";'
MUX_A1_X = 'related_pin : "A1";\n                timing_sense : "positive_unate";\n                timing_type : "combinational";'
MUX_A1_REMOVAL = 'related_pin : "A1";\n                timing_type : "removal_rising";'
MUX_A1_RECOVERY = 'related_pin : "A1";\n                timing_type : "recovery_rising";\n                rise_constraint'


def mux_scratch(tmp_path, *edits):
    """TMP/cells/scratch/ with the clock mux's model, and TMP/case.lib: clkmux_case.lib through edits."""
    folder = tmp_path / "cells" / "scratch"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(MUX_MODEL, folder / MUX_MODEL.name)
    text = MUX_LIB.read_text()
    for edit in edits:
        text = edit(text)
    lib = tmp_path / "case.lib"
    lib.write_text(text)
    return lib


def test_mux_block_by_hand(tmp_path):
    lib = mux_scratch(tmp_path)
    assert filled_lines(tmp_path, lib, MUX) == MUX_PATHS + MUX_CHECKS
    region = "\n".join(split(built(tmp_path, MUX))[1])
    assert "A recovery or removal limit likewise" in region
    # the dlhr model's block has no recovery or removal, and so not that line
    scratch(tmp_path)
    again = run(tmp_path, LIB, LATCH)
    assert again.returncode == 0, again.stdout + again.stderr
    assert "recovery" not in "\n".join(split(built(tmp_path, LATCH))[1])


@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]], ids=["no_power_pins", "USE_POWER_PINS"])
def test_mux_filled_model_compiles_passes_its_bench_and_yosys_reads_it(tmp_path, defines):
    lib = mux_scratch(tmp_path)
    result = run(tmp_path, lib, MUX)
    assert result.returncode == 0, result.stdout + result.stderr
    model = tmp_path / "build" / "verilog" / f"{MUX}.v"
    plain = subprocess.run([tool("iverilog"), "-g2012", "-Wall", *defines, "-o", str(tmp_path / "plain.vvp"), str(model)],
                           capture_output=True, text=True, timeout=60)
    assert plain.returncode == 0 and not (plain.stdout + plain.stderr).strip(), plain.stdout + plain.stderr
    build = subprocess.run([tool("iverilog"), "-g2012", "-gspecify", *defines, "-o", str(tmp_path / "tb.vvp"),
                            str(MUX_BENCH), str(model)], capture_output=True, text=True, timeout=60)
    said = [line for line in (build.stdout + build.stderr).splitlines()
            if line.strip() and "warning: Timing checks are not supported." not in line]
    assert build.returncode == 0 and not said, build.stdout + build.stderr
    sim = subprocess.run([tool("vvp"), "-n", str(tmp_path / "tb.vvp")], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    assert sim.returncode == 0 and re.search(r"^PASS \d+ checks$", sim.stdout, re.M), sim.stdout + sim.stderr
    netlist = tmp_path / "model.json"
    synth = subprocess.run([tool("yosys"), "-q", "-p", f"read_verilog {' '.join(defines)} {model}; proc; opt; "
                            f"check -assert; write_json {netlist}"],
                           cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert synth.returncode == 0, synth.stdout + synth.stderr
    types = sorted(c["type"] for c in json.loads(netlist.read_text())["modules"][MUX]["cells"].values()
                   if c["type"] in ("$adff", "$adlatch", "$dlatch"))
    assert types == ["$adff", "$adff", "$adlatch", "$adlatch", "$dlatch"], types


@pytest.mark.parametrize("kind, sense, table, line", [
    ("clear", "negative_unate", "cell_fall", "( posedge RESET_B => ( X : RESET_B ) ) = ( 0.225 ) ;  // delay is tfall"),
    ("preset", "positive_unate", "cell_rise", "( posedge RESET_B => ( X +: RESET_B ) ) = ( 0.225 ) ;  // delay is tris"),
    ("preset", "negative_unate", "cell_rise", "( negedge RESET_B => ( X : RESET_B ) ) = ( 0.225 ) ;  // delay is tris"),
], ids=["clear_negative", "preset_positive", "preset_negative"])
def test_mux_clear_and_preset_forms(tmp_path, kind, sense, table, line):
    """The edge from the type and sense; +: for positive_unate, : (never -:, which Yosys refuses) else."""
    edits = [garble(MUX_CLEAR, f'timing_sense : "{sense}";\n                timing_type : "{kind}";')]
    if table == "cell_rise":
        edits.append(garble('cell_fall ("del_1_3_4") {\n                    values("0.2110000000',
                            'cell_rise ("del_1_3_4") {\n                    values("0.2110000000'))
    lib = mux_scratch(tmp_path, *edits)
    lines = filled_lines(tmp_path, lib, MUX)
    assert lines == MUX_PATHS[:2] + [line] + MUX_CHECKS, lines
    model = tmp_path / "build" / "verilog" / f"{MUX}.v"
    synth = subprocess.run([tool("yosys"), "-q", "-p", f"read_verilog {model}"], cwd=tmp_path,
                           capture_output=True, text=True, timeout=60)
    assert synth.returncode == 0, synth.stdout + synth.stderr


@pytest.mark.parametrize("edit, lines", [
    # removal against A1's falling edge: neither pair has both, each is written alone
    (garble(MUX_A1_REMOVAL, MUX_A1_REMOVAL.replace("removal_rising", "removal_falling")),
     ["$recovery ( posedge RESET_B &&& awake , posedge A1 &&& awake , 0.224 , notifier ) ;",
      "$removal ( posedge RESET_B &&& awake , negedge A1 &&& awake , -0.033 , notifier ) ;"]),
    # recovery from fall_constraint: negedge RESET_B
    (garble(MUX_A1_RECOVERY, MUX_A1_RECOVERY.replace("rise_constraint", "fall_constraint")),
     ["$recovery ( negedge RESET_B &&& awake , posedge A1 &&& awake , 0.224 , notifier ) ;",
      "$removal ( posedge RESET_B &&& awake , posedge A1 &&& awake , -0.033 , notifier ) ;"]),
], ids=["removal_on_falling_edge", "recovery_on_fall_constraint"])
def test_mux_recovery_and_removal_alone(tmp_path, edit, lines):
    lib = mux_scratch(tmp_path, edit)
    got = filled_lines(tmp_path, lib, MUX)
    assert got == MUX_PATHS + MUX_CHECKS[:2] + lines + MUX_CHECKS[3:], got
    model = tmp_path / "build" / "verilog" / f"{MUX}.v"
    synth = subprocess.run([tool("yosys"), "-q", "-p", f"read_verilog {model}"], cwd=tmp_path,
                           capture_output=True, text=True, timeout=60)
    assert synth.returncode == 0, synth.stdout + synth.stderr


@pytest.mark.parametrize("edit, message", [
    (garble(MUX_CLEAR, 'timing_type : "clear";'),
     "pin X: timing (related_pin RESET_B, clear): timing_sense '': a clear arc needs positive_unate or negative_unate"),
    (garble(MUX_CLEAR, 'timing_sense : "non_unate";\n                timing_type : "clear";'),
     "timing_sense 'non_unate': a clear arc needs positive_unate or negative_unate"),
    # a preset arc of the other sense on the same edge (negedge RESET_B)
    (garble(MUX_A1_X, 'related_pin : "RESET_B";\n                timing_sense : "negative_unate";\n'
                      '                timing_type : "preset";'),
     "the path from negedge RESET_B to X has clear or preset arcs of both timing senses"),
    # an edge arc on the clear arc's path
    (garble(MUX_A1_X, 'related_pin : "RESET_B";\n                timing_sense : "positive_unate";\n'
                      '                timing_type : "falling_edge";'),
     "path RESET_B to X: negedge RESET_B has a clear or preset arc and a negedge arc"),
    (garble(MUX_A1_RECOVERY, MUX_A1_RECOVERY.replace("rise_constraint", "rise_transition")),
     "pin RESET_B: timing (related_pin A1, recovery_rising): no rise_constraint or fall_constraint"),
], ids=["clear_without_sense", "clear_non_unate", "clear_and_preset_senses", "clear_and_edge_arc",
        "recovery_without_constraint"])
def test_mux_garbled_arcs_are_refused(tmp_path, edit, message):
    lib = mux_scratch(tmp_path, edit)
    refused(tmp_path, lib, MUX, message, str(lib))
