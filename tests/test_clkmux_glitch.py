"""Tests of the pure procs of benches/clkmux_glitch.tcl (namespace glitch), without ngspice.

The bench is sourced (it runs its main only as the script) and its procs are called on numbers and
on waveforms built here: each a dict {time {...} NAME {...}} as cm::read_wave gives it, 1.8 V.
Covered: the clock trains and rising edges, the splitting of an input over the chain of PWL
sources and the clock's pulse source, the sweep's S edges and the nominal end of a switch, the
settling time, the value at a time, the first crossing, and the bookkeeping of judged runs.
Two cases found here were mended in the bench: next_rise at an edge whose float quotient rounded
up a period, and at at the run's last sample.
tclsh missing makes the tests fail, not skip. Every pytest.approx here has its own abs and rel=0.
"""

import re
from pathlib import Path

import pytest

from tclrun import run_tcl

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "clkmux_glitch.tcl"
VDD = 1.8
SLEW = 53.1329e-12               # the bench's tt ramp (20-80%)
RAMP = SLEW / 0.6                # its 0-100% ramp (ch::ramp)
P0 = 10e-9
P1 = 16.18e-9


def tcl(tmp_path, body, slew=SLEW):
    """Runs body after sourcing the bench and setting glitch::vdd and glitch::slew as main does;
    returns tclsh's stdout lines."""
    setup = f"set glitch::vdd {VDD}\nset glitch::slew {slew}\n"
    return run_tcl(tmp_path, [BENCH], setup + body, tmp_path).split("\n")


def status(line):
    """A line 'STATUS|MESSAGE' from `puts [catch {...} m]|$m`."""
    code, _, message = line.partition("|")
    return code, message


def floats(line):
    return [float(x) for x in line.split()]


def tcl_edges(edges):
    return " ".join(f"{{{t!r} {SLEW!r}}}" for t in edges)


# ---- clocks: train and next_rise ---------------------------------------------------------------

def test_train_starts_at_t0_steps_half_periods_and_stops_before_t1(tmp_path):
    lines = tcl(tmp_path, """
        puts [glitch::train 10e-9 10e-9 39.999e-9 5e-11]
        puts [glitch::train 10e-9 10e-9 40.001e-9 5e-11]
        puts [glitch::train 5e-9 16.18e-9 29.2e-9 7e-11]
        puts [glitch::train 5e-9 16.18e-9 29.3e-9 7e-11]
        puts [llength [glitch::train 10e-9 10e-9 9.999e-9 5e-11]]
    """)
    edges = [floats(e) for e in re.findall(r"\{([^}]*)\}", lines[0])]
    assert [t for t, _ in edges] == pytest.approx([10e-9, 15e-9, 20e-9, 25e-9, 30e-9, 35e-9], abs=1e-18, rel=0)
    assert all(s == 5e-11 for _, s in edges)
    # t1 just past the edge at 40 ns: that edge is in
    assert len(re.findall(r"\{", lines[1])) == 7
    # A1 from 5 ns: 5, 13.09, 21.18, then 29.27 ns only when t1 is past it
    edges = [floats(e) for e in re.findall(r"\{([^}]*)\}", lines[2])]
    assert [t for t, _ in edges] == pytest.approx([5e-9, 13.09e-9, 21.18e-9], abs=1e-18, rel=0)
    assert all(s == 7e-11 for _, s in edges)
    assert floats(re.findall(r"\{([^}]*)\}", lines[3])[-1])[0] == pytest.approx(29.27e-9, abs=1e-18, rel=0)
    assert lines[4] == "0"


@pytest.mark.parametrize("first, p, t, wanted", [
    (10e-9, P0, 0.0, 10e-9),                 # before the first edge
    (10e-9, P0, 10e-9, 10e-9),               # at the first edge
    (10e-9, P0, 20e-9, 20e-9),               # at a later edge
    (10e-9, P0, 30e-9, 30e-9),
    (10e-9, P0, 15e-9, 20e-9),               # between edges
    (10e-9, P0, 20.001e-9, 30e-9),           # just after an edge
    (10e-9, P0, 19.999e-9, 20e-9),           # just before one
    (P1, P1, 33e-9, 48.54e-9),
    (P1, P1, 32.35e-9, 32.36e-9),
])
def test_next_rise_at_before_and_after_an_edge(tmp_path, first, p, t, wanted):
    got = float(tcl(tmp_path, f"puts [glitch::next_rise {first!r} {p!r} {t!r}]")[0])
    assert got == pytest.approx(wanted, abs=1e-18, rel=0)


@pytest.mark.parametrize("first, p, t", [(10e-9, P0, 40e-9), (10e-9, P0, 70e-9), (P1, P1, 48.54e-9)])
def test_next_rise_at_an_edge_whose_quotient_rounds_up(tmp_path, first, p, t):
    got = float(tcl(tmp_path, f"puts [glitch::next_rise {first!r} {p!r} {t!r}]")[0])
    assert got == pytest.approx(t, abs=1e-18, rel=0)


# ---- input: the chain of sources ---------------------------------------------------------------

def pwl_at(points, t):
    """The value at t of PWL points [t0, v0, t1, v1, ...] as ngspice holds it (flat outside)."""
    pts = list(zip(points[::2], points[1::2]))
    if t <= pts[0][0]:
        return pts[0][1]
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if t0 <= t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return pts[-1][1]


def wanted_at(v0, edges, t, ramp=RAMP):
    """The input itself: starts at v0 (0/1), each edge a straight ramp (0-100%) centred on its
    time, alternately away from and back to v0."""
    share, level = float(v0), v0
    for e in sorted(edges):
        level = 1 - level
        a, b = e - ramp / 2, e + ramp / 2
        share += (1 if level else -1) * (0.0 if t <= a else 1.0 if t >= b else (t - a) / (b - a))
    return VDD * min(1.0, max(0.0, share))


def alter_lines(tmp_path, pin, spec, slew=SLEW):
    """glitch::input's lines for pin, or ('error', message)."""
    lines = tcl(tmp_path, f"""
        if {{[catch {{glitch::input {pin} {{{spec}}}}} out]}} {{
            puts "error|$out"
        }} else {{
            foreach line $out {{
                puts $line
            }}
        }}
    """, slew)
    lines = [line for line in lines if line]
    if lines and lines[0].startswith("error|"):
        return "error", lines[0][6:]
    return lines


def chain(pin, lines):
    """The PWL points of sources 1 .. 4 of pin's chain, from its alter lines."""
    found = {}
    for line in lines:
        m = re.fullmatch(rf"alter @v{pin}_(\d)\[pwl\] = \[ (.*) \]", line)
        if m:
            found[int(m.group(1))] = [float(x) for x in m.group(2).split()]
    assert sorted(found) == [1, 2, 3, 4], lines
    return [found[k] for k in (1, 2, 3, 4)]


def highs(points):
    """The high pulses a source holds: its rises through 50%, plus one if it starts high."""
    values = points[1::2]
    rises = sum(1 for a, b in zip(values, values[1:]) if a < VDD / 2 <= b)
    return rises + (values[0] > VDD / 2)


def pulse_edges(v0, count, ends_high=False):
    """Edges of count high pulses (an initial high counted when v0 is 1), 2 ns high, 3 ns low,
    from 10 ns; ends_high leaves the last one unfinished."""
    edges, t = [], 10e-9
    if v0:
        edges.append(t)          # the initial high ends at 10 ns
        t += 3e-9
        count -= 1
    for k in range(count):
        edges.append(t)
        if not (ends_high and k == count - 1):
            edges.append(t + 2e-9)
        t += 5e-9
    return edges


def check_sum(pin, lines, v0, edges, ramp=RAMP):
    """The chain's PWLs (and a clock's zeroed pulse source) add up to the input at sample times."""
    sources = chain(pin, lines)
    end = max(edges) + 5e-9
    times = [k * 25e-12 for k in range(int(end / 25e-12) + 1)]
    times += [e + d for e in edges for d in (-ramp / 4, 0.0, ramp / 4)]
    for t in times:
        total = sum(pwl_at(points, t) for points in sources)
        assert total == pytest.approx(wanted_at(v0, edges, t, ramp), abs=1e-6, rel=0), t
    return sources


@pytest.mark.parametrize("pin", ["s", "a0"])
def test_an_input_of_more_than_a_group_is_split_and_adds_up(tmp_path, pin):
    """20 high pulses: 16 on the first source, 4 on the second, the others at 0."""
    edges = pulse_edges(0, 20)
    lines = alter_lines(tmp_path, pin, f"0 {{{tcl_edges(edges)}}}")
    sources = check_sum(pin, lines, 0, edges)
    assert [highs(s) for s in sources] == [16, 4, 0, 0]
    assert sources[2] == [0.0, 0.0] and sources[3] == [0.0, 0.0]
    if pin == "a0":
        # a clock's pulse source is held at 0 V when the pin is given a PWL
        assert lines[0] == "alter @va0_p[pulse] = [ 0 0 1e-9 1e-10 1e-10 1e-9 3e-9 ]"
        assert len(lines) == 5
    else:
        assert len(lines) == 4


def test_an_input_that_starts_high_is_split_and_adds_up(tmp_path):
    """High at first (a pulse of its own), then 19 more: the first source starts high, the second
    starts low."""
    edges = pulse_edges(1, 20)
    sources = check_sum("s", alter_lines(tmp_path, "s", f"1 {{{tcl_edges(edges)}}}"), 1, edges)
    assert [highs(s) for s in sources] == [16, 4, 0, 0]
    assert sources[0][1] == VDD and sources[1][1] == 0.0


def test_an_input_held_high_without_edges(tmp_path):
    sources = chain("s", alter_lines(tmp_path, "s", "1 {}"))
    assert [pwl_at(s, 5e-9) for s in sources] == [VDD, 0.0, 0.0, 0.0]


@pytest.mark.parametrize("v0, count, ends_high, fails", [
    (0, 64, False, False),
    (0, 64, True, False),        # the 64th high unfinished
    (0, 65, False, True),
    (0, 65, True, True),
    (1, 64, False, False),       # the initial high counts
    (1, 65, False, True),
])
def test_more_than_chain_times_group_pulses_fails(tmp_path, v0, count, ends_high, fails):
    edges = pulse_edges(v0, count, ends_high)
    got = alter_lines(tmp_path, "s", f"{v0} {{{tcl_edges(edges)}}}")
    if fails:
        assert got[0] == "error" and "input s has more than 64 high pulses" in got[1]
    else:
        assert got[0] != "error", got
        assert [highs(s) for s in check_sum("s", got, v0, edges)] == [16, 16, 16, 16]


def test_a_pulse_spec_gives_the_pulse_source_its_clock(tmp_path):
    """Slew 60 ps: ramp 100 ps; first rise at 10 ns, period 10 ns: td = 10 - 0.05 = 9.95 ns,
    pw = 5 - 0.1 = 4.9 ns; the chain's PWLs all at 0."""
    lines = alter_lines(tmp_path, "a0", "pulse 10e-9 10e-9 60e-12")
    m = re.fullmatch(r"alter @va0_p\[pulse\] = \[ (.*) \]", lines[0])
    assert m, lines[0]
    assert floats(m.group(1)) == pytest.approx([0, 1.8, 9.95e-9, 1e-10, 1e-10, 4.9e-9, 10e-9], abs=1e-18, rel=0)
    assert chain("a0", lines) == [[0.0, 0.0]] * 4
    # A1 at the bench's tt ramp: td = 16.18 - 0.0442774 ns, pw = 8.09 - 0.0885548 ns
    lines = alter_lines(tmp_path, "a1", f"pulse {P1!r} {P1!r} {SLEW!r}")
    values = floats(re.fullmatch(r"alter @va1_p\[pulse\] = \[ (.*) \]", lines[0]).group(1))
    assert values == pytest.approx([0, 1.8, 16.1357226e-9, 88.5548e-12, 88.5548e-12, 8.0014452e-9, 16.18e-9],
                                   abs=1e-16, rel=0)


@pytest.mark.parametrize("slew", [53.1329e-12, 79.3701e-12])
def test_the_sweeps_s_input_stays_under_4000_characters_a_line(tmp_path, slew):
    """ngspice drops alter lines of about 4000 characters: the sweep's 64 pulses of S fill the
    chain's four sources, none of them past that, and they add up to the input."""
    lines = tcl(tmp_path, """
        lassign [glitch::sweep_edges] edges until
        puts [lmap e $edges {lindex $e 0}]
        foreach line [glitch::input s [list 0 $edges]] {
            puts $line
        }
    """, slew)
    lines = [line for line in lines if line]
    edges = floats(lines[0])
    alters = lines[1:]
    assert len(edges) == 128 and len(alters) == 4
    assert max(len(line) for line in alters) < 4000
    sources = check_sum("s", alters, 0, edges, slew / 0.6)
    assert [highs(s) for s in sources] == [16, 16, 16, 16]


# ---- the sweep's edges and the end of a switch -------------------------------------------------

def sweep(tmp_path):
    """The sweep's edge times, its until, and switch_end of each edge (rising at even places)."""
    lines = tcl(tmp_path, """
        lassign [glitch::sweep_edges] edges until
        puts [lmap e $edges {lindex $e 0}]
        puts [lsort -unique [lmap e $edges {lindex $e 1}]]
        puts $until
        set k 0
        puts [lmap e $edges {glitch::switch_end [lindex $e 0] [expr {[incr k] % 2}]}]
    """)
    return floats(lines[0]), lines[1], float(lines[2]), floats(lines[3])


def test_sweep_edges_alternate_at_their_offsets_each_after_the_switch_before(tmp_path):
    edges, slews, until, ends = sweep(tmp_path)
    assert len(edges) == 2 * 64 and float(slews) == SLEW
    for i, t in enumerate(edges):
        k, rising = i // 2, i % 2 == 0
        p = P0 if rising else P1
        nearest = round(t / p) * p           # the clock's rising edges are at multiples of p
        assert t - nearest == pytest.approx(((k + 0.5) / 64 - 0.5) * p, abs=1e-15, rel=0), i
        if i:
            assert t > ends[i - 1], i
    assert until == ends[-1]
    # a hand calculation (MARGIN 1.5 ns): k = 0 rising, offset -4.921875 ns: A0's edge at 40 ns, S at
    # 35.078125 ns; its switch ends at A1's rise after 40 + 5 + 1.5 ns (48.54) + 8.09 + 1.5 =
    # 58.13 ns. k = 0 falling, offset -7.96359375 ns: A1's edge after 58.13 + 7.96 = 66.09 ns is
    # 80.9 ns, S at 72.93640625 ns; its switch ends at A0's rise after 80.9 + 8.09 + 1.5 (100 ns)
    # + 5 + 1.5 = 106.5 ns. k = 1 rising, offset -4.765625 ns: A0's edge after 111.27 ns is
    # 120 ns, S at 115.234375 ns.
    assert edges[:3] == pytest.approx([35.078125e-9, 72.93640625e-9, 115.234375e-9], abs=1e-18, rel=0)
    assert ends[:2] == pytest.approx([58.13e-9, 106.5e-9], abs=1e-18, rel=0)


@pytest.mark.parametrize("t, rising, wanted", [
    (35.078125e-9, 1, 58.13e-9),   # A0 at 40, A1 after 46.5 at 48.54, + 8.09 + 1.5 (MARGIN)
    (72.93640625e-9, 0, 106.5e-9), # A1 at 80.9, A0 after 90.49 at 100, + 5 + 1.5
    (38.4e-9, 1, 58.13e-9),        # S 1.6 ns before A0's edge at 40 ns: that edge
    (39.0e-9, 1, 74.31e-9),        # S 1 ns before it (within MARGIN): A0 at 50, A1 at 64.72
    (30.8e-9, 0, 56.5e-9),         # S 1.56 ns before A1's edge at 32.36: that edge, A0 after 41.95 at 50
    (32.0e-9, 0, 66.5e-9),         # S 0.36 ns before it: A1 at 48.54, A0 after 58.13 at 60, + 5 + 1.5
])
def test_switch_end_by_hand(tmp_path, t, rising, wanted):
    got = float(tcl(tmp_path, f"puts [glitch::switch_end {t!r} {rising}]")[0])
    assert got == pytest.approx(wanted, abs=1e-18, rel=0)


# ---- waveforms: settle, at, first_crossing -----------------------------------------------------

def wave_text(times, vectors):
    """A Tcl dict {time {...} NAME {...} ...} of the times and vectors {name: values}."""
    parts = [f"time {{{' '.join(repr(t) for t in times)}}}"]
    parts += [f"{name} {{{' '.join(repr(v) for v in values)}}}" for name, values in vectors.items()]
    return " ".join(parts)


def sampled(corners, times):
    """The PWL corners [(t, v), ...] at the times (flat outside)."""
    return [pwl_at([x for c in corners for x in c], t) for t in times]


def digital(edges, times, ramp=50e-12, high=False):
    """A 0/VDD waveform at the times turning over at each edge (straight ramps centred on it)."""
    level = VDD if high else 0.0
    corners = [(0.0, level)]
    for t in edges:
        corners += [(t - ramp / 2, level), (t + ramp / 2, VDD - level)]
        level = VDD - level
    return sampled(corners, times)


SETTLE_T = [0, 1e-9, 1.5e-9, 2e-9, 2.5e-9, 3e-9, 4e-9, 5e-9, 5.5e-9, 6e-9, 8e-9, 9e-9]
RISE = [0, 0, 0.45, 0.9, 1.35, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8]


def settle(tmp_path, values, frm=1e-9, to=8.5e-9):
    wave = wave_text(SETTLE_T, {"xdut.s0": values})
    return status(tcl(tmp_path, f"puts [catch {{glitch::settle {{{wave}}} xdut.s0 {frm!r} {to!r}}} m]|$m")[0])


@pytest.mark.parametrize("values, frm, wanted", [
    (RISE, 1e-9, 2e-9),                                      # in the band (above 1.62 V) from 3 ns
    (RISE, 2.5e-9, 0.5e-9),                                  # from outside the band
    (RISE[:8] + [1.5, 1.8, 1.8, 1.8], 1e-9, 5e-9),           # out at 5.5 ns and back at 6 ns
    (RISE[:8] + [1.63, 1.8, 1.8, 1.8], 1e-9, 2e-9),          # a dip that stays in the band
    (RISE[:10] + [1.8, 0.9], 1e-9, 2e-9),                    # a glitch after the window
    ([1.8 - v for v in RISE], 1e-9, 2e-9),                   # falling: below 0.18 V from 3 ns
    ([1.8 - v for v in RISE[:10]] + [0.17, 0.9], 1e-9, 2e-9),
])
def test_settle_is_the_last_entry_into_the_band(tmp_path, values, frm, wanted):
    code, message = settle(tmp_path, values, frm)
    assert code == "0", message
    assert float(message) == pytest.approx(wanted, abs=1e-18, rel=0)


@pytest.mark.parametrize("last", [0.9, 1.61, 0.19])
def test_settle_fails_outside_the_band_at_the_windows_end(tmp_path, last):
    """The last sample within the window (8 ns) mid-rail, or just outside either band."""
    code, message = settle(tmp_path, RISE[:10] + [last, 1.8])
    assert code == "1"
    assert message == "clkmux_glitch: xdut.s0 is not within 10% of a rail 7.500 ns after 1.000 ns"


AT_WAVE = wave_text([0, 1e-9, 2e-9], {"x": [0, 1.8, 0.9]})


def test_at_interpolates_as_a_share_of_the_supply(tmp_path):
    lines = tcl(tmp_path, f"""
        foreach t {{0 0.25e-9 1e-9 1.5e-9 1.9e-9}} {{
            puts [glitch::at {{{AT_WAVE}}} x $t]
        }}
    """)
    # 0.45 V of 1.8 at 0.25 ns; 1.35 V at 1.5 ns; 0.99 V at 1.9 ns
    assert floats(" ".join(lines)) == pytest.approx([0, 0.25, 1.0, 0.75, 0.55], abs=1e-12, rel=0)


@pytest.mark.parametrize("t", ["-1e-12", "2.5e-9"])
def test_at_a_time_outside_the_run_fails(tmp_path, t):
    code, message = status(tcl(tmp_path, f"puts [catch {{glitch::at {{{AT_WAVE}}} x {t}}} m]|$m")[0])
    assert code == "1" and "lies outside the run" in message


def test_at_the_last_sample_is_inside_the_run(tmp_path):
    code, message = status(tcl(tmp_path, f"puts [catch {{glitch::at {{{AT_WAVE}}} x 2e-9}} m]|$m")[0])
    assert code == "0" and float(message) == pytest.approx(0.5, abs=1e-12, rel=0)


CROSS_T = [k * 7e-12 for k in range(int(10e-9 / 7e-12) + 1)]
CROSS_WAVE = wave_text(CROSS_T, {"xdut.e1": digital([2e-9, 5e-9, 8e-9], CROSS_T)})


@pytest.mark.parametrize("sense, after, wanted", [
    (1, 0, 2e-9), (1, 3e-9, 8e-9), (0, 0, 5e-9), (0, 4.9e-9, 5e-9),
])
def test_first_crossing_finds_the_first_of_its_sense_after_t(tmp_path, sense, after, wanted):
    line = tcl(tmp_path, f"puts [glitch::first_crossing {{{CROSS_WAVE}}} xdut.e1 {sense} {after!r}]")[0]
    assert float(line) == pytest.approx(wanted, abs=1e-15, rel=0)


@pytest.mark.parametrize("sense, after, says", [
    (0, 6e-9, "xdut.e1 does not fall after 6.000 ns"),
    (1, 8.5e-9, "xdut.e1 does not rise after 8.500 ns"),
])
def test_a_missing_crossing_fails(tmp_path, sense, after, says):
    code, message = status(tcl(tmp_path, f"puts [catch {{glitch::first_crossing {{{CROSS_WAVE}}} xdut.e1 {sense} {after!r}}} m]|$m")[0])
    assert code == "1" and message == f"clkmux_glitch: {says}"


# ---- judge: the bookkeeping of the runs --------------------------------------------------------

JUDGE_T = [k * 10e-12 for k in range(2001)]          # 0 to 20 ns


def judged(x_edges, xm_edges, e1_rise, e1_end=1.0, e0_end=0.0):
    """A run: x and xm with their edges, e1 rising at e1_rise to e1_end of VDD and e0 falling at
    10 ns to e0_end (100 ps ramps)."""
    e0 = sampled([(0, VDD), (9.95e-9, VDD), (10.05e-9, e0_end * VDD)], JUDGE_T)
    e1 = sampled([(0, 0), (e1_rise - 50e-12, 0), (e1_rise + 50e-12, e1_end * VDD)], JUDGE_T)
    return wave_text(JUDGE_T, {"x": digital(x_edges, JUDGE_T), "xm": digital(xm_edges, JUDGE_T),
                               "xdut.e0": e0, "xdut.e1": e1})


# x's narrowest 1 ns in A, 2 ns in B; xm's 1.5 ns in A, 0.8 ns in B. Both enables above 0.18 V:
# from 8.96 to 10.04 ns in A (1.08 ns), from 9.46 ns in B (0.58 ns).
RUN_A = (judged([2e-9, 3e-9, 6e-9, 9e-9], [2e-9, 4.5e-9, 6e-9, 9e-9], 9e-9), 1e-9, 1.08e-9)
RUN_B = (judged([2e-9, 4e-9, 6e-9, 9e-9], [2e-9, 2.8e-9, 6e-9, 9e-9], 9.5e-9), 2e-9, 0.58e-9)


def judge(tmp_path, runs):
    """glitch::judge sweep on each (wave, select) in turn, with a fresh tally as main sets it;
    returns the tally as a dict of floats."""
    calls = "\n".join(f"glitch::judge sweep {{{w}}} 1e-9 {{{s}}}" for w, s in runs)
    lines = tcl(tmp_path, f"""
        set glitch::tally [dict create both_on 0 missed 0]
        {calls}
        puts "@@ $glitch::tally"
    """)
    tally = next(line for line in lines if line.startswith("@@ ")).split()[1:]
    return {k: float(v) for k, v in zip(tally[::2], tally[1::2])}


@pytest.mark.parametrize("order", ["AB", "BA"])
def test_judge_keeps_the_shortest_pulse_and_sums_both_on_in_either_order(tmp_path, order):
    runs = {"A": RUN_A, "B": RUN_B}
    tally = judge(tmp_path, [(runs[r][0], 1) for r in order])
    assert tally["sweep"] == pytest.approx(1e-9, abs=1e-15, rel=0)
    assert tally["mux2_sweep"] == pytest.approx(0.8e-9, abs=1e-15, rel=0)
    assert tally["both_on"] == pytest.approx(1.66e-9, abs=1e-15, rel=0)
    assert tally["missed"] == 0


@pytest.mark.parametrize("e1_end, e0_end, select, missed", [
    (1.0, 0.0, 1, 0),
    (1.0, 0.0, 0, 1),            # S selects A0, whose enable is off at the end
    (1.0, 0.0, "", 0),           # no selection judged
    (0.91, 0.0, 1, 0),
    (0.89, 0.0, 1, 1),           # the selected enable just short of 90%
    (1.0, 0.09, 1, 0),
    (1.0, 0.11, 1, 1),           # the other one just above 10%
])
def test_judge_counts_a_run_whose_selected_enable_is_not_on_at_its_end(tmp_path, e1_end, e0_end, select, missed):
    wave = judged([2e-9, 3e-9, 6e-9, 9e-9], [2e-9, 4.5e-9, 6e-9, 9e-9], 9e-9, e1_end, e0_end)
    assert judge(tmp_path, [(wave, select)])["missed"] == missed
    # twice, the misses add up
    assert judge(tmp_path, [(wave, select), (wave, select)])["missed"] == 2 * missed
