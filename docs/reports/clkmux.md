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

RESULTS
