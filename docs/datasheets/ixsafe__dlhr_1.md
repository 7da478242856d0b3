# ixsafe__dlhr_1: hardened positive-level latch

A positive-level latch whose stored value survives a single-node upset while it holds. It drops
into sky130_fd_sc_hd rows. Sources: cells/dlhr/ixsafe__dlhr_1.cdl (schematic), ixsafe__dlhr_1.v
(Verilog model), ixsafe__dlhr_1.mag (layout, 26 sites: 11.96 by 2.72 um, 32.53 um2, written by
cells/dlhr/draw.py).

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

36 transistors. Four restorer nodes hold the value, two of each value: x1 and x3 hold !Q, x2
and x4 hold Q. Each node's pull-up and pull-down are gated by the two nodes of the other value on
either side of it (x1 by (x4, x2), x2 by (x1, x3), x3 by (x2, x4), x4 by (x3, x1), as (pull-up,
pull-down)), so a struck node turns on at most one wrong device in each of two neighbours and is
pulled back. While GATE is high, transmission gates write dn = !D into x1, x3 and c and
dp = D into x2 and x4, from separate buffers of D. While GATE is low, a clocked C-element fed by
x2 and x4 drives c, and the output inverter gives Q = !c.

| stored Q | x1 | x2 | x3 | x4 | c | Q |
|----------|----|----|----|----|---|---|
| 0 | 1 | 0 | 1 | 0 | 1 | 0 |
| 1 | 0 | 1 | 0 | 1 | 0 | 1 |

The in-cell clock nodes gn = !GATE and gp = GATE are not hardened: a strike on either opens
every write gate at once (figures below and in the critical-charge section).

## Measured so far

On the schematic only (no layout parasitics), Q unloaded, by benches/dlhr_hold.sp, run with
`signoff sim signoff/ixsafe.toml dlhr_hold --schematic --corner tt_025C_1v80` and
`--corner ss_100C_1v60` on 2026-12-19. Strikes: double-exponential current pulses, 5 ps rise and
50 ps fall time constants, toward the other rail, while holding with D opposite; a flip is judged
40 ns after the strike.

| figure | tt_025C_1v80 | ss_100C_1v60 |
|--------|--------------|--------------|
| write 0 and 1 in one 1 ns GATE pulse, hold with D opposite | yes | yes |
| GATE-to-Q delay, Q rising / falling (50% to 50%) | 201 / 263 ps | 315 / 399 ps |
| 200 fC on each of x1..x4, c, Q, both stored values | all recovered | all recovered |
| longest time for those nodes to return within 10% of their rail | 0.78 ns | 1.13 ns |
| least charge that flips the latch, struck on gn | 16.0 fC | 12.6 fC |
| least charge that flips the latch, struck on gp | 25.8 fC | 18.1 fC |

The clock-node figures are the least over both stored values, from 8 bisection steps in log space
over [0.1, 200] fC.

On the extracted layout, the same bench run with `signoff sim signoff/ixsafe.toml dlhr_hold
--corner CORNER` on 2026-12-19 (signoff's extraction of cells/dlhr/ixsafe__dlhr_1.mag, Q unloaded):

| figure | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|--------|--------------|--------------|--------------|
| write 0 and 1 in one 1 ns GATE pulse, hold with D opposite | yes | yes | yes |
| GATE-to-Q delay, Q rising / falling (50% to 50%) | 391 / 550 ps | 651 / 861 ps | 269 / 387 ps |
| 200 fC on each of x1..x4, c, Q, both stored values | all recovered | all recovered | all recovered |
| least charge that flips the latch, struck on gn (stored 0 / 1) | 31.7 / 30.8 fC | 26.6 / 25.8 fC | 35.7 / 34.7 fC |
| least charge that flips the latch, struck on gp (stored 0 / 1) | 84.5 / 52.6 fC | 92.4 / 52.6 fC | 75.1 / 59.2 fC |

The extracted GATE-to-Q delay is about twice the schematic's: gn and gp run the width of the cell
on met1 and load nine gates each. It has not been compared with sky130_fd_sc_hd__dlxtp_1 on the
same bench yet.

## Known limit: the write path

A probe of the extracted netlist (plain ngspice, tt_025C_1v80, Q unloaded, 2026-12-19, not a
committed bench) shows where GATE-to-Q goes: gn falls 59 ps after GATE, gp rises 137 ps after
gn, and then the write waits for the restorer ring: dn, which feeds x1, x3 and c, sags to 0.38 V
while x1 and x3 fight their restorers, and c follows only when the ring has flipped (Q falls 540 ps
after GATE). In the same probe, a third inverter from D feeding c's write gate alone (two more
devices) brought both GATE-to-Q edges to 317 ps; a 1.0 um pull-up in dn's inverter alone gave
470 ps. Neither is in the cell: the extra driver needs D, or t, wired to c's write gate across the
cell.

## Liberty (lib/ixsafe__CORNER.lib)

Written by char/ (`make lib`, 2026-12-19) from signoff's extraction of the layout; signoff's
logic, liberty and arcs checks pass at all three corners (`signoff run signoff/ixsafe.toml`,
2026-12-19). Figures at tt_025C_1v80, the smallest input slew (10 ps) and the second load point
(1.3 fF), beside sky130_fd_sc_hd__dlxtp_1 from the kit's sky130_fd_sc_hd__tt_025C_1v80.lib at the
same point:

| figure | ixsafe__dlhr_1 | sky130_fd_sc_hd__dlxtp_1 |
|--------|----------------|--------------------------|
| D to Q, rise / fall | 245 / 494 ps | 297 / 201 ps |
| GATE to Q, rise / fall | 398 / 553 ps | 280 / 246 ps |
| minimum GATE high pulse | 361 ps | 177 ps |
| D capacitance / GATE capacitance | 3.44 / 1.82 fF | 1.77 / 1.75 fF |
| cell leakage (mean of states) | 32.7 pW | 7.9 pW |

The hardened cell pays for its four restorer nodes in the write path (section above), in D's
load (two buffers of D) and in leakage. Area: 26 sites against dlxtp_1's 12; the triple-redundant
latch a block team builds today takes 44 (three dlxtp_1 and a maj3_1).

## Layout

26 sites (11.96 by 2.72 um). signoff passes drc, abutment, lvs, pex, lef and original
(`signoff run signoff/ixsafe.toml`, 2026-12-19). The area goal's bound, 32.53 um2, lies
0.0012 um2 under 26 sites' area (pending list).

## Critical charge against sky130_fd_sc_hd__dlxtp_1

From the qcrit bench (docs/reports/qcrit.md, run A: `signoff run signoff/ixsafe.toml`,
2026-12-20), on signoff's extractions, a double-exponential strike (5 ps, 50 ps) while holding
with D opposite. No storage node of dlhr_1 (x1..x4, c) flipped at 200 fC, the bench's top charge,
at any corner, supply or load; dlxtp_1's loop nodes flip at 31.7 to 41.5 fC at each corner's vdd
and 1.6 to 2.3 fC at 0.5 V. So the margins are lower bounds: at least 4.82 (ff) to 6.30 (ss) at
each corner's vdd and at least 85.9 to 126 at 0.5 V, with Q open or with four inv_1 inputs on Q.
The clock node gn is the exception (design finding, pending list): it flips the latch at 25.8 to
35.7 fC, so over storage and clock nodes the margin is 0.81 to 0.89.

## Not measured yet

- Strikes above 200 fC, on Q, on the write drivers (dn, dp, t) and on the C-element's inner
  nodes; mismatch.
- Delay and energy against the kit's triple-redundant latch on one bench (pending list, case 5).
