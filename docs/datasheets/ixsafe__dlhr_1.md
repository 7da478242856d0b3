# ixsafe__dlhr_1: hardened positive-level latch

A positive-level latch whose stored value, while it holds, survives on its storage nodes the
charge that flips sky130_fd_sc_hd__dlxtp_1 on its most robust flipping node. Over every in-cell
node this holds only at the corners' own supplies, not at 0.5 V at tt, where a strike on the clock
node gn flips the cell. It drops into sky130_fd_sc_hd rows. Sources: cells/dlhr/ixsafe__dlhr_1.cdl
(schematic), ixsafe__dlhr_1.v (Verilog model), ixsafe__dlhr_1.mag (layout, 28 sites: 12.88 by
2.72 um, 35.03 um2, written by cells/dlhr/draw.py). This page describes the second pass of the
cell (issue "dlhr_1, second pass"); the first pass (36 devices, 26 sites) is in the history.

## Function and pins

Q follows D while GATE is high and holds while GATE is low. There is no reset: Q is unknown until
the first write.

| pin | direction | |
|-----|-----------|---|
| D | input | data |
| GATE | input | enable, active high |
| Q | output | drive 1 (output inverter sized like sky130_fd_sc_hd__dlxtp_1's) |
| VPWR, VGND | power, ground | rails |
| VPB, VNB | power, ground | nwell and pwell |

| GATE | D | Q |
|------|---|---|
| 1 | 0 | 0 |
| 1 | 1 | 1 |
| 0 | any | Q held |

## Hardening

40 transistors. Four restorer nodes hold the value, two of each value: x1 and x3 hold !Q, x2
and x4 hold Q. Each node's pull-up and pull-down are gated by the two nodes of the other value on
either side of it (x1 by (x4, x2), x2 by (x1, x3), x3 by (x2, x4), x4 by (x3, x1), as (pull-up,
pull-down)), so a struck node turns on at most one wrong device in each of two neighbours and is
pulled back. While GATE is high, transmission gates write dn = !D into x1, x3 and c, and dp = D
into x2 and x4; dn and t are separate inverters of D and dp an inverter of t, so neither
restorer pair's driver hangs on a node that the ring loads. While GATE is low, a clocked C-element
fed by x2 and x4 drives c.

| stored Q | x1 | x2 | x3 | x4 | c | Q |
|----------|----|----|----|----|---|---|
| 0 | 1 | 0 | 1 | 0 | 1 | 0 |
| 1 | 0 | 1 | 0 | 1 | 0 | 1 |

A strike that pulls the clock node gn down (or gp up) opens every write gate at once, so the clock
buffer is the cell's weakest point; its two inverters are two fingers each (gn's pull-up 2 x 1.0
um, gp's pull-down 2 x 0.42 um), which lifts the least charge that flips the cell on any node above
the charge that flips dlxtp_1 on its most robust flipping node at the corners' own supplies
(below).

## Critical charge against sky130_fd_sc_hd__dlxtp_1

From the qcrit bench (docs/reports/qcrit.md, run Q2 of 2026-12-20, `signoff sim
signoff/ixsafe.toml qcrit` and `... qcrit_vdd`, whose figures run S3, a whole `signoff run`,
gave again to the digit) on signoff's extractions. A double-exponential strike (5 ps, 50 ps)
toward the other rail, up to 5000 fC at the corner's vdd and 200 fC at 0.5 V; margin = least
charge that flips dlhr_1 / greatest charge that flips dlxtp_1 among its two loop nodes, Q open.

| figure (row) | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|--------------|--------------|--------------|--------------|
| margin over every in-cell node, both D levels, each corner's vdd (dlhr_margin_all_1v8, at least 1) | 2.14 | 2.19 | 1.66 |
| the same at 0.5 V (dlhr_margin_all_0v5, at least 1) | fails (gn) | at least 126 | 2.37 |
| margin over storage nodes, D opposite, vdd (locked dlhr_margin_1v8_fo0) | 53.1 | 44.9 | 55.4 |
| margin over storage nodes, D opposite, 0.5 V (locked dlhr_margin_0v5_fo0) | at least 1 | at least 126 | at least 85.9 |

The least over every node is the clock node gn with D opposite the stored value (68.5 to 73.0 fC at
each corner's vdd); at 0.5 V it is gn at tt and ff, and no strike flips the cell within 200 fC at
ss. At vdd the least storage node is x1 holding 1, which flips at 1.41 to 2.34 pC. The four locked
margin rows pass, and dlhr_margin_all_0v5 fails at tt once dlxtp_1 has settled at 0.5 V. The bench
strikes dlxtp_1 there before its hold state has settled, so it prints 3.28 for that row and 103 for
the storage nodes at tt (pending list, request:case:dlhr_qcrit_0v5_settled). The every-node stretch
rows (at least 5) are missed (pending list). At 0.5 V no storage node flips within 200 fC. The
0.5 V margins are for the 200 fC top and are not bounds (run H1: 0.528 with 2000 fC; pending list,
request:case:dlhr_qcrit_0v5_top).

## Liberty (lib/ixsafe__CORNER.lib)

Written by char/ (`make views` in /work/main, 2026-12-20 07:52 UTC: 2.1 minutes wall, 14.3 CPU
minutes on 8 cores) from signoff's extraction of the layout; signoff's logic, liberty and arcs
checks pass at all three corners (run S2). Figures at tt_025C_1v80, the smallest input slew
(10 ps) and the second load point (1.3 fF), beside sky130_fd_sc_hd__dlxtp_1 from the kit's
sky130_fd_sc_hd__tt_025C_1v80.lib at the same point:

| figure | ixsafe__dlhr_1 | sky130_fd_sc_hd__dlxtp_1 |
|--------|----------------|--------------------------|
| D to Q, rise / fall | 251 / 508 ps | 297 / 201 ps |
| GATE to Q, rise / fall | 332 / 489 ps | 280 / 246 ps |
| minimum GATE high pulse (input slew 10 ps) | 357 ps | 177 ps |
| setup of D, falling / rising, against GATE falling (both slews 10 ps) | 376 / 192 ps | - |
| D capacitance / GATE capacitance | 3.44 / 4.16 fF | 1.77 / 1.75 fF |
| cell leakage (mean of states) | 36.2 pW | 7.9 pW |

## Against the kit: the triple-redundant latch and dlxtp_1

Bench kit (benches/kit.tcl; docs/reports/kit.md, runs K1 to K3 of 2026-12-20), on the netlists
that `signoff extract` writes: dlhr_1 beside three sky130_fd_sc_hd__dlxtp_1 voted by a maj3_1
(the triple-redundant latch, tmr) and beside one dlxtp_1, the same straight input ramps (20-80%
time 53.1 ps at tt and ff, 79.4 ps at ss: a point of the kit table's slew index) and four kit
inv_1 inputs on each output; delays 50% to 50%. dlhr_1 / tmr / dlxtp_1:

| figure | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|--------|--------------|--------------|--------------|
| GATE to Q, Q rising (ps) | 449 / 463 / 367 | 718 / 751 / 593 | 325 / 342 / 270 |
| GATE to Q, Q falling (ps) | **557** / 461 / 309 | **878** / 791 / 527 | **387** / 319 / 218 |
| D to Q, Q rising (ps) | 372 / 487 / 392 | 599 / 777 / 621 | 271 / 361 / 291 |
| D to Q, Q falling (ps) | **578** / 414 / 263 | **937** / 703 / 441 | **399** / 293 / 193 |
| write energy, the greater (fJ) | 203.2 / 204.1 / 79.6 | 146.8 / 161.9 / 62.8 | **247.0** / 237.1 / 93.0 |
| GATE pulse, Q unchanged (fJ) | 68.1 / 83.5 / 27.8 | 53.9 / 66.7 / 22.2 | 79.2 / 96.3 / 32.1 |
| leakage, the greater (pW) | 49.9 / 37.0 / 9.8 | 44.8 / 78.5 / 21.9 | 113.5 / 100.5 / 26.4 |

Bold: a binding row of signoff/ixsafe.toml missed (dlhr_1 over the triple latch at most 1; on
the pending list). Both rising edges are faster than the triple latch's at every corner; both
falling edges are 11 to 40% slower: Q falls when c rises, and c is written from dn, the driver
that x1 and x3 load while they fight their restorers. A driver of c's own (dc = !D, two more
devices) gave GATE to Q 357 / 337 ps and D to Q 315 / 224 ps (fall / rise, tt) in the
characterisation of a layout of 2026-12-20 05:00 UTC that was not kept: its wire from dc across
the cell left D's pin no way in for a block's router (the dense block below did not route with
it). The write energy is within 0.4% of the triple latch's at tt and 4% over it at ff. Against
one dlxtp_1, dlhr_1 takes 1.2 times its GATE-to-Q rise, 1.7 to 1.8 times its fall, and 2.3 to 2.7
times its write energy.

## Layout

28 sites (12.88 by 2.72 um), written by cells/dlhr/draw.py: the devices in two chains of shared
diffusion, metal found by a search on fixed met1 and met2 tracks, which keeps a met2 column free
from each small input pin (D, GATE) down to the cell's bottom edge, so that a block's router
reaches them without a via stack through the cell's metal. signoff passes drc, abutment, lvs, pex,
lef and original (run S2), and the routed check on block/ (32 latches at CORE_UTILIZATION 60,
docs/reports/block.md). Open items (pending list): the area goal (at most 32.53 um2, 26 sites
rounded down) and the redraw with li1 and met1 only: the cell still uses met2 inside (27 of the
28 vertical met2 tracks across it are cut) and cuts all 6 horizontal met1 tracks
(tests/lef_tracks.py, counted on lef/ixsafe__dlhr_1.lef).

## Not measured yet

- Strikes above 200 fC on the storage nodes at 0.5 V (at vdd they are struck to 5000 fC since
  issue 10: docs/reports/qcrit.md); two-node strikes; strikes while GATE is high; mismatch.
- dlxtp_1 struck at 0.5 V after its hold state has settled.
