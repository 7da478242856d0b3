# ixsafe__dlhr_1: hardened positive-level latch

A positive-level latch whose stored value survives a single-node upset while it holds. It drops
into sky130_fd_sc_hd rows. Sources: cells/dlhr/ixsafe__dlhr_1.cdl (schematic), ixsafe__dlhr_1.v
(Verilog model); the layout is being drawn.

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
every write gate at once (figures below).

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

## Not measured yet

- Liberty: delay and slew tables against input slew and load, setup, hold, GATE pulse width, pin
  capacitance, leakage, energy; the ff_n40C_1v95 corner.
- Layout: area, extracted figures, DRC and LVS.
- Critical charge against sky130_fd_sc_hd__dlxtp_1 (the margin rows), at 0.5 V, and with four
  inv_1 on Q or on the storage node that drives the output stage.
- The Verilog model's specify block, which char/ is to generate from the tt Liberty.
