# Critical charge: ixsafe__dlhr_1 against sky130_fd_sc_hd__dlxtp_1

Study 1 of the request (architecture section 6.1; design review rows R4, R6, R7, R10). The bench
is benches/qcrit.tcl with its procedures in benches/qcrit_procs.tcl, run by signoff as
`[[bench]] qcrit` and, since issue 10, `[[bench]] qcrit_vdd` (its part at vdd) of
signoff/ixsafe.toml; its margins are the figures of the locked rows
dlhr_margin_1v8_fo0, _1v8_fo4, _0v5_fo0 and _0v5_fo4 (at least 1) and the two stretch rows (at
least 5). Its own tests are tests/test_qcrit_procs.py and tests/test_qcrit_sim.py.

## Runs

| run | command | date (UTC) | what it gave |
|-----|---------|------------|--------------|
| A | `signoff run signoff/ixsafe.toml` in /work/main | 2026-12-20, 01:09 to 01:23 | every figure of the clean cells below (spec check, 248 s); logs build/signoff/ixsafe/spec/qcrit/CORNER/command.log, one line a run in runs.csv beside it; and the faults check (544 s), which planted the fault and found it caught |
| B | `signoff run signoff/ixsafe.toml --only spec` in a scratch copy of the project with tests/faults/dlhr_restorer_gate.patch applied and `$PYTHON_EXE cells/dlhr/draw.py` run, as the [[fault]] entry does | 2026-12-20, 01:00 to 01:09 | the planted fault's figures at every corner and row |
| C | `signoff run signoff/ixsafe.toml --only lvs,drc` in that copy | 2026-12-20 | LVS and DRC of the faulty layout against the patched schematic: both pass |
| S2 | `signoff run signoff/ixsafe.toml --only drc,abutment,lvs,pex,lef,original,logic,liberty,arcs,rebuilt,goals,spec,lock,faults` in /work/main, on the second-pass cell as committed (40 devices, 28 sites) | 2026-12-20, from 07:58 | the figures of the section "Every in-cell node, D at both levels" below (spec check, 383 s); the run was stopped at 08:12 during its faults check, which did not end |
| CI2 | `bash .ci/run` in a clean clone of commit 979e7d1 with an empty HOME (its sign-off stage runs `signoff run signoff/ixsafe.toml` whole) | 2026-12-20, 08:12 to 08:39 | the faults check with the second-pass cell: the planted restorer fault caught by spec:dlhr_margin_1v8_fo0, 0.476 (at least 1) at ss_100C_1v60, values 0.476 to 0.552 at the three corners, 720 s |
| H1 | `signoff sim signoff/ixsafe.toml qcrit --corner tt_025C_1v80` in a scratch copy of commit e7044ab with the bench's top charge at 2000 fC and 9 steps at both supplies (one part, as before issue 10) | 2026-12-20, 09:52 to 10:08 | section "Top charge" below: 15.3 minutes, 810 runs; margins with that top |
| Q1 | `signoff sim signoff/ixsafe.toml qcrit` and `... qcrit_vdd` in /work/main, the two parts with the top of 5000 fC at vdd, no guesses | 2026-12-20, from 10:03 | minutes and runs of each part (section "Time, issue 10") |
| Q2 | the same as Q1 with searches from a guess (commit 354343b) | 2026-12-20, from 10:16 | every figure of section "Two parts, the top at vdd and searches from a guess" |
| S3 | `make` in /work/main on commit 354343b (build, block, then `signoff run signoff/ixsafe.toml` whole), on 6 of 8 cores (`taskset -c 2-7`) | 2026-12-20, 10:23 to 10:56 | spec check: the same qcrit figures as Q2 (368 s); faults check: the planted restorer fault caught by spec:dlhr_margin_all_1v8, 0.487 (at least 1) at ss_100C_1v60, values 0.487 to 0.565, 118 s |

Runs A to C are of the first-pass cell (36 devices, 26 sites), whose storage nodes are the same
restorer and C-element as the second pass's: run S2 gives the same storage-node margins to the
printed digits (margin_1v8_fo0 5.76 / 6.30 / 4.82 at tt / ss / ff, and margin_0v5_fo0 as below),
and the same dlxtp_1 figures. The clock-node figures of runs A and B (sections "Clock-node
strikes" and "The planted fault") are the first pass's.

Earlier runs of the bench while it was written (2026-12-19/20, `signoff sim signoff/ixsafe.toml
qcrit --corner CORNER` and the bench run directly with tclsh) are quoted only where they decided a setting of the
bench: they used trapezoidal integration or smaller step bounds, and their logs are not part of
the project.

## What the bench does

One ngspice session a corner (char/session.tcl, one thread), on the netlists that signoff extracts
for ixsafe__dlhr_1, sky130_fd_sc_hd__dlxtp_1 and sky130_fd_sc_hd__inv_1 (`$SIGNOFF_NETLIST`), with
the corner's models (`$SIGNOFF_HEADER`). Circuits are loaded one at a time into the session:

- Gate delay: a kit inv_1 driving four inv_1 inputs, driven by another inv_1; the slower of its
  two edges (50% to 50%) at the corner's vdd and at 0.5 V.
- Each cell with each load: fo0 (Q open), fo4 (four inv_1 inputs on Q), fo4st (four inv_1 inputs
  on the storage node that drives the output inverter: c of dlhr_1; a_713_21 of dlxtp_1, which is
  m1 in the kit's CDL, the gate of MI650/MI649 that drive Q, and the gate of X3/X12 that drive Q
  in the extraction).

Storage nodes: dlhr_1 x1, x2, x3, x4 and c (the node-value table of cells/dlhr/ixsafe__dlhr_1.cdl:
x2 = x4 = Q, x1 = x3 = c = !Q); dlxtp_1's two loop nodes a_560_47 (M0 in the CDL, = Q) and
a_713_21 (m1, = !Q). Clock nodes of dlhr_1 (fo0 only): gn (= 1 while GATE is low, pulled down) and
gp (= 0, pulled up).

Each run: GATE high for at least 2 ns at vdd writes the stored value, D turns to the other value
and stays there, and for the 0.5 V runs the supply (and D's level with it) ramps from vdd to 0.5 V
over 10 gate delays, so nothing is written at 0.5 V. Every storage node and Q must be within 10%
of its rail over the 10 gate delays before the strike. The strike is I(t) = Q/(tf-tr) (exp(-t/tf)
- exp(-t/tr)), tr = 5 ps, tf = 50 ps, a 162-point PWL cut at 1 ns through a VCCS toward the other
rail; ngspice steps on each PWL corner, so the pulse is stepped at 0.5 ps where it is steep. The
charge that the 0 V sense source in series carries over the whole run must be the one asked for
within 1% (and 0.001 fC); every run of A and B delivered it to the six digits that runs.csv
keeps.
(ngspice's `meas integ` from a time inside one long step gave 10 times the charge in a trial run;
the window from 0 does not have that problem.)

The run ends 200 gate delays of the supply struck at after the strike, which is its judgement: a
flip is Q past the middle of the supply from its stored value, or any storage node (both cells'
as above) more than 10% of the supply from its rail. The window is 20 to 28 ns at the corners' own
supplies and 38 us to 4.5 ms at 0.5 V (table below). A run in which a storage node or Q still moved
by more than 2% of the supply over the last quarter of the window is run again with a window four
times as long, and judged at its end (counted as unsettled_runs). A run that fails in ngspice,
ends early, misses its charge or finds the state wrong before the strike is run again with a
smaller step bound; none of A's runs needed either (retried_runs = 0, unsettled_runs = 0 at every
corner). The step bound is one gate delay at the corner's own supply and a tenth of one at 0.5 V.

Search for each node, stored value, supply and load: 0 fC (one run for each cell, load, supply and
stored value, since no source is on then; a flip there stops the bench), 200 fC (no flip: the
figure is 200 with _lower_bound = 1), else 8 bisection steps in log space over [0.1, 200] fC; the
figure is the least charge seen to flip, and the most seen to hold lies a factor 2000^(1/256) =
1.03 below it. Integration is Gear's (order 2): with trapezoidal steps, trial runs at
ff_n40C_1v95 rang across the 0.5 V supply ramp (x1 of dlhr_1, holding 0, swung to 0.75 V even at a
hundredth of a gate delay) and the bench found dlhr_1's state lost before the strike; with Gear's
the swing stayed under 0.1 mV. At tt_025C_1v80 the trapezoidal trial gave the same figures at vdd
and margin_0v5_fo0 of 99.7 instead of 102.7 (one bisection step).

## Gate delays and windows (run A)

| figure | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|--------|--------------|--------------|--------------|
| gate delay at vdd (inv_1 into four inv_1, slower edge) | 101 ps | 138 ps | 90.8 ps |
| gate delay at 0.5 V | 1.39 us | 188 ns | 22.3 us |
| judged after the strike, vdd | 20.2 ns | 27.5 ns | 18.2 ns |
| judged after the strike, 0.5 V | 278 us | 37.7 us | 4.46 ms |

## Margins (run A)

margin = least critical charge over dlhr_1's storage nodes and both stored values / greatest over
dlxtp_1's two loop nodes and both values among those that flip within 200 fC. Every dlhr_1 storage
node held 200 fC at every corner, supply and load, so its least is only known to be at least
200 fC. At vdd every dlxtp_1 loop node flips far below that top, so **every margin at vdd below is
a lower bound**. The 0.5 V margins are for the 200 fC top and are not bounds, because a higher top
can raise dlxtp_1's greatest flipping charge too (run H1: 0.528 with 2000 fC). At tt they are
only known to be at least 1 (section "Critical charge per node"). In brackets: least / greatest,
in fC.

| figure (row) | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|--------------|--------------|--------------|--------------|
| margin_1v8_fo0 (dlhr_margin_1v8_fo0, at least 1; stretch at least 5) | at least 5.76 (200 / 34.7) | at least 6.30 (200 / 31.7) | at least 4.82 (200 / 41.5) |
| margin_1v8_fo4 (dlhr_margin_1v8_fo4) | at least 5.94 (200 / 33.7) | at least 5.94 (200 / 33.7) | at least 4.82 (200 / 41.5) |
| margin_0v5_fo0 (dlhr_margin_0v5_fo0; stretch at least 5) | at least 1 (printed: 200 / 1.95) | at least 126 (200 / 1.58) | at least 85.9 (200 / 2.33) |
| margin_0v5_fo4 (dlhr_margin_0v5_fo4) | at least 1 (printed: 200 / 1.95) | at least 126 (200 / 1.58) | at least 85.9 (200 / 2.33) |

The four binding rows hold at every corner. The stretch row dlhr_margin_1v8_fo0_stretch (at least
5) is printed as missed at ff_n40C_1v95 with 4.82; since dlhr_1's figure there is a lower bound,
this says only that 200 fC, the bench's top charge, is less than 5 times dlxtp_1's 41.5 fC; a top
charge of 208 fC or more would be needed to show 5 there. The 0.5 V stretch row is met in the
bench. At tt it is not shown once dlxtp_1 has settled.

The supply named _1v8 is each corner's own vdd: 1.80, 1.60 and 1.95 V.

## Critical charge per node (run A)

fC; ">= 200" = held at 200 fC (figure 200, _lower_bound = 1); "-" = not struck.
Figures are named CELL_NODE_vS_SUPPLY_LOAD_fc in the logs (dlhr_x1_v0_1v8_fo0_fc).

tt_025C_1v80 (vdd 1.80 V):

| cell | node | stored Q | vdd fo0 | vdd fo4 | vdd fo4st | 0.5 V fo0 | 0.5 V fo4 | 0.5 V fo4st |
|---|---|---|---|---|---|---|---|---|
| dlhr_1 | x1, x2, x3, x4, c | 0 and 1 | >= 200 | >= 200 | >= 200 | >= 200 | >= 200 | >= 200 |
| dlhr_1 | gn | 0 | 31.7 | - | - | 5.19 | - | - |
| dlhr_1 | gn | 1 | 30.8 | - | - | 5.04 | - | - |
| dlhr_1 | gp | 0 | 84.5 | - | - | >= 200 | - | - |
| dlhr_1 | gp | 1 | 52.6 | - | - | >= 200 | - | - |
| dlxtp_1 | a_560_47 | 0 | 15.1 | 15.1 | 17.0 | 1.63 | 1.63 | 1.68 |
| dlxtp_1 | a_560_47 | 1 | 8.85 | 8.85 | 9.97 | 1.95 | 1.95 | 2.07 |
| dlxtp_1 | a_713_21 | 0 | 29.0 | 28.2 | 42.7 | >= 200 | >= 200 | 9.39 |
| dlxtp_1 | a_713_21 | 1 | 34.7 | 33.7 | 51.0 | >= 200 | >= 200 | 9.39 |

ss_100C_1v60 (vdd 1.60 V):

| cell | node | stored Q | vdd fo0 | vdd fo4 | vdd fo4st | 0.5 V fo0 | 0.5 V fo4 | 0.5 V fo4st |
|---|---|---|---|---|---|---|---|---|
| dlhr_1 | x1, x2, x3, x4, c | 0 and 1 | >= 200 | >= 200 | >= 200 | >= 200 | >= 200 | >= 200 |
| dlhr_1 | gn | 0 | 26.6 | - | - | >= 200 | - | - |
| dlhr_1 | gn | 1 | 25.8 | - | - | >= 200 | - | - |
| dlhr_1 | gp | 0 | 92.4 | - | - | >= 200 | - | - |
| dlhr_1 | gp | 1 | 52.6 | - | - | >= 200 | - | - |
| dlxtp_1 | a_560_47 | 0 | 9.39 | 9.39 | 10.6 | 1.40 | 1.40 | 1.54 |
| dlxtp_1 | a_560_47 | 1 | 6.98 | 6.98 | 7.86 | 1.58 | 1.58 | 1.78 |
| dlxtp_1 | a_713_21 | 0 | 31.7 | 33.7 | 41.5 | >= 200 | >= 200 | >= 200 |
| dlxtp_1 | a_713_21 | 1 | 27.4 | 27.4 | 42.7 | >= 200 | >= 200 | >= 200 |

ff_n40C_1v95 (vdd 1.95 V):

| cell | node | stored Q | vdd fo0 | vdd fo4 | vdd fo4st | 0.5 V fo0 | 0.5 V fo4 | 0.5 V fo4st |
|---|---|---|---|---|---|---|---|---|
| dlhr_1 | x1, x2, x3, x4, c | 0 and 1 | >= 200 | >= 200 | >= 200 | >= 200 | >= 200 | >= 200 |
| dlhr_1 | gn | 0 | 35.7 | - | - | 4.89 | - | - |
| dlhr_1 | gn | 1 | 34.7 | - | - | 4.75 | - | - |
| dlhr_1 | gp | 0 | 75.1 | - | - | >= 200 | - | - |
| dlhr_1 | gp | 1 | 59.2 | - | - | >= 200 | - | - |
| dlxtp_1 | a_560_47 | 0 | 21.6 | 21.6 | 23.6 | 1.84 | 1.84 | 1.89 |
| dlxtp_1 | a_560_47 | 1 | 10.3 | 10.3 | 11.6 | 1.89 | 1.89 | 1.95 |
| dlxtp_1 | a_713_21 | 0 | 27.4 | 27.4 | 44.0 | >= 200 | >= 200 | 6.58 |
| dlxtp_1 | a_713_21 | 1 | 41.5 | 41.5 | 57.5 | 2.33 | 2.33 | 5.19 |

Every dlxtp_1 flip in these tables ended with Q and both loop nodes out of band (the # lines of the
logs). At 0.5 V, dlxtp_1's a_713_21 held 200 fC (tt and ss; ff with Q stored 0), while it flips at
27 to 42 fC at vdd. The cause is the bench's preparation, in which the strike follows the supply
ramp before the kit latch's hold state has settled. At tt, struck once that state has settled,
a_713_21 flips within 200 fC (issue 24, item 1). The bench's 0.5 V denominator at tt (a_560_47,
1.95 fC) is then not dlxtp_1's greatest flipping charge, so the storage-node margins at 0.5 V are
only known to be at least 1 there, and the every-node margin fails on gn (pending list,
request:case:dlhr_qcrit_0v5_settled). No run has struck a settled dlxtp_1 at ss or ff, nor with a
load on a_713_21 (fo4st).

## Fan-out study (R4; reported, no row)

| figure | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|--------|--------------|--------------|--------------|
| margin_1v8_fo0 (Q open) | at least 5.76 | at least 6.30 | at least 4.82 |
| margin_1v8_fo4 (four inv_1 inputs on Q) | at least 5.94 | at least 5.94 | at least 4.82 |
| margin_1v8_fo4st (four inv_1 inputs on c / a_713_21) | at least 3.92 (200 / 51.0) | at least 4.68 (200 / 42.7) | at least 3.48 (200 / 57.5) |
| margin_0v5_fo0 | at least 1 | at least 126 | at least 85.9 |
| margin_0v5_fo4 | at least 1 | at least 126 | at least 85.9 |
| margin_0v5_fo4st | at least 21.3 (200 / 9.39) | at least 112 (200 / 1.78) | at least 30.4 (200 / 6.58) |

Four inputs on Q change dlxtp_1's critical charges by at most 2 fC (a_713_21, tt and ss) and
dlhr_1's not at all within 200 fC: Q is buffered in both cells, as R4 says, so the fo4 rows measure
almost the same circuit as fo0. The same four inputs on the node that drives the output inverter
raise dlxtp_1's a_713_21 at vdd by 31 to 61% (29.0 to 42.7 fC, 34.7 to 51.0 fC at tt), which is
what lowers margin_1v8_fo4st, and at 0.5 V (tt, ff) they make a_713_21 flip where it held 200 fC
(above).
dlhr_1 held 200 fC on every storage node with four inputs on c too.

## Clock-node strikes (second review, case 1; reported, no row)

dlhr_1's gn and gp, struck with D holding the other value, Q open (table above):

| figure | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|--------|--------------|--------------|--------------|
| least over gn, gp at vdd (fC) | 30.8 (gn, stored 1) | 25.8 (gn, stored 1) | 34.7 (gn, stored 1) |
| margin_with_clock_1v8_fo0 | **0.888** (30.8 / 34.7) | **0.812** (25.8 / 31.7) | **0.837** (34.7 / 41.5) |
| least over gn, gp at 0.5 V (fC) | 5.04 (gn, stored 1) | held 200 fC | 4.75 (gn, stored 1) |
| margin_with_clock_0v5_fo0 | fails (gn; printed: 5.04 / 1.95) | at least 126 (200 / 1.58) | 2.04 (4.75 / 2.33) |

Design finding, not gated by any row: counting the clock nodes, dlhr_1 at vdd flips with less
charge than the most robust flipping node of dlxtp_1 at every corner (margin 0.81 to 0.89); the
weak node is gn, the output of the GATE inverter, which opens every write gate when it falls. The
figures at vdd are the ones that benches/dlhr_hold.sp gave on the extracted layout on 2026-12-19
(docs/review.md, case 1), to the printed digits. At 0.5 V the bench gives the clock nodes 2.0 to
2.6 times dlxtp_1's figure at tt and ff (200 fC at ss). At tt that fails once dlxtp_1 has settled
(section "Critical charge per node").

## Every in-cell node, D at both levels (issue 9, item 1; rows dlhr_margin_all_*)

Added to the bench after runs A to C, for the second pass of cells/dlhr/ixsafe__dlhr_1.cdl (40
devices: two-finger clock inverters; the write drivers dn, t and dp as in the first pass). At fo0 only,
dlhr_1 is struck on every in-cell node, both stored values, at the corner's vdd and at 0.5 V, each
with D opposite the stored value (as before) and with D equal to it:

- storage nodes x1 x2 x3 x4 c and clock nodes gn gp, toward the other rail as before;
- write drivers dn t (= !D) and dp (= D): their level follows D (the CDL's node-value table), so
  with D opposite a strike pushes them toward the value the storage nodes hold, and with D equal
  away from it, past the rail, where the write gate opens backwards;
- the C-element's inner nodes cp1 cn1 (held by the clock devices) and cp2 cn2 (cp2 floats when Q
  = 1, cn2 when Q = 0). These lie between pfets only (cp1, cp2) or nfets only (cn1, cn2), and a
  junction collects charge one way only (p+ holes: up; n+ electrons: down), so cp1 and cp2 are
  struck up and cn1 and cn2 down in both stored values: beyond the rail they hold, or from where
  they float, toward the device that opens onto c. Not by their voltage before the strike, which
  leakage sets where they float. Struck the other way, cn2 ran away in ngspice at 200 fC (timestep
  too small, ss_100C_1v60, schematic, 2026-12-20, both floating and holding 0);
- Q (the output inverter's drain, coupled into c by that inverter's gate-drain capacitance).

Every struck or probed node must be a net of the cell in the netlist, under its name or with the
'#' of an unlabelled net (the kit's dlxtp_1 names a_560_47#; ngspice keeps the '#', so
xdut.a_560_47 alone would be a new, open net), or the bench stops: the layout must label dn, t,
dp, cp1, cp2, cn1 and cn2 besides the nodes of R5. The 0 fC run is made once for each cell, load,
supply, stored value and D level. The storage-node figures margin_SUPPLY_LOAD (the locked rows)
and margin_with_clock_SUPPLY_fo0 keep their definition (D opposite).

Figures: CELL_NODE_vS[_up|_down][_deq]_SUPPLY_fo0_fc (_deq: D equal to the stored value; the
names with D opposite are unchanged; _up, _down: the direction of cp1 cp2 cn1 cn2), and
margin_all_1v8_fo0, margin_all_0v5_fo0: the least over all these strikes / the greatest flipping
dlxtp_1 loop node at fo0 (the denominator of margin_SUPPLY_fo0), with _lower_bound, _least_fc and
_greatest_fc; a # line names the strike and D level that set the least. Rows of
signoff/ixsafe.toml: dlhr_margin_all_1v8 and dlhr_margin_all_0v5 (at least 1), and their stretch
rows (at least 5).

### Figures (run S2, extracted second-pass cell)

| figure (row) | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|--------------|--------------|--------------|--------------|
| margin_all_1v8_fo0 (dlhr_margin_all_1v8, at least 1; stretch 5) | **2.10** (72.9 / 34.7) | **2.16** (68.7 / 31.7) | **1.71** (70.7 / 41.5) |
| least strike at vdd | gn, stored 1, D opposite | gn, stored 1, D opposite | gn, stored 1, D opposite |
| margin_all_0v5_fo0 (dlhr_margin_all_0v5, at least 1; stretch 5) | **fails** (gn; printed: 6.39 / 1.95) | **at least 126** (200 / 1.58) | **2.37** (5.51 / 2.33) |
| least strike at 0.5 V | gn, stored 1, D opposite | none flips within 200 fC | gn, stored 0, D opposite |

In brackets: least / greatest, fC. dlhr_margin_all_1v8 passes at every corner. dlhr_margin_all_0v5
passes in the bench, and fails at tt once dlxtp_1 has settled at 0.5 V (section "Critical charge
per node"). Both stretch rows are missed except 0.5 V at ss (pending list). 112 of the 120 strikes
a corner (15 nodes, two stored values, two D levels, two supplies) held 200 fC, the bench's top
charge, at all three corners: every strike on x1, x3, x4, c, Q, t, cp1, cp2, cn1 and cn2. The
strikes that flip the cell at some corner, least charge in fC (">= 200": held the top charge at
that corner):

| node | stored Q | D | supply | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|---|---|
| gn | 0 | opposite | vdd | 75.1 | 75.1 | 75.1 |
| gn | 1 | opposite | vdd | 72.9 | 68.7 | 70.7 |
| gp | 1 | opposite | vdd | 178 | >= 200 | 149 |
| gn | 0 | opposite | 0.5 V | 6.98 | >= 200 | 5.51 |
| gn | 1 | opposite | 0.5 V | 6.39 | >= 200 | 5.51 |
| dn | 0 | equal | 0.5 V | 110 | >= 200 | 29.9 |
| dp | 1 | equal | 0.5 V | 77.3 | >= 200 | 18.6 |
| x2 | 1 | equal | 0.5 V | >= 200 | >= 200 | 95.2 |

Against the first pass (run A, section "Clock-node strikes"), gn's least charge at vdd rose from
25.8 to 35.7 fC to 68.7 to 75.1 fC. With D equal to the stored value, a strike on the shared write
driver dn (or dp) at 0.5 V pushes it past the rail, where the write gates it feeds open backwards
and x1 and x3 (x2 and x4) move together: the second review's T5 case, at 18.6 to 110 fC extracted,
which the binding 0.5 V row clears many times over in the bench's runs (dlxtp_1 flips there at
1.6 to 2.3 fC). On the schematic of an earlier draft of the second pass (`signoff sim
signoff/ixsafe.toml qcrit --schematic`, 2026-12-20 04:39 to 04:46 UTC; dc in place of t, no wiring
capacitance) the same strikes flipped at less: gn 28.2 to 40.2 fC at vdd (margin_all_1v8_fo0 1.06
to 1.23) and dp 4.61 fC at ss, 0.5 V; the wiring of the extracted cell adds capacitance to every
struck node.

Time of run S2 (one ngspice thread a corner, corners in parallel on 8 cores shared with two block
flows): 5.82 / 4.49 / 6.17 minutes at tt / ss / ff (430 / 372 / 452 runs, none retried or judged
unsettled), against 3.3 to 4.0 for run A. The [[bench]] time-out went from 10 to 15 minutes a
corner: on the schematic the planted restorer fault took 10.3 minutes at tt (signoff/ixsafe.toml
says which runs).

## The planted fault (R6; run B)

tests/faults/dlhr_restorer_gate.patch moves the pull-down gate of restorer R1 (MR10, on x1) from x2
to x4 in cells/dlhr/ixsafe__dlhr_1.cdl and in cells/dlhr/draw.py (R1's n-gate loses its poly
contact and runs up into the poly link that carries x4; the metal search routes as before, and
the .mag differs in poly, licon and the li of the dropped contact only), so x1 becomes a plain
inverter of x4. In the copy, LVS against the patched schematic and DRC pass (run C). [[fault]] dlhr_restorer_gate of
signoff/ixsafe.toml plants it with `$PYTHON_EXE cells/dlhr/draw.py` as its build and expects
spec:dlhr_margin_1v8_fo0 to fail; run A's faults check passed with "caught by
spec:dlhr_margin_1v8_fo0: 0.476029 (at least 1) at ss_100C_1v60; 3 values from 0.47603 to 0.586,
3 outside".

| figure | clean (A): tt / ss / ff | with the fault (B): tt / ss / ff |
|--------|-------------------------|----------------------------------|
| margin_1v8_fo0 | at least 5.76 / 6.30 / 4.82 | **0.586 / 0.476 / 0.520** |
| margin_1v8_fo4 | at least 5.94 / 5.94 / 4.82 | **0.604 / 0.449 / 0.520** |
| margin_0v5_fo0 and _fo4 | at least 1 / 126 / 85.9 | 1.16 / 1.92 / **0.942** |
| least dlhr_1 storage node at vdd (fC) | held 200 / 200 / 200 | 20.3 (x4, stored 1) / 15.1 (x1, stored 1) / 21.6 (x4, stored 1) |
| least at 0.5 V (fC) | held 200 / 200 / 200 | 2.26 (x1, stored 1) / 3.04 (x3, stored 0) / 2.19 (x1, stored 1) |

With the fault, dlhr_1's least critical charge at vdd (15 to 22 fC) lies inside dlxtp_1's own range
there (7 to 42 fC over its nodes and values, Q open) and below dlxtp_1's greatest flipping node, so
both vdd rows fail at all three corners: margin_1v8_fo0 drops from at least 4.8 to 0.48 to 0.59,
into the plain latch's own range. In the bench the 0.5 V rows fail only at ff_n40C_1v95 (0.94).
Struck nodes that flip the faulty cell are x1 (stored 1), x4 (either value) and, at 0.5 V, x3
(stored 0); several of these end with only x1 and x4 out of band and Q unchanged, which the bench
counts as a flip. Run B judged 27 runs at tt after the longer window (unsettled_runs = 27): the
faulty cell's contention at 0.5 V moves for milliseconds.

## Two parts, the top at vdd and searches from a guess (issue 10)

**Two parts.** The bench runs as two [[bench]] entries: qcrit (`tclsh benches/qcrit.tcl main`)
strikes the storage nodes at every load at both supplies (the figures of the locked rows) and, at
0.5 V and fo0, every in-cell node with D at both levels (margin_all_0v5_fo0); qcrit_vdd (`... vdd`)
strikes every in-cell node at the corner's vdd, fo0 only (margin_all_1v8_fo0, and
margin_with_clock_1v8_fo0). The planted restorer fault now names the row dlhr_margin_all_1v8,
whose bench is qcrit_vdd, so its rerun is that part alone: about 2 minutes a corner of one
ngspice thread in place of 5 to 10 for the whole bench with the fault (run B above; CI2 took 720 s
for it). The faulty x1 and x4 are among that row's nodes. dlxtp_1's four fo0 searches at vdd run
in both parts.

**Top charge.** At vdd the top is 5000 fC, with 9 bisection steps (a bracket 2.1% wide at the
end); at 0.5 V it stays 200 fC with 8 steps (3.0%). Run H1 (tt only, one part, 2000 fC at both
supplies) showed why both:

- at vdd dlhr_1's storage nodes flip, from 1.82 pC (x1, stored 1) and 2.0 pC (x4, stored 0), so
  margin_1v8_fo0 becomes a figure, 52.7 there; dlxtp_1's loop nodes all flip below 35 fC at vdd,
  so the denominator does not move with the top;
- at 0.5 V the top costs what the bench cannot spend: 12.5 of H1's 15.3 minutes were the 0.5 V
  searches (810 runs against 430 with 200 fC), and it moves the denominator. dlxtp_1's a_713_21,
  which the bench's strikes within 200 fC only glitch Q at 0.5 V, flips at 806 fC (stored 1) and
  1648 fC (stored 0), and becomes the greatest flipping node: margin_0v5_fo0 fell to 0.528
  (dlhr_1's x4 and x1 flip from 871 fC) and margin_all_0v5_fo0 to 0.0038 (gn at 6.3 fC over 1648
  fC). With the 200 fC top these rows pass in the bench; at 0.5 V they compare dlhr_1 with what
  flips dlxtp_1 within 200 fC, and say nothing of strikes above it. The pending list holds this as
  request:case:dlhr_qcrit_0v5_top.

**Searches from a guess.** A search at fo4 or fo4st starts from the bracket that the same strike
found at fo0, and a strike with D equal from the one with D opposite (bench::guess): its ends are
run first, and the search widens to the top or down to 0.1 fC only where they do not hold and
flip; it ends with a bracket no wider than a search without a guess, each end simulated at this
load (qc::search; tests/test_qcrit_procs.py). 86 searches a corner in qcrit and 30 in qcrit_vdd
start from a guess.

### Figures (run Q2)

| figure | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|--------|--------------|--------------|--------------|
| margin_1v8_fo0 (locked row, at least 1; stretch 5) | **53.1** (1813 / 34.1) | **44.9** (1407 / 31.4) | **55.4** (2337 / 42.2) |
| margin_1v8_fo4 | 54.3 | 42.3 | 57.3 |
| margin_1v8_fo4st (reported) | 36.6 | 33.2 | 41.6 |
| least storage strike at vdd | x1, stored 1 | x1, stored 1 | x1, stored 1 |
| margin_0v5_fo0 and _fo4 | at least 1 | at least 126 | at least 85.9 |
| margin_all_1v8_fo0 (qcrit_vdd; row, at least 1) | 2.14 (gn, 73.0 fC) | 2.19 (gn, 68.5 fC) | 1.66 (gn, 70.0 fC) |
| margin_all_0v5_fo0 (row, at least 1) | fails (gn, 6.39 fC) | at least 126 | 2.37 (gn, 5.51 fC) |

In brackets: least dlhr_1 / greatest flipping dlxtp_1, fC. Every margin at vdd is now a figure
(lower_bound = 0); at 0.5 V no storage node of dlhr_1 flips within 200 fC, and the margins there
are for the 200 fC top and are not bounds. The locked stretch row dlhr_margin_1v8_fo0_stretch (at
least 5), missed at ff as a lower bound of 4.82 before, is met at every corner. The clock node gn
still sets both every-node margins, as in run S2.

## Time, issue 10

Minutes of one ngspice thread a corner, from the bench's own minutes figures, the corners and both
parts in parallel on 6 of 8 cores (the other two ran a CI timing run):

| run | part | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|-----|------|--------------|--------------|--------------|
| S2 (before, one part, 200 fC) | all | 5.82 (430 runs) | 4.49 (372) | 6.17 (452) |
| H1 (one part, 2000 fC) | all | 15.30 (810) | | |
| Q1 | qcrit (main) | 6.80 (476) | 6.02 (442) | 7.03 (496) |
| Q1 | qcrit_vdd | 2.01 (234) | 2.32 (243) | 2.24 (232) |
| Q2 | qcrit (main) | 5.40 (403) | 4.68 (365) | 5.62 (416) |
| Q2 | qcrit_vdd | 1.71 (206) | 2.08 (232) | 1.76 (214) |

The top of 5000 fC at vdd adds bisections where the storage nodes now flip (about a minute a
corner); the guesses take back most of it. The clean bench costs 6.4 to 7.4 minutes a corner in
its two parts, against 4.5 to 6.2 before; the planted fault's rerun is the vdd part alone.

## Time (R10)

| | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| run A (clean): minutes, of which at vdd / 0.5 V | 3.91 (1.29 / 2.53) | 3.26 (1.26 / 1.91) | 4.01 (1.31 / 2.62) |
| run A: runs | 324 | 292 | 340 |
| run B (fault): minutes, of which at vdd / 0.5 V | 7.75 (1.76 / 5.91) | 4.95 (1.76 / 3.12) | 6.46 (1.90 / 4.49) |
| run B: runs | 521 | 414 | 508 |

Wall minutes of one ngspice thread, from the bench's own minutes figures, with the three corners
in parallel on an 8-core machine (A's spec check took 248 s). `minutes = 10` in the
[[bench]] entry is signoff's time-out for a corner; the faulty cell at tt uses 7.75 of it. With a
tenth of a gate delay as the step bound at both supplies (a run of 2026-12-20 before the bound at
vdd was raised to one gate delay, which changed no figure), the clean bench took 5.0 to 5.7
minutes a corner.

## Not run

- At 0.5 V dlhr_1's storage nodes are not struck above 200 fC (since issue 10 they are at vdd, to
  5000 fC), so margin_0v5 is a figure for that top, not a bound; run H1 (tt only) struck them to
  2000 fC.
- dlxtp_1 struck at 0.5 V after its hold state has settled (request:case:dlhr_qcrit_0v5_settled).
- Strikes on dlxtp_1's other nets (since run S2 every in-cell node of dlhr_1 is struck at fo0);
  two-node strikes; other pulse shapes or time constants; strikes while GATE is high or switching.
- Strikes on other than storage nodes with a load (fo4, fo4st); mismatch samples;
  temperatures and processes other than the three corners; supplies other than each corner's vdd
  and 0.5 V.
- The race at 0.5 V described above is read from the bench's runs; no run isolates it.
- The CI's sign-off stage (16 minutes for `make`, which builds first) has not been run with this
  bench and its fault; run A alone took 13 min 14 s on 8 cores, its faults check 544 s of that.
