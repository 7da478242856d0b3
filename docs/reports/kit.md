# Against the kit: ixsafe__dlhr_1, three dlxtp_1 voted by a maj3_1, and one dlxtp_1

Issue 10, items 1 and 2 (second review, case 5). The bench is benches/kit.tcl with its procedures
in benches/kit_procs.tcl, run by signoff as `[[bench]] kit` of signoff/ixsafe.toml; five binding
rows there (dlhr_kit_gate_q_rise, _gate_q_fall, _d_q_rise, _d_q_fall, _write_energy: at most 1)
take its figures dlhr_over_tmr_*. Its own tests are tests/test_kit_procs.py (cases in
tests/cases/kit/).

## Runs

| run | command | date (UTC) | what it gave |
|-----|---------|------------|--------------|
| K1 | `signoff sim signoff/ixsafe.toml kit --corner tt_025C_1v80` in /work/main (the working tree on commit e7044ab; this issue's files not committed) | 2026-12-20 10:10:38, 28 s | every figure at tt below; bench minutes 0.361 |
| K2 | the same, `--corner ss_100C_1v60` | 2026-12-20 10:11:06, 27 s | every figure at ss; 0.337 |
| K3 | the same, `--corner ff_n40C_1v95` | 2026-12-20 10:11:33, 30 s | every figure at ff; 0.384 |
| X1 | a one-off script (not kept) sourcing benches/kit.tcl with five designs, each one dlxtp_1 loaded by index_2 points 1, 3, 4, 5, 6 of the kit table, at each corner, on three netlists of dlxtp_1: signoff's extraction (as K1 to K3), the same without its wiring capacitors (devices with their diffusion areas only), and the kit's own SPICE netlist (libs.ref/sky130_fd_sc_hd/spice: devices without diffusion areas or wiring); header of K1, K3, and for ss K1's with the ss corner files, 100 C and 1.6 V | 2026-12-20, about 10:12 | the table "Where the Liberty and the bench part" below |
| X2 | the bench run directly with tclsh at tt, with TMAX 10 ps (not 50 ps), and with 20 ns steps (not 10 ns) | 2026-12-20, about 10:09 | the figures' numerical spread |
| X3 | a one-off ngspice deck: one extracted inv_1 with A low and one with A high, DC operating point at gmin 1e-15, headers as in X1 | 2026-12-20, about 10:13 | inv_1 leakage, for the kit's ss Liberty below |
| X4 | the bench run directly with tclsh at tt, with the kit's SPICE netlists of dlxtp_1, maj3_1 and inv_1 in place of signoff's extraction | 2026-12-20, about 10:01 | dlxtp_cap's leakage against the table with the kit's netlist |

## What the bench does

One ngspice session a corner (char/session.tcl, one thread) on signoff's extraction of
ixsafe__dlhr_1, sky130_fd_sc_hd__dlxtp_1, _maj3_1 and _inv_1, with the corner's models. One deck
holds every design side by side, each from its own supply (VPWR, VPB), on the same two input
sources:

- dlhr: ixsafe__dlhr_1; tmr: three dlxtp_1 sharing D and GATE, their Qs into a maj3_1's A, B, C,
  output X; dlxtp: one dlxtp_1. Each output drives the inputs of four inv_1, whose outputs are
  open and whose supply is a separate source (their own switching is not charged to the design;
  charging their inputs is).
- Inputs: straight ramps whose 20-80% time is point 3 of the input-transition index of dlxtp_1's
  GATE-to-Q cell_rise table in the corner's kit Liberty: 53.1329 ps at tt and ff, 79.3701 ps at
  ss (the kit's ss grid is another).
- Fourteen edges 10 ns apart (kit::KINDS latch): GATE falls with D low; D rises; GATE rises (GATE
  to Q, Q rising) and falls; a GATE pulse with D = Q = 1; D falls; GATE rises (GATE to Q, Q
  falling) and falls; a GATE pulse with D = Q = 0; GATE rises and stays; D rises and falls (D to
  Q). Delays are 50% to 50% of vdd, from the input's edge to the output's first crossing in the
  step, which must have the wanted sense; the output must start and end within 10% of its rails,
  and stay there in every step that does not switch it.
- Write energy: vdd times the charge from the design's VPWR (a sense integrator, as in
  char/jobs.tcl) from where GATE's rising ramp starts to 10 ns after GATE's falling edge, less the
  leakage over that window (the mean of the two values below). D's edge, 10 ns earlier with GATE
  low, is outside the window; write_energy_with_d starts the window at D's ramp. The figure is the
  greater of Q rising and Q falling. GATE-pulse energy: the same for a pulse with D = Q, the
  greater of Q = 0 and Q = 1.
- Leakage: a hold run per stored value (GATE falls with D = Q, then 1 ms), the mean power over
  its last half at gmin 1e-15 S; its two quarters must agree within 5%. The end of a 10 ns step
  is no place for it: a node of dlxtp_1 that creeps to its rail after GATE falls still drew
  3.4 nA 4 to 6 ns later (a trial run), against 5.5 pA after 1 ms.
- A fourth design, dlxtp_cap, one dlxtp_1 into a capacitor of point 4 of the same table's load
  index (8.95062 fF at tt, 13.073 fF at ss, 10.3278 fF at ff), gives dlxtp_1 at a point of the
  kit's tables; the table entries are printed beside it.

## Figures (K1, K2, K3)

dlhr / tmr / dlxtp:

| figure | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|--------|--------------|--------------|--------------|
| GATE to Q, Q rising (ps) | 449 / 463 / 367 | 718 / 751 / 593 | 325 / 342 / 270 |
| GATE to Q, Q falling (ps) | 557 / 461 / 309 | 878 / 791 / 527 | 387 / 319 / 218 |
| D to Q, Q rising (ps) | 372 / 487 / 392 | 599 / 777 / 621 | 271 / 361 / 291 |
| D to Q, Q falling (ps) | 578 / 414 / 263 | 937 / 703 / 441 | 399 / 293 / 193 |
| write energy, Q rising (fJ) | 203.2 / 204.1 / 79.6 | 146.8 / 161.9 / 62.8 | 247.0 / 237.1 / 93.0 |
| write energy, Q falling (fJ) | 170.0 / 175.2 / 49.6 | 123.0 / 139.0 / 39.4 | 206.1 / 203.2 / 57.6 |
| write energy with D's edge, greater (fJ) | 215.3 / 210.4 / 81.7 | 157.0 / 167.1 / 64.6 | 260.2 / 244.1 / 95.3 |
| GATE pulse, Q unchanged, greater (fJ) | 68.1 / 83.5 / 27.8 | 53.9 / 66.7 / 22.2 | 79.2 / 96.3 / 32.1 |
| leakage, Q = 0 (pW) | 36.3 / 32.2 / 9.8 | 38.6 / 68.3 / 20.4 | 85.8 / 88.6 / 26.4 |
| leakage, Q = 1 (pW) | 49.9 / 37.0 / 8.2 | 44.8 / 78.5 / 21.9 | 113.5 / 100.5 / 24.2 |

The write energy's greater is Q rising for every design at every corner.

Ratios (dlhr over tmr; dlhr over dlxtp):

| figure | tt | ss | ff | tt | ss | ff |
|--------|----|----|----|----|----|----|
| gate_q_rise (row dlhr_kit_gate_q_rise) | 0.968 | 0.955 | 0.952 | 1.22 | 1.21 | 1.20 |
| gate_q_fall (row dlhr_kit_gate_q_fall) | **1.210** | **1.110** | **1.212** | 1.81 | 1.66 | 1.77 |
| d_q_rise (row dlhr_kit_d_q_rise) | 0.765 | 0.771 | 0.750 | 0.95 | 0.96 | 0.93 |
| d_q_fall (row dlhr_kit_d_q_fall) | **1.396** | **1.333** | **1.362** | 2.20 | 2.12 | 2.07 |
| write_energy (row dlhr_kit_write_energy) | 0.996 | 0.907 | **1.042** | 2.55 | 2.34 | 2.66 |
| write_energy_with_d | 1.023 | 0.939 | 1.066 | 2.64 | 2.43 | 2.73 |
| gate_pulse_energy | 0.815 | 0.808 | 0.823 | 2.45 | 2.43 | 2.47 |
| leakage | 1.348 | 0.570 | 1.129 | 5.08 | 2.05 | 4.30 |

Rows missed (bold): GATE to Q falling and D to Q falling at every corner (the slow falling edge of
the pending item dlhr_write_speed: Q falls when c rises, written from dn); the write energy at ff.
The write energy at tt meets its row by 0.4%, and counting D's edge it would not (1.023): the
figure depends on where the window starts. X2 moved it by less than 0.1% (0.9959 with TMAX 10 ps,
0.9952 with 20 ns steps, whose longer window takes in more of the triple latch's tails).

## Where the Liberty and the bench part (dlxtp_cap)

dlxtp_1 into a table capacitor, bench / kit table / ratio:

| figure | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|--------|--------------|--------------|--------------|
| GATE to Q, rise (ps) | 365.4 / 347.1 / 1.053 | 639.1 / 751.6 / 0.850 | 273.0 / 227.2 / 1.202 |
| GATE to Q, fall (ps) | 313.2 / 294.8 / 1.062 | 557.1 / 610.4 / 0.913 | 224.7 / 194.4 / 1.156 |
| D to Q, rise (ps) | 390.4 / 364.5 / 1.071 | 668.0 / 780.7 / 0.856 | 293.8 / 240.0 / 1.224 |
| D to Q, fall (ps) | 267.4 / 251.9 / 1.061 | 470.6 / 521.3 / 0.903 | 199.0 / 171.7 / 1.159 |
| Q rise transition, GATE (ps) | 110.1 / 96.8 / 1.138 | 211.3 / 215.0 / 0.983 | 110.1 / 81.9 / 1.344 |
| Q fall transition, GATE (ps) | 51.8 / 52.9 / 0.980 | 104.1 / 130.9 / 0.796 | 42.2 / 41.1 / 1.025 |
| leakage !D&!GATE&!Q (pW) | 9.83 / 7.16 / 1.37 | 20.4 / 11783 / 0.0017 | 26.4 / 14.4 / 1.84 |
| leakage D&!GATE&Q (pW) | 8.22 / 8.41 / 0.98 | 21.9 / 12933 / 0.0017 | 24.2 / 22.2 / 1.09 |

They disagree by 5 to 7% at tt, 9 to 15% at ss and 16 to 22% at ff, and not in one direction.
What X1 showed (ratio bench / table, GATE to Q, at load points 1, 3, 4, 5, 6):

| corner, netlist | rise delay | fall delay | rise transition | fall transition |
|-----------------|------------|------------|-----------------|-----------------|
| tt, extracted | 1.04 to 1.10 | 1.07 to 1.03 | 1.10 to 1.14 | 1.07 to 0.96 |
| tt, devices only | 0.79 to 0.99 | 0.72 to 0.83 | 0.86 to 1.13 | 0.83 to 0.95 |
| tt, kit SPICE | 0.69 to 0.95 | 0.63 to 0.78 | 0.64 to 1.13 | 0.64 to 0.94 |
| ss, extracted | 0.83 to 0.93 | 0.93 to 0.85 | 0.91 to 0.99 | 0.89 to 0.77 |
| ff, extracted | 1.16 to 1.30 | 1.17 to 1.08 | 1.25 to 1.35 | 1.17 to 0.97 |
| ff, kit SPICE | 0.78 to 1.18 | 0.70 to 0.85 | 0.74 to 1.34 | 0.73 to 0.96 |

- Not the thresholds: the kit Liberty declares 50% delays and 20-80% slews (derate 1) and a
  straight-ramp driver waveform whose 0-100% time is the index over 0.6, which is the bench's
  ramp. Nor the input slew's definition: the table's own slope at tt (GATE to Q rise, load point 4:
  332, 336, 347, 371 ps at 10, 23, 53, 122 ps) is about 0.35 ps a ps, so reading the 53 ps as a
  10-90% figure would move the delay by about 5 ps, 1.3%.
- Not the extraction alone: at the heaviest load the output's transition is set by the output
  stage's drive into the capacitor, and the three netlists agree there (tt rise 1.13 to 1.14, fall
  0.94 to 0.96; ff rise 1.34 to 1.35); yet the bench's Q rise is 14% (tt) and 35% (ff) longer
  than the table's, and its Q fall 23% shorter at ss. On these models the output pfet
  (pfet_01v8_hvt) drives less than the tables imply at tt and ff, and the nfet more at ss: the
  tables were not made with the models that signoff and char/ use (libs.tech/combined), or not
  with their corners. Which models they were
  made with is not stated in the kit's Liberty and was not tried (the project simulates only the
  combined models).
- At light load the extraction counts as well: at tt and the lightest load, with Magic's wiring
  capacitance left out the cell is 21% (rise) and 28% (fall) faster than the table, with it 4%
  and 7% slower; the table lies between the two.

Which is right: for this project, the bench. Both sides of every ratio are simulated with the same
models, extraction, ramps and load, and the project's own Liberty is held to ngspice on these
models by signoff's arcs check; a ratio against the kit's tables would mix in a 5 to 35% model
difference that changes sign between corners.

Leakage: the kit's ss_100C_1v60 Liberty gives dlxtp_1 11.8 and 12.9 nW and inv_1 7.6 and
0.41 nW, 700 to 2000 times its own tt figures. X3 gives inv_1 on these models 2.9 pW (tt) and
10.4 pW (ss, 100 C), the two inputs summed, by a DC operating point, so the bench's hold runs are
not the cause: the kit's ss leakage is not from these models either. At tt the bench meets the
table for D&!GATE&Q (0.98) and is 37% above it for !D&!GATE&!Q, and so with the kit's SPICE
netlist (X4: 1.00 and 1.39), another model difference. Not pursued further.

## The clock mux against the kit mux (issue 12, item 4)

The comparison clkmux of the same bench (`tclsh benches/kit.tcl clkmux`, kind clkmux in
benches/kit_procs.tcl), `[[bench]] kit_clkmux` of the probe configuration
signoff/clkmux_schematic.toml (signoff runs a bench only for the rows that use it and this one
has none until part 2, so `signoff run` passes it over and it runs with `signoff sim`): ixsafe__clkmux2gf_1 on its schematic (the CDL, part 1 of issue 12
has no layout) against the clock mux a block team builds from kit cells today, the kit cells from
the kit's SPICE netlists (kind models). [[bench]] kit of signoff/ixsafe.toml now runs
`tclsh benches/kit.tcl latch` alone; its output is as before (K4, X6).

| run | command | date (UTC) | what it gave |
|-----|---------|------------|--------------|
| KM1 | `signoff sim signoff/clkmux_schematic.toml kit_clkmux --schematic --corner tt_025C_1v80` in /work/main (the working tree on commit d7fb15c; this issue's files not committed) | 2026-12-20 14:31:59, 96 s | every figure at tt below; bench minutes 1.572 |
| KM2 | the same, `--corner ss_100C_1v60` | 2026-12-20 14:33:35, 111 s | every figure at ss; 1.837 |
| KM3 | the same, `--corner ff_n40C_1v95` | 2026-12-20 14:35:26, 88 s | every figure at ff; 1.440 |
| K4 | `signoff sim signoff/ixsafe.toml kit --corner tt_025C_1v80` with the new command line (`tclsh benches/kit.tcl latch`) | 2026-12-20 14:30:07, 24 s | K1's figures again (rows: 0.968117, 1.20967, 0.764997, 1.39625, 0.995851) |
| X5 | a one-off ngspice run of the clkmux deck at tt (written by the bench run directly with tclsh on the header and netlist that signoff wrote for kit_clkmux at tt; same figures as KM1), writing X and both designs' enables | 2026-12-20, about 14:29 | the edges of the switch below |
| X6 | benches/kit.tcl and kit_procs.tcl of commit d7fb15c, and the new ones with `latch`, run directly with tclsh on K4's header and netlist | 2026-12-20, about 14:31 | the same 119 lines but for minutes |

The kit mux (design kitmux), per side N = 0, 1: a request gate, two sky130_fd_sc_hd__dfrtp_1 in
series clocked by AN with RESET_B on their RESET_B (the synchroniser), a sky130_fd_sc_hd__dlxtn_1
whose GATE_N is AN (open while AN is low) taking the second flop's Q as the enable enN, and one
sky130_fd_sc_hd__a22o_1 for X = A0&en0 | A1&en1. Side 0's request !S & !en1 is a nor2_1 (A = S,
B = en1); side 1's S & !en0 a nor2b_1 (Y = !A & B_N with A = en0, B_N = S): each the smallest kit
cell that makes it alone (an and2b_1 is 7.507 um2, a nor2_1 and an inv_1 7.507). The a22o_1 is
the AND-OR in one non-inverting cell of drive 1, as the cell's output. The dlxtn_1 has no reset:
it is open while its clock is low, as the clocks are in reset, and takes the cleared flop's 0.

Its area, the sum of its cells' areas in the kit Liberty (kitmux_area_um2, the same at every
corner): 4 dfrtp_1 100.096 + 2 dlxtn_1 30.029 + nor2_1 3.754 + nor2b_1 6.256 + a22o_1 8.758 =
**148.893 um2** (the issue's estimate was about 157).

What the comparison does (kit::KINDS clkmux; benches/kit.tcl says it in full): both designs side
by side, each X into four inv_1 inputs, input ramps of point 3 of the index of mux2_1's A0-to-X
cell_rise table (53.1329 ps at tt and ff, 79.3701 ps at ss, the latch's points). RESET_B low, high
at 5 ns with S = 0; A0 runs (period 10 ns, rising at 10, 20 ... ns), A1 low. A0 to X in A0's fifth
cycle (50 ns), 50% to 50%, and the energy from the design's VPWR over that whole cycle (from where
A0's rising ramp starts to where the next one's starts) less leakage. S rises at 62.5 ns and A1
starts with the same period (one period for both clocks, A1 rising 2.5 ns after A0, so no two edges
are closer than 2.5 ns); A0 runs until both designs have switched and is low from 115 ns; A1 to X
and the energy over one A1 cycle at 132.5 ns. X must stay low through reset's release and A0's
first cycle; the start-up and the switch are not judged. Leakage: settled on A0 or on A1, the clock
low or high, 1 ms holds as for the latch; the energies are less the mean of the four (under 0.01
fJ of a cycle). X5: the cell passes A0 from its second cycle (20 ns) and A1 from 92.5 ns (e0 falls
at 75.2 ns, e1 rises at 87.7 ns); the kit mux from A0's third cycle (30 ns) and A1 from 112.5 ns
(en0 falls at 85.2 ns, en1 rises at 107.8 ns).

Figures (KM1, KM2, KM3), cell / kitmux / cell_over_kitmux:

| figure | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|--------|--------------|--------------|--------------|
| A0 to X, X rising (ps) | 123.2 / 141.8 / 0.869 | 179.5 / 211.7 / 0.848 | 107.5 / 120.0 / 0.895 |
| A0 to X, X falling (ps) | 118.5 / 138.5 / 0.856 | 184.2 / 210.8 / 0.874 | 89.9 / 108.7 / 0.826 |
| A1 to X, X rising (ps) | 132.2 / 123.5 / 1.070 | 191.5 / 181.2 / 1.057 | 115.9 / 107.2 / 1.082 |
| A1 to X, X falling (ps) | 121.5 / 112.1 / 1.083 | 189.2 / 171.1 / 1.106 | 92.4 / 88.4 / 1.045 |
| energy a cycle of A0 (fJ) | 64.08 / 94.32 / 0.679 | 49.92 / 73.28 / 0.681 | 75.86 / 111.35 / 0.681 |
| energy a cycle of A1 (fJ) | 66.42 / 87.30 / 0.761 | 51.68 / 67.84 / 0.762 | 78.59 / 103.55 / 0.759 |

X's 20-80% times (ps), cell / kitmux, rising and falling: from A0 106.1 / 104.1 and 65.6 / 51.4
(tt), 143.7 / 141.6 and 104.4 / 74.3 (ss), 95.6 / 93.5 and 44.6 / 39.3 (ff); from A1 113.9 / 103.2
and 64.0 / 45.9 (tt), 153.5 / 139.6 and 102.5 / 66.6 (ss), 103.1 / 93.1 and 43.1 / 34.9 (ff).

Leakage (pW), cell / kitmux, settled on A0 with A0 low, A0 high, on A1 with A1 low, A1 high: tt
63.0 / 97.1, 58.6 / 103.2, 74.8 / 101.1, 70.4 / 112.3; ss 26.1 / 75.6, 25.1 / 77.3, 28.8 / 76.4,
26.9 / 78.9; ff 152.8 / 249.1, 138.9 / 259.7, 180.0 / 258.4, 166.2 / 287.4. Both designs leak less
at ss_100C_1v60 than at tt; not looked into.

- With the other clock stopped, the cell takes 68% of the kit mux's energy a cycle of A0 and 76%
  of A1 at every corner, in 149 um2 of kit cells against a cell not drawn yet (part 2).
- From A0 the cell is 10 to 17% faster than the kit mux; from A1 4 to 11% slower, and slower
  than from its own A0 (X rising 7 to 8%, falling 3%) though both sides are one subcircuit. Its
  output NAND has n1 (side 1) on the lower nfet of the stack (MX0B): when n1 switches, the stack's
  inner node xn1 charges or discharges with X, which it does not when n0 switches; that this is the
  cause was not checked by a run. The a22o_1 is the other way: its B pins (A1, en1) are the
  faster.
- Nothing binds: there are no [[spec]] rows for these figures (part 2 brings the layout and the
  rows).

## Not done

- The rows gate_q_fall, d_q_fall (every corner) and write_energy (ff) are missed; they stand on
  signoff/pending.
- Energy drawn from D's and GATE's drivers (dlhr_1's input capacitances are about twice one
  dlxtp_1's, two thirds of the triple latch's) is not in any figure.
- The other cells' comparisons (clkdiv2_1, dly4_1/dly8_1) wait for their cells; each
  is one more entry of the bench's COMPARISONS and, for a new kind of cell, its steps in
  kit::KINDS.
