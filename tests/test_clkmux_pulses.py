"""Tests of benches/clkmux_procs.tcl (the measures of the clock-mux glitch bench), without ngspice.

Waveforms are built here from 50% edge times (50 ps ramps at 1.8 V) and sampled every 7 ps, so
each crossing falls between samples. Cases in tests/cases/clkmux/ (written for these tests):
- small.txt: four rows of two vectors in ngspice 45's `wrdata` format; empty.txt, garbled.txt (a
  letter O in a number), truncated.txt (a last row cut short), backwards.txt, repeated.txt (a time
  not after the one before), disagree.txt (the two time columns of a row differ), onerow.txt;
- train.sp and train.txt: a PWL pulse train of known widths, its `wrdata` output from one ngspice 45
  run (train.sp's first lines say how it was run). The tests read train.txt; they do not run ngspice.
tclsh missing makes the tests fail, not skip. Every pytest.approx here has its own abs and rel=0.
"""

import re
from pathlib import Path

import pytest

from tclrun import run_tcl

ROOT = Path(__file__).resolve().parent.parent
PROCS = ROOT / "benches" / "clkmux_procs.tcl"
CASES = ROOT / "tests" / "cases" / "clkmux"
VDD = 1.8
RAMP = 50e-12
STEP = 7e-12


def tcl(tmp_path, body):
    """Runs body after sourcing benches/clkmux_procs.tcl; returns tclsh's stdout lines."""
    return run_tcl(tmp_path, [PROCS], body, tmp_path).split("\n")


def status(line):
    """A line 'STATUS|MESSAGE' from `puts [catch {...} m]|$m`."""
    code, _, message = line.partition("|")
    return code, message


def sample(corners, end):
    """The PWL corners [(t, v), ...] sampled every STEP from 0 to end: Tcl lists of times and values."""
    times = [k * STEP for k in range(int(end / STEP) + 1)]
    values = []
    for t in times:
        for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
            if t0 <= t <= t1:
                values.append(v0 + (v1 - v0) * (t - t0) / (t1 - t0))
                break
        else:
            values.append(corners[-1][1])
    return " ".join(f"{t:.12e}" for t in times), " ".join(f"{v:.12e}" for v in values)


def train(edges, end, high=False, extra=()):
    """A digital waveform whose 50% edges are at the times edges (starting low unless high), with the
    extra corners (t, v) added: the Tcl lists of times and values."""
    level = VDD if high else 0.0
    corners = [(0.0, level)]
    for t in edges:
        corners += [(t - RAMP / 2, level), (t + RAMP / 2, VDD - level)]
        level = VDD - level
    return sample(sorted(corners + list(extra) + [(end, level)]), end)


def pulses(tmp_path, wave, more=""):
    """cm::pulses of the waveform (times, values) ?from to?: a list of (start, end, level, width)."""
    times, values = wave
    lines = tcl(tmp_path, f"""
        foreach p [cm::pulses {{{times}}} {{{values}}} {VDD} {more}] {{
            puts $p
        }}
    """)
    return [tuple(float(x) for x in line.split()) for line in lines if line]


# ---- widths against a bound -------------------------------------------------------------------

@pytest.mark.parametrize("width, passes", [(4.999e-9, False), (5.001e-9, True)])
@pytest.mark.parametrize("high", [False, True])
def test_a_pulse_just_under_and_just_over_a_bound(tmp_path, width, passes, high):
    """A 5 ns bound: one pulse 1 ps under it, one 1 ps over, high and low."""
    times, values = train([1e-9, 1e-9 + width, 7e-9 + width], 9e-9 + width, high=high)
    line = tcl(tmp_path, f"""
        set p [cm::narrowest [cm::pulses {{{times}}} {{{values}}} {VDD}]]
        puts "$p [expr {{[lindex $p 3] >= 5e-9}}]"
    """)[0].split()
    start, end, level, got, ok = (float(x) for x in line)
    assert got == pytest.approx(width, abs=1e-15, rel=0)
    assert start == pytest.approx(1e-9, abs=1e-15, rel=0) and level == (0 if high else 1)
    assert bool(ok) == passes


# ---- picks: the narrowest pulse, the greatest distortion ---------------------------------------

@pytest.mark.parametrize("highs, which", [
    ((1.2e-9, 3e-9, 3.1e-9), 0),     # narrow first
    ((3.1e-9, 3e-9, 1.2e-9), 2),     # narrow last
    ((3e-9, 1.2e-9, 3.1e-9), 1),
])
def test_the_narrowest_pulse_in_any_order(tmp_path, highs, which):
    edges, t = [], 1e-9
    for width in highs:
        edges += [t, t + width]
        t += width + 2e-9          # each low 2 ns, wider than any high
    times, values = train(edges, edges[-1] + 1e-9)
    assert [p[2] for p in pulses(tmp_path, (times, values))] == [1, 0, 1, 0, 1]     # the last high is the last pulse
    start, end, level, width = (float(x) for x in tcl(tmp_path, f"puts [cm::narrowest [cm::pulses {{{times}}} {{{values}}} {VDD}]]")[0].split())
    assert start == pytest.approx(edges[2 * which], abs=1e-15, rel=0) and level == 1
    assert width == pytest.approx(1.2e-9, abs=1e-15, rel=0)


def test_narrowest_takes_the_earliest_of_equal_widths_and_refuses_none(tmp_path):
    lines = tcl(tmp_path, """
        puts [cm::narrowest {{1e-9 3e-9 1 2e-9} {4e-9 5e-9 0 1e-9} {6e-9 7e-9 1 1e-9}}]
        puts [cm::narrowest {{6e-9 7e-9 1 1e-9} {1e-9 3e-9 1 2e-9} {4e-9 5e-9 0 1e-9}}]
        puts [catch {cm::narrowest {}} m]|$m
    """)
    assert lines[0] == "4e-9 5e-9 0 1e-9" and lines[1] == "4e-9 5e-9 0 1e-9"
    assert status(lines[2])[0] == "1" and "no pulses" in lines[2]


@pytest.mark.parametrize("widths, pct", [
    ("5.3e-9 4.9e-9", 6.0), ("4.9e-9 5.3e-9", 6.0),          # the greater deviation first and last
    ("5.2e-9 4.6e-9", 8.0), ("4.6e-9 5.2e-9", 8.0),          # the greater one short of the half
    ("5e-9", 0.0),
])
def test_dcd_pct_takes_the_greatest_deviation_in_any_order(tmp_path, widths, pct):
    plist = " ".join(f"{{0 {w} 1 {w}}}" for w in widths.split())
    got = float(tcl(tmp_path, f"puts [cm::dcd_pct {{{plist}}} 5e-9]")[0])
    assert got == pytest.approx(pct, abs=1e-9, rel=0)


def test_dcd_pct_refuses_no_pulses_and_a_bad_half(tmp_path):
    lines = tcl(tmp_path, """
        puts [catch {cm::dcd_pct {} 5e-9} m]|$m
        puts [catch {cm::dcd_pct {{0 1e-9 1 1e-9}} 0} m]|$m
    """)
    assert status(lines[0])[0] == "1" and "no pulses" in lines[0]
    assert status(lines[1])[0] == "1" and "half period" in lines[1]


# ---- runts ------------------------------------------------------------------------------------

def bump(t, share, high=False, wide=200e-12):
    """Corners of a triangular excursion from the rail by share of VDD, its tip at t."""
    rail = VDD if high else 0.0
    tip = rail - share * VDD if high else share * VDD
    return [(t - wide / 2, rail), (t, tip), (t + wide / 2, rail)]


def test_a_bump_that_never_crosses_50_percent_is_a_pulse_of_width_0(tmp_path):
    """Low from 3 to 9 ns (between two high pulses): a 40% bump at 5 ns and a 5% ripple at 7 ns;
    high from 9 to 15 ns: a 40% dip at 11 ns."""
    edges = [1e-9, 3e-9, 9e-9, 15e-9, 17e-9]
    extra = bump(5.003e-9, 0.4) + bump(7.003e-9, 0.05) + bump(11.003e-9, 0.4, high=True)
    found = pulses(tmp_path, train(edges, 19e-9, extra=extra))
    widths = [(p[2], round(p[3] * 1e12, 3)) for p in found]
    assert widths == [(1, 2000.0), (0, 6000.0), (1, 0.0), (1, 6000.0), (0, 0.0), (0, 2000.0)]
    assert found[2][0] == found[2][1] == pytest.approx(5.003e-9, abs=STEP, rel=0)
    assert found[4][0] == found[4][1] == pytest.approx(11.003e-9, abs=STEP, rel=0)


@pytest.mark.parametrize("share, runt", [(0.05, False), (0.09, False), (0.11, True), (0.4, True)])
@pytest.mark.parametrize("high", [False, True])
def test_the_rail_band_is_10_percent(tmp_path, share, runt, high):
    """One excursion from either rail, between two crossings; the narrowest then is the runt."""
    edges = [1e-9, 9e-9, 11e-9]
    times, values = train(edges, 13e-9, high=not high, extra=bump(5.003e-9, share, high=high))
    found = pulses(tmp_path, (times, values))
    assert len(found) == 2 + runt
    if runt:
        assert found[1][2:] == ((0 if high else 1), 0.0)
        line = tcl(tmp_path, f"puts [expr {{[lindex [cm::narrowest [cm::pulses {{{times}}} {{{values}}} {VDD}]] 3] >= 1e-12}}]")[0]
        assert line == "0"


def test_the_partial_intervals_are_no_pulses_but_hold_runts(tmp_path):
    """A 40% bump before the first crossing and one after the last; a window from/to in the middle."""
    wave = train([3e-9, 5e-9, 7e-9, 9e-9], 12e-9, extra=bump(1.503e-9, 0.4) + bump(10.503e-9, 0.4))
    found = pulses(tmp_path, wave)
    assert [(p[2], round(p[3] * 1e12, 3)) for p in found] == [(1, 0.0), (1, 2000.0), (0, 2000.0), (1, 2000.0), (1, 0.0)]
    # a window from 4 to 8 ns: only the low pulse from 5 to 7 ns is complete
    assert [(p[2], round(p[3] * 1e12, 3)) for p in pulses(tmp_path, wave, "4e-9 8e-9")] == [(0, 2000.0)]
    # no crossing in the window: the bump alone, or nothing, and the narrowest of nothing fails
    assert [(p[2], p[3]) for p in pulses(tmp_path, wave, "0 2.5e-9")] == [(1, 0.0)]
    times, values = wave
    line = tcl(tmp_path, f"puts [catch {{cm::narrowest [cm::pulses {{{times}}} {{{values}}} {VDD} 2e-9 2.9e-9]}} m]|$m")[0]
    assert status(line)[0] == "1" and "no pulses" in line


# ---- crossings --------------------------------------------------------------------------------

def test_crossings_interpolate_and_count_a_sample_at_the_level_once(tmp_path):
    lines = tcl(tmp_path, """
        puts [cm::crossings {0 1 2 3 4 5 6} {0 0.5 1 1 0.2 0.9 0.9} 0.5]
        puts [cm::crossings {0 1 2 3 4 5} {1 0.5 0.5 0 0.5 0} 0.5]
        puts [cm::crossings {0 1 2 3 4 5} {0 0.5 0.5 1 0.5 1} 0.5]
        puts [catch {cm::crossings {0 1 2} {0 1} 0.5} m]|$m
    """)
    assert lines[0] == "{1 1} {3.625 0} {4.428571428571429 1}"
    # through the level on two samples: once, at the first; touching it from either side: not at all
    assert lines[1] == "{1 0}" and lines[2] == "{1 1}"
    assert status(lines[3])[0] == "1"


# ---- both enables on --------------------------------------------------------------------------

def test_both_on_interpolates_at_10_percent(tmp_path):
    lines = tcl(tmp_path, """
        puts [cm::both_on {0 1e-9 2e-9 3e-9} {0 1.8 1.8 1.8} {1.8 1.8 0 0} 1.8]
        puts [cm::both_on {0 1e-9 2e-9 3e-9} {0 1.8 1.8 1.8} {0 0 0 0} 1.8]
        puts [cm::both_on {0 1e-9 2e-9} {0.19 0.19 0.19} {1.8 1.8 1.8} 1.8]
        puts [cm::both_on {0 1e-9 2e-9} {0.17 0.17 0.17} {1.8 1.8 1.8} 1.8]
        puts [catch {cm::both_on {0 1e-9} {0 1} {0} 1.8} m]|$m
    """)
    # e0 passes 0.18 V at 0.1 ns, e1 at 1.9 ns: 1.8 ns both on
    assert float(lines[0]) == pytest.approx(1.8e-9, abs=1e-18, rel=0)
    assert float(lines[1]) == 0.0
    assert float(lines[2]) == pytest.approx(2e-9, abs=1e-18, rel=0) and float(lines[3]) == 0.0
    assert status(lines[4])[0] == "1"


# ---- reading wrdata ---------------------------------------------------------------------------

def test_a_wrdata_file_reads_as_its_vectors(tmp_path):
    line = tcl(tmp_path, f"puts [cm::read_wave {{{CASES / 'small.txt'}}} {{a b}}]")[0]
    assert line == "time {0.0 1e-10 2e-10 3e-10} a {0.0 0.9 1.8 1.8} b {1.8 0.9 0.0 0.0}"


@pytest.mark.parametrize("case, says", [
    ("none.txt", "there is no wrdata file"),
    ("empty.txt", "the wrdata file is empty"),
    ("garbled.txt", "garbled.txt:3: '1.8000O000e+00' is not a number"),
    ("truncated.txt", "truncated.txt:4: 3 columns, not 4"),
    ("backwards.txt", "backwards.txt:3: time 1e-10 does not follow 2e-10"),
    ("repeated.txt", "repeated.txt:3: time 1e-10 does not follow 1e-10"),
    ("disagree.txt", "disagree.txt:3: the time of b (2.1e-10) is not that of a (2e-10)"),
    ("onerow.txt", "1 row, a waveform needs 2"),
])
def test_a_missing_or_garbled_wrdata_file_fails(tmp_path, case, says):
    line = tcl(tmp_path, f"puts [catch {{cm::read_wave {{{CASES / case}}} {{a b}}}} m]|$m")[0]
    assert status(line)[0] == "1", line
    assert says in line and case in line


# ---- a pulse train measured by ngspice --------------------------------------------------------

def deck_widths():
    """The widths of train.sp's PWL between the middles of its ramps: [(level, width), ...]."""
    text = (CASES / "train.sp").read_text()
    pwl = re.search(r"pwl\((.*?)\)", text.replace("\n+", " "), re.S).group(1).split()
    corners = [(float(t.rstrip("n")) * (1e-9 if t.endswith("n") else 1), float(v)) for t, v in zip(pwl[::2], pwl[1::2])]
    middles = [((t0 + t1) / 2, v1 > v0) for (t0, v0), (t1, v1) in zip(corners, corners[1:]) if v0 != v1]
    return [(int(rise), t1 - t0) for (t0, rise), (t1, _) in zip(middles, middles[1:])]


@pytest.mark.parametrize("node", ["a", "b"])
def test_the_measured_train_has_the_widths_of_its_deck(tmp_path, node):
    wanted = deck_widths()
    assert [round(w * 1e12) for _, w in wanted] == [3000, 1500, 750, 2000]
    lines = tcl(tmp_path, f"""
        set w [cm::read_wave {{{CASES / 'train.txt'}}} {{a b}}]
        puts [llength [dict get $w time]]
        foreach p [cm::pulses [dict get $w time] [dict get $w {node}] {VDD}] {{
            puts $p
        }}
    """)
    assert 100 < int(lines[0]) < 500
    found = [tuple(float(x) for x in line.split()) for line in lines[1:] if line]
    assert [int(p[2]) for p in found] == [level for level, _ in wanted]
    for p, (_, width) in zip(found, wanted):
        assert p[3] == pytest.approx(width, abs=1e-12, rel=0)
