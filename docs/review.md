# Review table

Each finding of a review of the plan, with the test or run in this repository that shows its fix.
A row names a test or run only if it is in the tree now; 'open' means none is yet. The runs named
here keep their output under build/signoff/ (not committed); their figures are quoted from the
run logs there.

## Design review of the architecture, first round

| id | finding, in short | shown by | status |
|----|-------------------|----------|--------|
| R1 | dlhr_1's three-node restorer cannot hold; fix: four interlocked restorer nodes, two of each value, the clocked C-element fed from two of equal value | cells/dlhr/ixsafe__dlhr_1.cdl opens with the node-value table for both stored values; benches/dlhr_hold.sp run with `signoff sim signoff/ixsafe.toml dlhr_hold --schematic --corner tt_025C_1v80` and `--corner ss_100C_1v60` (2026-12-19): write of 0 and 1 in one 1 ns GATE pulse, hold with D opposite, and recovery from 200 fC on x1..x4, c and Q at both stored values, at tt and ss | shown on the schematic; on the extracted layout too: the same bench run with `signoff sim signoff/ixsafe.toml dlhr_hold --corner tt_025C_1v80` (and ss_100C_1v60, ff_n40C_1v95) on the netlists that signoff extracts from cells/dlhr/ixsafe__dlhr_1.mag (2026-12-19): both writes, both holds, no flip from 200 fC on any of x1..x4, c, Q at all three corners |
| R2 | the build overwrote the committed views, so [[rebuilt]] compared a build with itself | Makefile: `make build` writes build/gds and build/lef only, `make views` copies build/lef to lef/; signoff/ixsafe.toml: a [[rebuilt]] pair, lef/*.lef against build/lef/*.lef | in place for LEF: `signoff run signoff/ixsafe.toml` (2026-12-19) passes rebuilt on lef/ixsafe__dlhr_1.lef against build/lef; and, since the characterisation issue, the Liberty (lib/*.lib against build/lib) and Verilog (cells/*/*.v against build/verilog) pairs: `signoff run signoff/ixsafe.toml` on 2026-12-19 passes 5 of 5 |
| R3 | clkmux2gf_1 has no power-up state that the logic check can judge | cells/clkmux2gf/ixsafe__clkmux2gf_1.cdl: RESET_B clears every stored node (sl follows S in reset), each stored in the sense that is 0 after it; the Liberty (char/, lib/schematic/) declares the internal pins IS0 IS1 IE0 IE1 ISL before their ff and latch groups, the Verilog model starts them at 0; run P3 of docs/reports/clkmux.md (`signoff run signoff/clkmux_schematic.toml`, kind models on the CDL): liberty and logic pass at the three corners; the glitch bench reports one clock stopped and both stopped (stopped_*) | shown on the schematic (part 1); with the layout in part 2 |
| R4 | four inv_1 on Q do not load the struck node, as Q is buffered | benches/qcrit.tcl runs fo0, fo4 (four inv_1 inputs on Q) and fo4st (four inv_1 inputs on the storage node that drives the output stage: c of dlhr_1, a_713_21 of dlxtp_1); docs/reports/qcrit.md (run A: `signoff run signoff/ixsafe.toml`, 2026-12-20): fo4 on Q moves dlxtp_1's critical charges by at most 2 fC, fo4st raises a_713_21's by 31 to 61% | shown (reported, not required) |
| R5 | unlabelled restorer nodes make a layout-fault run void | cells/dlhr/ixsafe__dlhr_1.mag labels x1, x2, x3, x4, c, gn, gp, dn and dp on li1 in the top cell (labels, not ports); tests/test_dlhr_layout.py checks the struck ones; the [[fault]] dlhr_restorer_gate (tests/faults/dlhr_restorer_gate.patch) ran with `signoff run --only spec` in a patched copy before its entry landed, and probes them by these names (docs/reports/qcrit.md (run A: `signoff run signoff/ixsafe.toml`, 2026-12-20), run B) | in place |
| R6 | the C-element holds Q by charge and hid the planted restorer fault | benches/qcrit.tcl judges a flip as Q past the middle of the supply or any of x1..x4, c (dlxtp_1: its two loop nodes) more than 10% off its rail, 200 gate delays after the strike, and prints the failing node; the planted fault drops margin_1v8_fo0 to 0.48 to 0.59 and signoff's faults check catches it on dlhr_margin_1v8_fo0 (docs/reports/qcrit.md (run A: `signoff run signoff/ixsafe.toml`, 2026-12-20)) | in place |
| R7 | the bisection never checked its ends; struck nodes unnamed; clock-node strikes not measured | benches/qcrit.tcl runs each node at 0 and 200 fC before 8 bisection steps in log space (a flip at 0 stops the bench; no flip at 200 fC gives an 'at least' figure, allowed on dlhr_1 only), strikes dlxtp_1's loop nodes a_560_47 and a_713_21, retries a failed point with a smaller step, and measures gn and gp; tests/test_qcrit_procs.py; docs/reports/qcrit.md (run A: `signoff run signoff/ixsafe.toml`, 2026-12-20) | in place; the clock-node figures are a design finding (second section, case 1) |
| R8 | the glitch sweep misses the synchroniser's decision point | benches/clkmux_glitch.tcl (runs "decide"): S's time bisected (10 steps) to the decision point of s0 and s1 and of the select latch sl, the whole switch simulated at both ends of the last bracket, the settling time printed (settle_ps_*), the runt row applied there; sync_fmax_mhz; tests/test_clkmux_glitch.py; run P3 of docs/reports/clkmux.md | shown on the schematic |
| R9 | the literal pulse rule cannot hold, and 1% fails at ss by design | benches/clkmux_glitch.tcl prints runt_ratio, dcd_pct and pulse_over_half (64 offsets of S per edge window, A0 10 ns, A1 16.18 ns); the output stage was sized for the whole A-to-X path's skew (T4); rows clkmux_runt_schematic, clkmux_dcd_schematic, clkmux_pulse_over_half_schematic of signoff/clkmux_schematic.toml hold the schematic to the locked bounds until the layout exists; pulse measurement tested in tests/test_clkmux_pulses.py; run P3 | shown on the schematic; the locked rows bind with the layout (part 2) |
| R10 | critical charge broke the sign-off budget | ends first, then 8 bisection steps; each run ends at its judgement time with a fine step only while the pulse is steep; `minutes = 10`; measured 3.3 to 4.0 minutes a corner on the clean cell and 5.0 to 7.8 on the faulty one (docs/reports/qcrit.md (run A: `signoff run signoff/ixsafe.toml`, 2026-12-20)) | in place on 8 cores; since issue 10 the bench runs in two parts (qcrit, qcrit_vdd) and the planted fault reruns the vdd part alone (118 s for the faults check in run S3 of docs/reports/qcrit.md, 720 s before); on 2 cores CI passed in 29 min 20 s (docs/reports/ci.md, run C2A) |
| R11 | characterisation was 3 to 7 times over budget | char/: one ngspice session a cell, corner and kind of entry, looping over the table points through a pipe; 8-step bisections bracketed from the measured delay; one worker pool by count shared by the corners; CPU minutes printed per stage. `make lib` on 2026-12-19 (8 cores): 13.2 CPU minutes for the three corners (docs/char.md) | in place |
| R12 | no plan for a 2-core machine | .ci/run: the apt step and each stage under their own `timeout` (apt 5, install 3, tools 1, tests 4, views+block 12, sign-off 34 minutes since issue 12: 59 in all; the sign-off stage runs the library's sign-off and the clock mux's schematic probe side by side), an overrun fails, and each stage prints its wall and CPU minutes; docs/reports/ci.md records every run | in place; issue 12 (commit 8eb1d74, run C2J, 2 cores): tests 1.35 / 1.35, views+block 7.73 / 15.36, sign-off 23.18 / 43.50 (wall / CPU minutes), 32 min 23 s in all; on 8 cores (a85515f, run C8J): tests 1.51 / 1.33, views+block 5.30 / 16.98, sign-off 18.73 / 56.81, 25 min 41 s |
| R13 | clkmux2gf_1 does not fit one three-hour issue | split: part 1 (issue 12: schematic, models, benches on the schematic, signoff/clkmux_schematic.toml) is this; the CDL has one side as the subcircuit ixsafe__clkmux2gf_1_side placed twice, as the layout will be | part 1 done; layout in part 2 |
| R14 | the cut-feedback fault left a floating gate | none: that fault belongs to ixsafe__clkmux2gf_1, not built yet; the one planted fault so far (dlhr_restorer_gate) moves a gate to another driven node, so no gate floats | open (clkmux2gf_1 not built) |

## Cases from a second review of the plan

From the issue "Cases from a second review of the plan".

| case | in short | status |
|------|----------|--------|
| 1 | A strike on one of dlhr_1's in-cell clock nodes (gn or gp) opens every write gate at once and, with D opposite, writes the latch; the binding margin rows take storage nodes only, so such a cell still passes all of them. Suggested: count the clock nodes, with D opposite, in the least critical charge, and split or harden the clock inverters. | Shown since the second pass of dlhr_1: both clock inverters are two fingers (gn's pull-up 2 x 1.0 um, gp's pull-down 2 x 0.42 um), and the qcrit bench strikes every in-cell node (clock nodes, write drivers, the C-element's inner nodes, Q) at both D levels; the own binding rows dlhr_margin_all_1v8 and dlhr_margin_all_0v5 of signoff/ixsafe.toml hold the least over all of them to at least dlxtp_1's most robust flipping node. Run S2 (docs/reports/qcrit.md: `signoff run signoff/ixsafe.toml --only ...,spec,...`, 2026-12-20 from 07:58 UTC): margin_all_1v8_fo0 2.10 / 2.16 / 1.71 at tt / ss / ff, and margin_all_0v5_fo0 fails at tt, at least 126 at ss and 2.37 at ff; gn's least charge at vdd is 68.7 to 75.1 fC (first pass, run A: 25.8 to 35.7). Their stretch rows (at least 5) are missed and listed. The first-pass figures: on the schematic (benches/dlhr_hold.sp, 2026-12-19) gn 16.0 / 12.6 fC and gp 25.8 / 18.1 fC (tt / ss); extracted gn 25.8 to 35.7 fC, margin over storage and clock nodes 0.81 to 0.89. |
| 2 | In clkmux2gf_1, S reversed in the middle of a switch can enable both clocks and put a runt on X. Rule for the cell: S passes through an internal latch that is frozen while both enables are off, and the glitch bench reverses S at each step of a switch. | Shown on the schematic: the select latch sl is frozen from the old side's synchroniser falling until the new side is settled, and each side is blocked by the other's synchroniser as well as its enable (cells/clkmux2gf/ixsafe__clkmux2gf_1.cdl); benches/clkmux_glitch.tcl (runs "reverse") reads the steps of a switch each way from the waveforms and reverses S after each; both_on_ps and missed are 0 and held by rows of signoff/clkmux_schematic.toml; the Verilog model's bench does the same (tests/test_clkmux_model.py); run P3 |
| 3 | clkmux2gf_1's power-up state (A0 selected) exists only through signoff's `start` in simulation; silicon can power up with neither enable set and no clock at X. Rule for the cell: an asynchronous active-low reset that clears side 1 and selects A0, simulated from every stored combination of enables and synchronisers with A1 stopped. | Shown on the schematic: RESET_B clears s0 e0 s1 e1 and opens the select latch (so the side S selects takes over, A0 for S = 0); benches/clkmux_glitch.tcl (runs "reset") forces all 32 combinations of s0 e0 s1 e1 sl, then resets, with S = 0 and S = 1 and A1 stopped, and with S = 1 and A0 stopped: every stored node cleared, X low in reset, the selected side on at the end, no runt; run P3 |
| 4 | The other side's disable can reach a side's enable latch without passing its synchroniser, and a sweep of S alone does not find that case. Rule for the cell: the other side's enable is gated with S ahead of the synchroniser, so both are sampled; the bench also bisects the A0-to-A1 phase to the decision point. | Shown on the schematic: each side's synchroniser takes NOR(select, other enable, other synchroniser) (cells/clkmux2gf/ixsafe__clkmux2gf_1.cdl); benches/clkmux_glitch.tcl (decision elements phase0 and phase1) bisects the phase of one clock's rising edge against the other side's enable falling, simulates both ends and prints the settling time; run P3 |
| 5 | No binding row holds most cells to the delay or energy of the kit's equivalent cells: only dly4_1 and dly8_1 have binding delay rows, and the one energy row is a stretch. | for dlhr_1: bench kit (benches/kit.tcl, tests/test_kit_procs.py) and five binding rows of signoff/ixsafe.toml (GATE to Q and D to Q, both edges, and the write energy, each at most the triple-redundant latch's); docs/reports/kit.md (runs K1 to K3, 2026-12-20): both rising edges met, both falling edges and the write energy at ff missed, on the pending list; the other cells add theirs with their cells (request:case:kit_delay_energy_rows) |

## Review of the next issues

From the design review's third table ("Review of the next issues"); the rows that the work so far
touches.

| id | in short | status |
|----|----------|--------|
| T1 | a latch that freezes S in clkmux2gf_1 can leave the mux dead after reset | Shown on the schematic: reset opens the select latch, so it holds no stale S after release, and each side is blocked by the other's synchroniser as well as its enable; benches/clkmux_glitch.tcl resets from every combination of the stored nodes (sl included) with S at both levels and A1 stopped, and bisects S against the latch's closing (decision element sl); run P3 |
| T3 | CI on two cores is not planned | shown: docs/reports/ci.md times .ci/run on 2 cores (runs C2B, C2A, C2F) and on 8, and gives each later cell its share of the 2-core hour |
| T4 | the output-stage skew rule equals the duty-cycle bound | the output stage (a NAND per side, a NAND to X) was sized on the schematic at ss_100C_1v60 with the bench's 79.4 ps ramps and about four inv_1 inputs of load: X's high pulse minus A0's was +7.7 ps at ss, -1.3 ps at tt, -12 ps at ff (run T4a of docs/reports/clkmux.md), under 25 ps; dcd_pct at ss on the schematic: 0.099% (run P3) |
| T5 | strikes on write drivers are harmless in the bench's one D level | Shown: since run S2 the qcrit bench strikes every in-cell node with D opposite and equal to the stored value (benches/qcrit.tcl; tests/test_qcrit_procs.py checks the drivers' levels at both D levels against the CDL's table). With D equal, dn at 0.5 V flips the extracted second-pass cell at 110 / held 200 / 29.9 fC and dp at 77.3 / held 200 / 18.6 fC (tt / ss / ff), counted in dlhr_margin_all_0v5 (docs/reports/qcrit.md, run S2). The drivers stay shared (dn feeds x1 and x3, dp feeds x2 and x4). |

## Repairs from the review of e3c127b (issue 11)

| item | in short | shown by |
|------|----------|----------|
| 1 | five one-line wrong edits of the measurement code that no test caught (a seeded draw of 30) | tests of qc::load (tests/test_qcrit_sim.py), of char/specify.tcl's pin names (now matched literally: a related_pin "GAT." is refused), notifier outside the markers, pin-level pulse widths and usage error (which now deletes nothing), tests/test_specify.py; char/liberty.tcl's own tests, tests/test_char_liberty_writer.py (which found that it wrote a file from a misshapen table, a non-number or a missing leakage state; it now stops). Each test was seen to fail on a one-line wrong edit of the product in a scratch copy (25 edits of char/specify.tcl, 41 of char/liberty.tcl and qc::load) and passes on the product |
| 2 | the README did not say that `make` builds the block with OpenROAD-flow-scripts, nor how to build one cell's GDS and LEF; the Makefile's comment said `make build` writes only GDS, LEF and Verilog | README ("On a fresh machine"), the Makefile's header; .ci/run's tools stage checks $FLOW_HOME by name |
| 3 | `make block` gave the flow every core | Makefile: FLOW_CORES, half the cores rounded up, the share that char/'s workers leave in `make -j2 build block` (docs/reports/ci.md) |
| 4 | block/config.mk took the views with a wildcard, so a missing one dropped out unseen | block/config.mk lists each cell's LEF and GDS from IXSAFE_CELLS and the tt Liberty, and stops by name on a missing one; tests/test_block_config.py |

