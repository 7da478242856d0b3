"""Own tests of char/liberty.tcl, the writer of the Liberty files: its tables, its latch group and
its header's units, on made-up results (tests/cases/char/liberty_results.tcl) in which each figure
says which table, row and column it belongs to. The text is read back group by group (a small
reader below), so a table is checked whole: index values, units, and rows by input slew (or by the
enable's slew), columns by load (or by the data's slew). The latch group and the unit lines are
held to the kit's own Liberty (sky130_fd_sc_hd, corner tt_025C_1v80: its library header and cell
dlxtp_1). Garbled or missing results must stop the writer with a message naming the cell and the
corner, and give no text (char/char.tcl then writes no Liberty file). tclsh or PDK_ROOT missing makes the tests fail, not skip.
"""

import os
import re
from pathlib import Path

import pytest

from tclrun import run_tcl

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "char" / "liberty_results.tcl"
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/nonexistent-PDK_ROOT")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

# The kit's index points (char/jobs.tcl), in ns and pF, as the kit writes them.
SLEWS = ["0.0100000000", "0.0230506000", "0.0531329000", "0.1224740000", "0.2823110000", "0.6507430000",
         "1.5000000000"]
LOADS = ["0.0005000000", "0.0013079700", "0.0034215700", "0.0089506200", "0.0234143000", "0.0612504000",
         "0.1602270000"]
CONSTRAINT_SLEWS = ["0.0100000000", "0.5000000000", "1.5000000000"]
WRITE = "puts [liberty::text $corner [list ixsafe__dlhr_1 [list [config::cell ixsafe__dlhr_1] $area $results]] {tclsh char/char.tcl}]"


def tcl(tmp_path, body):
    return run_tcl(tmp_path, [ROOT / "char" / "config.tcl", ROOT / "char" / "liberty.tcl", CASE], body, ROOT)


# ---- a small reader of Liberty text -------------------------------------------------------------

TOKEN = re.compile(r'\s+|\\\n|/\*.*?\*/|"(?P<string>[^"]*)"|(?P<word>[A-Za-z0-9_.+-]+)|(?P<mark>[(){}:;,])', re.S)


class Group:
    """A group: its name, its arguments, its attributes {name: [values]} in order, its groups."""

    def __init__(self, name, args):
        self.name, self.args, self.attrs, self.groups = name, args, {}, []

    def attr(self, name):
        values = self.attrs[name]
        assert len(values) == 1, f"{name} is given {len(values)} times in {self.name} {self.args}"
        return values[0]

    def all(self, name, *args):
        return [g for g in self.groups if g.name == name and (not args or g.args == list(args))]

    def one(self, name, *args):
        found = self.all(name, *args)
        assert len(found) == 1, f"{len(found)} groups {name} {args} in {self.name} {self.args}"
        return found[0]


def tokens(text):
    at = 0
    for match in TOKEN.finditer(text):
        assert match.start() == at, f"the reader cannot read {text[at:at + 40]!r}"
        at = match.end()
        if match.lastgroup:
            yield match.lastgroup, match.group(match.lastgroup)
    assert at == len(text), f"the reader cannot read {text[at:at + 40]!r}"
    yield "end", ""


def read_liberty(text):
    """The top group of a Liberty text (comments dropped); a group's complex attributes, such as
    index_1("...") or capacitive_load_unit(1, "pf"), are attributes whose value is a list."""
    stream = tokens(text)
    top = Group("", [])
    stack = [top]
    look = next(stream)
    while look[0] != "end":
        if look == ("mark", "}"):
            stack.pop()
            look = next(stream)
            continue
        kind, name = look
        assert kind == "word", f"a statement starts with {look}"
        look = next(stream)
        if look == ("mark", ":"):
            value = next(stream)[1]
            assert next(stream) == ("mark", ";"), f"{name} : {value} does not end with ;"
            stack[-1].attrs.setdefault(name, []).append(value)
            look = next(stream)
            continue
        assert look == ("mark", "("), f"{name} is followed by {look}"
        args = []
        for kind, word in stream:
            if (kind, word) == ("mark", ")"):
                break
            if (kind, word) != ("mark", ","):
                args.append(word)
        look = next(stream)
        if look == ("mark", "{"):
            group = Group(name, args)
            stack[-1].groups.append(group)
            stack.append(group)
        else:
            assert look == ("mark", ";"), f"{name}(...) is followed by {look}"
            stack[-1].attrs.setdefault(name, []).append(args)
        look = next(stream)
    assert len(stack) == 1, "a group is not closed"
    return top


def figures(text):
    """The numbers of an index_N or values string "a, b, c"."""
    return text.split(", ")


def table(group):
    """{index_1: [...], index_2: [...], values: [[row], ...]} of a table group, as written."""
    found = {"values": [figures(row) for row in group.attr("values")]}
    for key in ("index_1", "index_2"):
        if key in group.attrs:
            (index,) = group.attr(key)
            found[key] = figures(index)
    return found


def grid(rows, columns, base, sign=1):
    """The case file's TABLE(r, c) = base + r/100 + c/1000, as the writer prints it."""
    return [[f"{sign * (base + r / 100 + c / 1000):.10f}" for c in range(columns)] for r in range(rows)]


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    text = tcl(tmp_path_factory.mktemp("liberty"), WRITE)
    library = read_liberty(text).one("library", "ixsafe__ss_100C_1v60")
    return text, library, library.one("cell", "ixsafe__dlhr_1")


@pytest.fixture(scope="module")
def kit():
    """The kit's library group with its cell dlxtp_1 only (the file is read, the rest skipped)."""
    assert KIT_LIB.is_file(), f"no kit Liberty {KIT_LIB}: is PDK_ROOT set?"
    text = KIT_LIB.read_text()
    start = text.index('    cell ("sky130_fd_sc_hd__dlxtp_1")')
    end = text.index("\n    cell (", start + 1)
    return read_liberty(text[:text.index("/* Wire load tables */")] + text[start:end] + "\n}").one("library")


# ---- the header's units -------------------------------------------------------------------------

UNIT_LINES = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1nW", "current_unit": "1mA",
              "pulling_resistance_unit": "1kohm"}
PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def si(unit, base):
    """The SI size of a declared unit such as "1ns" or (1.0, "pf"), of base unit base (s, F, ...)."""
    if isinstance(unit, list):
        number, name = float(unit[0]), unit[1]
    else:
        number, name = re.fullmatch(r"([0-9.]+)(\D+)", unit).groups()
        number = float(number)
    assert name.lower().endswith(base.lower()), (unit, base)
    return number * PREFIX[name[: len(name) - len(base)].lower()]


def test_header_declares_the_kit_units(written, kit):
    _, library, _ = written
    for name, unit in UNIT_LINES.items():
        assert library.attr(name) == unit
        assert kit.attr(name) == unit
    assert library.attr("capacitive_load_unit") == ["1.0000000000", "pf"] == kit.attr("capacitive_load_unit")


def test_each_figure_is_in_the_declared_unit(written):
    """Times, capacitances, energies, leakage and voltages, converted by the units the header
    declares (energy in capacitance times voltage squared), are the SI results given."""
    _, library, cell = written
    s = si(library.attr("time_unit"), "s")
    farad = si(library.attr("capacitive_load_unit"), "f")
    volt = si(library.attr("voltage_unit"), "v")
    watt = si(library.attr("leakage_power_unit"), "w")
    joule = farad * volt ** 2

    def near(written_figure, si_value, unit):
        return float(written_figure) == pytest.approx(si_value / unit, rel=1e-9, abs=1e-10)

    # voltages and temperature of the corner ss_100C_1v60
    conditions = library.one("operating_conditions", "ss_100C_1v60")
    assert near(conditions.attr("voltage"), 1.60, volt) and near(library.attr("nom_voltage"), 1.60, volt)
    assert float(conditions.attr("temperature")) == 100.0 == float(library.attr("nom_temperature"))
    maps = {args[0]: float(args[1]) for args in library.attrs["voltage_map"]}
    assert maps == {"VGND": 0.0, "VNB": 0.0, "VPB": pytest.approx(1.6 / volt), "VPWR": pytest.approx(1.6 / volt)}
    # leakage of each state, and the cell's the mean of the six
    leakage = [float(g.attr("value")) for g in cell.all("leakage_power")]
    assert leakage == pytest.approx([w / watt for w in (1e-11, 2e-11, 3e-11, 4e-11, 5e-11, 6e-11)])
    assert near(cell.attr("cell_leakage_power"), 3.5e-11, watt)
    # capacitance of the inputs, the output's greatest load
    d, gate, q = cell.one("pin", "D"), cell.one("pin", "GATE"), cell.one("pin", "Q")
    for pin, farads in ((d, (2.1e-15, 2.2e-15, 2.0e-15)), (gate, (1.5e-15, 1.6e-15, 1.4e-15))):
        for key, value in zip(("capacitance", "rise_capacitance", "fall_capacitance"), farads):
            assert near(pin.attr(key), value, farad), (pin.args, key)
    assert near(q.attr("max_capacitance"), 0.160227e-12, farad)
    # a delay, its indexes (slew, load), an output energy, an input energy, a setup time
    arcs = {t.attr("related_pin"): t for t in q.all("timing")}
    cell_rise = table(arcs["D"].one("cell_rise", "del_1_7_7"))
    assert near(cell_rise["values"][2][3], 1.123e-9, s)
    assert near(cell_rise["index_1"][6], 1.5e-9, s) and near(cell_rise["index_2"][6], 0.160227e-12, farad)
    energies = {p.attr("related_pin"): p for p in q.all("internal_power")}
    assert near(table(energies["GATE"].one("rise_power", "power_outputs_1"))["values"][1][4], 2.514e-12, joule)
    assert near(table(d.one("internal_power").one("fall_power", "power_inputs_1"))["values"][0][5], 0.025e-12, joule)
    setup = [t for t in d.all("timing") if t.attr("timing_type") == "setup_falling"][0]
    assert near(table(setup.one("rise_constraint", "vio_3_3_1"))["values"][1][2], 3.112e-9, s)
    assert float(cell.attr("area")) == 32.5312


# ---- the tables ---------------------------------------------------------------------------------

def test_header_templates_name_the_axes(written):
    """del_1_7_7 and power_outputs_1: rows by input slew, columns by load; vio_3_3_1: rows by the
    related (enable) pin's slew, columns by the constrained (data) pin's."""
    _, library, _ = written
    axes = {
        ("lu_table_template", "del_1_7_7"): ["input_net_transition", "total_output_net_capacitance"],
        ("power_lut_template", "power_outputs_1"): ["input_transition_time", "total_output_net_capacitance"],
        ("lu_table_template", "vio_3_3_1"): ["related_pin_transition", "constrained_pin_transition"],
        ("lu_table_template", "constraint_3_0_1"): ["related_pin_transition"],
        ("power_lut_template", "power_inputs_1"): ["input_transition_time"],
    }
    for (kind, name), variables in axes.items():
        template = library.one(kind, name)
        assert [template.attr(f"variable_{n + 1}") for n in range(len(variables))] == variables, name
        assert f"variable_{len(variables) + 1}" not in template.attrs, name


@pytest.mark.parametrize("pin, arc", [("D", 1), ("GATE", 2)])
def test_delay_and_energy_tables_rows_by_slew_columns_by_load(written, pin, arc):
    _, _, cell = written
    q = cell.one("pin", "Q")
    timing = [t for t in q.all("timing") if t.attr("related_pin") == pin]
    assert len(timing) == 1
    for key, k in (("cell_rise", 1), ("cell_fall", 2), ("rise_transition", 3), ("fall_transition", 4)):
        found = table(timing[0].one(key, "del_1_7_7"))
        assert found["index_1"] == SLEWS and found["index_2"] == LOADS, key
        assert found["values"] == grid(7, 7, arc + k / 10), key
    power = [p for p in q.all("internal_power") if p.attr("related_pin") == pin]
    assert len(power) == 1
    for key, k, sign in (("rise_power", 5, 1), ("fall_power", 6, -1)):
        found = table(power[0].one(key, "power_outputs_1"))
        assert found["index_1"] == SLEWS and found["index_2"] == LOADS, key
        assert found["values"] == grid(7, 7, arc + k / 10, sign), key


def test_constraint_tables_rows_by_the_enables_slew(written):
    _, _, cell = written
    d = cell.one("pin", "D")
    kinds = {t.attr("timing_type"): t for t in d.all("timing")}
    assert sorted(kinds) == ["hold_falling", "setup_falling"]
    for kind, base, sign in (("setup_falling", 3, 1), ("hold_falling", 4, -1)):
        assert kinds[kind].attr("related_pin") == "GATE"
        for key, e in (("rise_constraint", 1), ("fall_constraint", 2)):
            found = table(kinds[kind].one(key, "vio_3_3_1"))
            assert found["index_1"] == CONSTRAINT_SLEWS and found["index_2"] == CONSTRAINT_SLEWS
            assert found["values"] == grid(3, 3, base + e / 10, sign), (kind, key)


def test_input_tables_and_pulse_width(written):
    _, _, cell = written
    for pin, p in (("D", 0.01), ("GATE", 0.03)):
        power = cell.one("pin", pin).one("internal_power")
        for key, extra in (("rise_power", 0), ("fall_power", 0.01)):
            found = table(power.one(key, "power_inputs_1"))
            assert found["index_1"] == SLEWS and "index_2" not in found
            assert found["values"] == [[f"{p + extra + r / 1000:.10f}" for r in range(7)]], (pin, key)
    (pulse,) = cell.one("pin", "GATE").all("timing")
    assert pulse.attr("timing_type") == "min_pulse_width" and pulse.attr("related_pin") == "GATE"
    found = table(pulse.one("rise_constraint", "constraint_3_0_1"))
    assert found["index_1"] == CONSTRAINT_SLEWS and found["values"] == grid(1, 3, 5)


# ---- the latch group ----------------------------------------------------------------------------

def arcs_of(cell):
    """(pin, related_pin, timing_type, timing_sense or None, related_output_pin or None) of every
    timing group of the cell, sorted."""
    found = []
    for pin in cell.all("pin"):
        for timing in pin.all("timing"):
            found.append((pin.args[0], timing.attr("related_pin"), timing.attr("timing_type"),
                          timing.attrs.get("timing_sense", [None])[0], timing.attrs.get("related_output_pin", [None])[0]))
    return sorted(found)


def test_latch_group_as_the_kit_writes_it(written, kit):
    _, _, cell = written
    kit_cell = kit.one("cell", "sky130_fd_sc_hd__dlxtp_1")
    latch = cell.one("latch", "IQ", "IQ_N")
    assert latch.attrs == {"data_in": ["D"], "enable": ["GATE"]}
    assert latch.attrs == kit_cell.one("latch", "IQ", "IQ_N").attrs
    assert [p.args[0] for p in cell.all("pin")] == [p.args[0] for p in kit_cell.all("pin")] == ["D", "GATE", "Q"]
    for name in ("D", "GATE", "Q"):
        for key in ("direction", "clock", "function"):
            assert cell.one("pin", name).attrs.get(key) == kit_cell.one("pin", name).attrs.get(key), (name, key)
    assert cell.one("pin", "Q").attr("function") == "IQ"
    assert cell.one("pin", "GATE").attr("clock") == "true" and cell.one("pin", "D").attr("clock") == "false"
    assert arcs_of(cell) == arcs_of(kit_cell) == [
        ("D", "GATE", "hold_falling", None, None), ("D", "GATE", "setup_falling", None, None),
        ("GATE", "GATE", "min_pulse_width", None, "Q"),
        ("Q", "D", "combinational", "positive_unate", None), ("Q", "GATE", "rising_edge", "non_unate", None)]
    whens = [g.attr("when") for g in cell.all("leakage_power")]
    assert whens == [g.attr("when") for g in kit_cell.all("leakage_power")]
    assert whens == ["D&GATE&Q", "!D&!GATE&!Q", "!D&GATE&!Q", "D&!GATE&Q", "D&!GATE&!Q", "!D&!GATE&Q"]


def test_latch_group_follows_the_cells_own_pins(tmp_path):
    """A latch described with other pin names (DIN, EN, Z) is written with those names, not D,
    GATE and Q: the latch group, the function, the arcs and the leakage states."""
    text = tcl(tmp_path, """
        set renamed {}
        dict for {key value} $results {
            dict set renamed [string map {_D _DIN _GATE _EN} $key] $value
        }
        foreach key {capacitance rise_power fall_power} {
            set entry [dict get $renamed inputs $key]
            dict set renamed inputs $key [dict create DIN [dict get $entry D] EN [dict get $entry GATE]]
        }
        set description [dict merge [config::cell ixsafe__dlhr_1] {data DIN enable EN output Z}]
        puts [liberty::text $corner [list ixsafe__other_1 [list $description $area $renamed]] {tclsh char/char.tcl}]
    """)
    cell = read_liberty(text).one("library").one("cell", "ixsafe__other_1")
    assert cell.one("latch", "IQ", "IQ_N").attrs == {"data_in": ["DIN"], "enable": ["EN"]}
    assert cell.one("pin", "Z").attr("function") == "IQ" and cell.one("pin", "EN").attr("clock") == "true"
    assert arcs_of(cell) == [
        ("DIN", "EN", "hold_falling", None, None), ("DIN", "EN", "setup_falling", None, None),
        ("EN", "EN", "min_pulse_width", None, "Z"),
        ("Z", "DIN", "combinational", "positive_unate", None), ("Z", "EN", "rising_edge", "non_unate", None)]
    assert cell.all("leakage_power")[0].attr("when") == "DIN&EN&Z"
    assert cell.attr("cell_footprint") == "ixsafe__other"


@pytest.mark.parametrize("pin", ["data", "enable", "output"])
def test_a_latch_without_one_of_its_pins_stops_the_writer(tmp_path, pin):
    out = tcl(tmp_path, f"""
        set description [dict remove [config::cell ixsafe__dlhr_1] {pin}]
        if {{[catch {{liberty::text $corner [list ixsafe__dlhr_1 [list $description $area $results]] {{tclsh char/char.tcl}}}} message]}} {{
            puts "stopped|$message"
        }}
    """)
    assert out.startswith("stopped|") and "ixsafe__dlhr_1" in out and pin in out, out


# ---- garbled or missing results ----------------------------------------------------------------

GARBLED = {
    "a delay table short of a row": "dict set results delay_D cell_rise [lrange [dict get $results delay_D cell_rise] 0 end-1]",
    "a delay row short of a value": "dict set results delay_GATE rise_transition [lreplace [dict get $results delay_GATE rise_transition] 3 3 [lrange [lindex [dict get $results delay_GATE rise_transition] 3] 0 end-1]]",
    "a delay table given as one row": "dict set results delay_D fall_power [concat {*}[dict get $results delay_D fall_power]]",
    "a setup table with a row too many": "dict set results setup_D rise [concat [dict get $results setup_D rise] [lrange [dict get $results setup_D rise] end end]]",
    "a pulse width short of a slew": "dict set results pulse_GATE high [lrange [dict get $results pulse_GATE high] 0 end-1]",
    "an input energy short of a slew": "dict set results inputs rise_power GATE [lrange [dict get $results inputs rise_power GATE] 1 end]",
    "a NaN delay": "dict set results delay_D cell_fall [lreplace [dict get $results delay_D cell_fall] 2 2 {1e-10 1e-10 nan 1e-10 1e-10 1e-10 1e-10}]",
    "an infinite leakage": "dict set results leakage states [lreplace [dict get $results leakage states] 0 0 {{1 1 1} inf}]",
    "a garbled hold time": "dict set results hold_D fall [lreplace [dict get $results hold_D fall] 1 1 {1e-10 1.2.3e-10 1e-10}]",
    "no hold results": "dict unset results hold_D",
    "a leakage state missing": "dict set results leakage states [lrange [dict get $results leakage states] 0 end-1]",
    "a leakage state twice": "dict set results leakage states [lreplace [dict get $results leakage states] 1 1 [lindex [dict get $results leakage states] 0]]",
    "a capacitance without its fall value": "dict set results inputs capacitance D {2.1e-15 2.2e-15}",
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_or_missing_results_stop_the_writer(tmp_path, case):
    out = tcl(tmp_path, f"""
        {GARBLED[case]}
        if {{[catch {{{WRITE}}} message]}} {{
            puts "stopped|$message"
        }}
    """)
    assert out.startswith("stopped|"), f"{case}: the writer gave a text:\n{out[:300]}"
    assert "ixsafe__dlhr_1" in out and "ss_100C_1v60" in out, out


def test_a_corner_with_a_garbled_supply_stops_the_writer(tmp_path):
    out = tcl(tmp_path, f"""
        dict set corner vdd 1.6V
        if {{[catch {{{WRITE}}} message]}} {{
            puts "stopped|$message"
        }}
    """)
    assert out.startswith("stopped|") and "1.6V" in out, out
