# ixsafe__dlhr_1: hardened positive-level latch

A positive-level latch whose stored value survives a single-node upset while it holds, on every
in-cell node. It drops into sky130_fd_sc_hd rows. Sources: cells/dlhr/ixsafe__dlhr_1.cdl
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
the charge that flips dlxtp_1 on its most robust flipping node (below).

## Critical charge against sky130_fd_sc_hd__dlxtp_1

From the qcrit bench (docs/reports/qcrit.md, run S2: `signoff run signoff/ixsafe.toml --only
drc,abutment,lvs,pex,lef,original,logic,liberty,arcs,rebuilt,goals,spec,lock,faults` in /work/main,
2026-12-20 from 07:58 UTC, its spec check; the run was stopped during its faults check) on
signoff's extractions. A
double-exponential strike (5 ps, 50 ps) toward the other rail; margin = least charge that flips
dlhr_1 / greatest charge that flips dlxtp_1 among its two loop nodes, Q open.

| figure (row) | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|--------------|--------------|--------------|--------------|
| margin over every in-cell node, both D levels, each corner's vdd (dlhr_margin_all_1v8, at least 1) | 2.10 | 2.16 | 1.71 |
| the same at 0.5 V (dlhr_margin_all_0v5, at least 1) | 3.28 | at least 126 | 2.37 |
| margin over storage nodes, D opposite, vdd (locked dlhr_margin_1v8_fo0) | at least 5.76 | at least 6.30 | at least 4.82 |
| margin over storage nodes, D opposite, 0.5 V (locked dlhr_margin_0v5_fo0) | at least 103 | at least 126 | at least 85.9 |

The least over every node is the clock node gn with D opposite the stored value (68.7 to 75.1 fC
at each corner's vdd, against 25.8 to 35.7 fC in the first pass); at 0.5 V it is gn at tt and ff,
and no strike flips the cell within 200 fC at ss. The binding rows pass at every corner; the
stretch rows (at least 5) do not (pending list). No storage node flips at 200 fC, the bench's top
charge, with D opposite, so the storage-node margins are lower bounds.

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

## The write against the triple-redundant latch

The issue's bench (extracted netlists, 50 ps input slew, four kit inv_1 on the output, measured at
review) gave the triple-redundant latch of three dlxtp_1 and a maj3_1 GATE-to-Q falling 454 ps at
tt and 772 ps at ss, and D-to-Q falling 406 ps at tt. The same point read from the new Liberty
(50 ps input slew, load 9.2 fF at tt and 9.0 fF at ss: four times inv_1's A capacitance in the kit's
Liberty of that corner), by bilinear interpolation in the 7x7 tables (a one-off computation of
2026-12-20, not committed; the kit bench of the next issue measures it on one bench):

| path, edge | dlhr_1, tt | dlhr_1, ss | triple latch, tt (review bench) | triple latch, ss (review bench) | triple latch, tt / ss (kit Liberty, dlxtp_1 into maj3_1 A) |
|------------|------------|------------|------------------------|------------------------|------------------------|
| GATE to Q, rise | 446 ps | 709 ps | not given | not given | 496 / 987 ps |
| GATE to Q, fall | **564 ps** | **878 ps** | 454 ps | 772 ps | 646 / 1344 ps |
| D to Q, rise | 370 ps | 590 ps | not given | not given | 514 / 1017 ps |
| D to Q, fall | **585 ps** | **934 ps** | 406 ps | not given | 603 / 1255 ps |

The falling edges are slower than the triple latch on the review bench (pending list): Q falls
when c rises, and c is written from dn, the driver that x1 and x3 load while they fight their
restorers. A driver of c's own (dc = !D, two more devices) gave GATE to Q 357 / 337 ps and D to Q
315 / 224 ps (fall / rise, tt, same point) in the characterisation of a layout of 2026-12-20
05:00 UTC that was not kept: its wire from dc across the cell left D's pin no way in for a
block's router (the dense block below did not route with it). Against the kit's own Liberty the
triple latch is slower still, and dlhr_1 is faster on every edge there.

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

- Strikes above 200 fC on the storage nodes; two-node strikes; strikes while GATE is high;
  mismatch.
- Delay and energy against the triple-redundant latch on the project's own bench, and its binding
  rows (next issue).
