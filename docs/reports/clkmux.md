# ixsafe__clkmux2gf_1, part 1: the circuit and its glitch proof on the schematic

Issue 12 (design review R3, R8, R9, R13, R14; second review S2 to S5; review T1, T3, T4). What
was built, what was run, and the figures. The circuit, its pins and its behaviour are in
docs/datasheets/ixsafe__clkmux2gf_1.md; the schematic and its state table are
cells/clkmux2gf/ixsafe__clkmux2gf_1.cdl.

## What was built

- **Schematic** (cells/clkmux2gf/ixsafe__clkmux2gf_1.cdl, written by hand, 120 devices): one side
  is the subcircuit ixsafe__clkmux2gf_1_side, placed twice (XSIDE0, XSIDE1), as the layout will
  place one drawn side twice (R13). Per side: a clock buffer, the sampled input
  d = NOR(select, other enable, other synchroniser) (S4: the other side's state is sampled with
  the select, ahead of the synchroniser), a rising-edge flip-flop with asynchronous clear (the
  synchroniser s), a latch open while the clock is low with asynchronous clear (the enable e), and
  N = NAND(A, e). Shared: a reset buffer, the select latch sl (open while the mux is settled,
  s0 e0 or s1 e1, or in reset; frozen through a switch: S2, T1), and X = NAND(N0, N1).
- **Output stage sized for T4** (runs T4a below): the whole A-to-X path's rise/fall skew at
  ss_100C_1v60 with the bench's ramps is +7.7 ps (X's high pulse minus A0's), against at most 25.
- **Verilog model** (cells/clkmux2gf/ixsafe__clkmux2gf_1.v): the same five stored values and
  edges; its specify block is made by char/specify.tcl from the tt Liberty (`make
  schematic-verilog`); its bench tests/cases/ixsafe__clkmux2gf_1_tb.v (tests/test_clkmux_model.py)
  walks the state table both ways, reverses S after each step, resets from mid-switch states, and
  watches that e0 and e1 are never both 1.
- **Liberty** (lib/schematic/ixsafe__CORNER.lib, made by `make schematic-lib`: char/ kind clkmux
  on the schematic, char/clkmux.tcl): internal pins IS0 IS1 IE0 IE1 ISL declared before their ff
  and latch groups; 7x7 A0-to-X, A1-to-X and RESET_B clear arcs; 3x3 setup and hold of S against
  A0 and A1, recovery and removal of RESET_B against both; input capacitance and energy; leakage
  in three states. Area 0: there is no layout. 66.1 CPU minutes for the three corners (39 jobs,
  4 workers, 16.8 minutes), so CI takes the committed files; signoff's arcs check simulates their
  tables afresh on each run.
- **The probe configuration** signoff/clkmux_schematic.toml (kind models, netlist the CDL; it
  names the locked file's three corners itself): liberty, logic, arcs, the Verilog model's
  [[rebuilt]] pair, and the cell's own benches with rows that hold the schematic to the locked
  bounds. signoff/clkmux_schematic_release.toml runs the glitch bench at every corner (CI runs it
  at ss only; see CI below).
- **Benches**: clkmux_glitch (benches/clkmux_glitch.tcl, pulses by benches/clkmux_procs.tcl),
  clkmux_constraints (benches/clkmux_constraints.tcl), and the comparison clkmux of bench kit
  (docs/reports/kit.md, runs KM1 to KM3).
- **Tests**: tests/test_clkmux_pulses.py (the pulse measurement: a pulse just under and over a
  bound, the narrowest in both orders, runts that never cross half the supply, garbled and
  truncated waveforms, and a measured pulse train against its known widths), tests/test_clkmux_
  glitch.py (the bench's procedures), tests/test_clkmux_constraints.py, tests/test_char_clkmux.py,
  tests/test_clkmux_model.py, and additions to tests/test_kit_procs.py and tests/test_specify.py.

## Runs

| run | command | date (UTC) | what it gave |
|-----|---------|------------|--------------|
| T4a | a one-off deck (not kept): the CDL with the output stage's widths replaced, A0 clocked at 10 ns with ramps of the bench's slew, 9.5 fF on X, reset released, S = 0; X's high pulse against A0's, for seven sizings | 2026-12-20, about 14:05 | the sizing below |
| P3 | `signoff run signoff/clkmux_schematic_release.toml` in /work/main on commit a85515f (963bea5 changes only how the benches read signoff's environment) | 2026-12-20 16:17 to 16:39, 21.5 minutes wall, 60.1 CPU minutes, on 8 cores beside CI run C8J | SIGNOFF PASS: lock, liberty (22 items), logic (6), arcs (99), spec (4 rows and the stretch row at every corner); every figure of the glitch bench below |
| KM1 to KM3 | docs/reports/kit.md | 2026-12-20 14:32 to 14:37 | the kit comparison |
| CB1 to CB3 | `signoff sim signoff/clkmux_schematic.toml clkmux_constraints --schematic --corner CORNER`, one corner at a time | 2026-12-20, about 15:15 to 15:20 | the constraint figures below; 30 to 34 s a corner |
| P1, P2 | `signoff run signoff/clkmux_schematic.toml` on the working tree before commit b14e57f, and `make schematic` on b14e57f | 2026-12-20 15:18, 15:34 | not kept: P1 stopped at ss on the bench's step check (a 50 ps step; 4.9 ps off the 10 ps widths), P2 was stopped at ff on the same check; they led to the 25 ps step |

## The output stage (design review T4)

X = NAND(N0, N1), N = NAND(A, e): two stages from A to X. T4a, X's high pulse minus A0's (the
rise/fall skew of the whole A-to-X path), for the stage's widths (N's pull-ups, X's pull-downs,
X's pull-ups), at ss_100C_1v60 with 79.4 ps ramps:

| N pull-up | X pull-down | X pull-up | ss | tt | ff |
|-----------|-------------|-----------|----|----|----|
| 0.64 | 0.65 | 1.0 | +23.0 ps | | |
| 1.0 | 0.65 | 1.0 | -6.1 ps | | |
| 0.64 | 0.84 | 1.0 | -4.6 ps | -8.5 ps | -16.9 ps |
| 0.64 | 0.65 | 0.84 | -2.7 ps | -9.4 ps | -15.3 ps |
| **0.64** | **0.74** | **1.0** | **+7.7 ps** | **-1.3 ps** | **-12.3 ps** |

The last (bold) is drawn. The held pulses of the glitch bench (P3) confirm it: dcd_pct at ss
0.099% of A0's half-period (4.95 ps) and 0.030% of A1's (2.46 ps), under the 1% bound and the
25 ps the issue sets on the skew.

## The glitch bench (benches/clkmux_glitch.tcl)

What it runs is in its header: the held runs (S at 0 and at 1; the runt ratio's denominator at
the bench's step, the duty-cycle distortion from a second pass at a 10 ps step), the sweep (S
rising at 64 offsets spread over A0's period around its sampling edge and falling at 64 over
A1's, each after the previous switch's nominal end, in two transients), the decision points
(S's time bisected, 10 steps, to the decision point of s0, s1 and the select latch sl, and the
phase of one clock's rising edge to the other side's enable falling, phase0 and phase1; the whole
switch at both ends of the last bracket), S reversed after each step of a switch both ways (the
steps read from a first run's waveforms), reset from 72 stored states (all 32 of s0 e0 s1 e1 sl
with S = 0 and with S = 1, A1 stopped; 8 with S = 1, A0 stopped), and one clock stopped and both
stopped (reported). Every run's X is measured by benches/clkmux_procs.tcl: pulses between 50%
crossings, and any excursion past 10% of the supply that never crosses 50% as a pulse of width 0.

The step: ngspice's largest step is 25 ps (TSTEP). The held runs are made again at 10 ps, and the
shift of each held pulse's width between the two must be the same, within 2.5 ps, for every pulse
of a level, or the bench stops: the runt ratio then compares pulses measured alike. At 50 ps the
shifts lay up to 5.9 ps apart at ff (P1, P2 and the runs in the bench's comment); at 25 ps, 0.7
to 1.2 ps is the largest shift (step_error_ps below).

Figures of P3 (the rows of signoff/clkmux_schematic_release.toml; signoff/clkmux_schematic.toml,
which CI runs, has them at ss only):

| figure | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 | row |
|--------|--------------|--------------|--------------|-----|
| runt_ratio | 0.99986 | 0.99980 | 0.99967 | at least 0.999: met |
| dcd_pct (%) | 0.146 | 0.099 | 0.348 | at most 1: met |
| pulse_over_half | 0.99895 | 0.99885 | 0.99643 | stretch, at least 1: missed |
| missed | 0 | 0 | 0 | at most 0: met |
| both_on_ps | 0 | 0 | 0 | at most 0: met |
| narrowest_held_ps | 4995.44 | 4995.22 | 4983.78 | |
| shortest_ps | 4994.76 | 4994.23 | 4982.15 | |
| of it: sweep_ps, decide_ps, reverse_ps, reset_ps | 4994.81, 4994.76, 4994.76, 4994.77 | 4994.23, 4995.09, 4995.08, 5004.07 | 4982.15, 4982.63, 4982.63, 4983.62 | |
| dcd_pct_s0, dcd_pct_s1 (%) | 0.098, 0.146 | 0.099, 0.030 | 0.348, 0.292 | |
| step_error_ps | 0.68 | 0.68 | 1.17 | |
| settle_ps s0, s1, sl, phase0, phase1 | 351, 351, 593, 401, 351 | 979, 654, 1164, 704, 704 | 176, 226, 477, 276, 232 | |
| sync_fmax_mhz | 1247 | 511 | 1812 | |
| mux2_1: narrowest_held_ps, shortest_ps, runt_ratio | 4902.62, 0, 0 | 4827.92, 0, 0 | 4952.16, 0, 0 | reported |
| stopped: pulses after a switch to A1 stopped; both stopped | 0; 0 | 0; 0 | 0; 0 | reported |
| minutes (one thread) | 21.0 | 21.0 | 21.5 | |

- Every switch, reversal and reset ended with the enable that S selects on and the other off;
  no run had both enables on; reset cleared s0 e0 s1 e1 and held X low, with sl at S.
- The shortest pulse of any run is within 1.7 ps of the narrowest held pulse at every corner
  (runt_ratio 0.99967 to 0.99986): the switches pass whole pulses. pulse_over_half, the shortest
  pulse over A0's half-period, misses 1 by the A-to-X skew (R9), as the locked stretch row
  expects.
- sky130_fd_sc_hd__mux2_1 on the same runs (held and sweep) gave excursions that never crossed
  half the supply (width 0) at every corner: the runts the request describes.
- Decision points: the bisection's last bracket is 1.95 ps wide (1.46 ps for sl, whose bracket
  is 1.5 ns); at its ends, s settles 176 to 979 ps after the sampling edge, sl 477 to 1164 ps after
  A0's edge. sync_fmax_mhz takes the longest of s0, s1, phase0 and phase1 and asks the synchroniser
  to settle within the high half-period, before the enable latch opens (on the safe side: the
  latch closes a half-period later): **511 MHz at ss_100C_1v60**, against 100 and 62 MHz for the
  bench's clocks. The settling time at a bracket this wide is not the worst a synchroniser can
  take: closer to the decision point it grows by tau ln(1/distance); no MTBF is computed.
- One clock stopped: S rising towards a stopped A1 leaves X low (no pulse after the switch
  started); both stopped: X low. The datasheet says both clocks must run through a switch.

## Constraints (benches/clkmux_constraints.tcl; CB1 to CB3)

At the middle point of each 3x3 table (500 ps on both axes), the edge placed at the Liberty's
value, judged on s0 or s1 by the Liberty's definitions (10% push-out for setup and recovery,
10% of the swing for hold and removal), and 30% short of it (towards failing; reported):

| constraint | tt (ps, short) | ss | ff |
|---|---|---|---|
| setup of S, A0 | 255.5, fails short | 398.7, fails | 185.2, fails |
| hold of S, A0 | -221.4, fails | -358.8, fails | -154.3, fails |
| setup of S, A1 | 391.8, fails | 518.3, fails | 324.1, fails |
| hold of S, A1 | -357.7, fails | -498.3, fails | -293.2, fails |
| recovery of RESET_B, A0 and A1 | 51.8, fails | 100.2, fails | 31.3, fails |
| removal of RESET_B, A0 and A1 | -17.3, holds | -60.1, fails | 0.0, holds |

All eight hold at their Liberty values at every corner (constraints_failed 0, row
clkmux_constraints_hold). signoff's arcs check does not simulate these for this cell ("no allowed
input sequence shows them"), hence this bench. Some table points are exactly 0.000 ns where the
limit falls within one bisection step below zero (char/ rounds to the safe side).

## Misses and weak points

- **The A1 path** is slower than the kit mux's (KM1 to KM3: A1 to X 1.045 to 1.106 of its
  delay) while the A0 path is faster (0.83 to 0.90): side 1's N drives the lower nfet of X's
  NAND. Listed (request:case:clkmux_a1_delay) for part 2, whose binding rows would miss it.
- **pulse_over_half** (stretch) is missed at every corner by the A-to-X skew (R9).
- **The bench's cost**: 21 minutes of one thread a corner (P3), so CI runs it at ss only
  (signoff/clkmux_schematic.toml) and signoff/clkmux_schematic_release.toml at every corner at
  release (request:release:clkmux_glitch_all_corners on the pending list).
- **The Liberty is not remade in CI** (66 CPU minutes); signoff's arcs check simulates its tables
  on every run, and the model's [[rebuilt]] pair holds the specify block to it. Its area is 0 (no
  layout).
- **The kit mux's area** is 148.9 um2 from the kit Liberty, not the issue's "about 157"; the
  locked goal (90.08 um2, 72 sites) was set from 157.
- **Settling times** are at a 2 ps bracket, not the worst case of a synchroniser; no MTBF.
- The reset runs force stored states through 10 mS sources while both clocks are high; a state
  that the cell's loops cannot hold (e.g. s0 set against its master) is what the loops make of it
  when the force is released, before reset.
