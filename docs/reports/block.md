# The routed block: ixsafe_block

block/ixsafe_block.v is a small clock-control block that uses every row cell of the library as a
block team would. Now: a hardened register file of 8 words by 4 bits, 32 ixsafe__dlhr_1 latches.
A write decoder of kit gates opens one kit clock gate (sky130_fd_sc_hd__dlclkp_1) a word, whose
high phase writes that word's four latches; a read mux of kit gates takes the addressed word to
kit flops at the output. Kit flops register the inputs, and the write data is held one cycle
more so that it stays put while the latches are open. Later cells join it with a section of a
few lines each.

`make block` runs OpenROAD-flow-scripts on sky130hd (block/config.mk) with the library's views
from build/ (LEF, tt Liberty, GDS) into build/block; `signoff run signoff/ixsafe.toml` reads
build/block/6_final.odb and .gds in its routed check (the block's DRC in Magic and KLayout, its
LVS in Magic and Netgen). `make block-sta` times it with OpenSTA (block/sta.tcl).

The floorplan is sized by utilisation: CORE_UTILIZATION 60 at sky130hd's default PLACE_DENSITY
(0.60, not set in block/config.mk), OR_SEED 1, no die or core area given.

Global routing takes 100 congestion iterations (GLOBAL_ROUTE_ARGS in block/config.mk; the
flow's default 30 stopped with 3 overflows on met3, below), the rest as the flow sets it.

## The runs

| run | what | date (UTC) |
|-----|------|------------|
| B1 | the block of block/ with the FIRST-pass dlhr_1 layout (commit e3c127b's .mag; its LEF obstructs li1, met1 and met2) and the committed tt Liberty copied to build/lib, in a scratch clone, the Makefile's `block` recipe run directly with NUM_CORES=3, under /usr/bin/time | 2026-12-20, morning |
| B2 | the same Verilog with sky130_fd_sc_hd__dlxtp_1 in place of ixsafe__dlhr_1 (a scratch edit, not committed), NUM_CORES=2 | 2026-12-20, morning |
| B3 | second-pass drafts of dlhr_1 whose D pin had internal metal over it (the layout of commit 03469dd, and one with D's two gates in the middle of the cell): the 8-latch block of commit e3c127b still had 20 to 56 detailed-route violations after 5 to 46 iterations, all on the D nets against the latch; this block (32 latches) had 165 after 11 | 2026-12-20, 05:10 to 06:10 |
| B4 | the block of block/ with the second-pass dlhr_1 as committed, in a scratch copy (/work/dense), the flow's default global-route arguments: global routing stopped with 3 overflows on met3 (GRT-0116) | 2026-12-20, 07:55 |
| B5 | as B4 with block/config.mk as now (100 congestion iterations), NUM_CORES=4, on 8 cores shared with a sign-off run | 2026-12-20, 08:01 to 08:07 |

The figures of the second-pass cell below are B5's unless a row says otherwise.

## Size, cells and run time

| figure | dlhr_1 second pass (B5) | dlhr_1 first pass (B1) | dlxtp_1 in its place (B2) |
|--------|-------------------------|------------------------|---------------------------|
| die | 61.09 by 61.09 um | 59.94 by 59.94 um | 51.23 by 51.23 um |
| utilisation at floorplan (IFP-0104) | 0.628 | 0.644 | 0.645 |
| placement density | 0.60 asked; the placer raised it (GPL-0302) | 0.60 asked; raised to 0.70 | raised to 0.72 |
| design area in the final report (with taps and the flow's buffers) | 2566 um2, 77 % | 2467 um2, 79 % | 1887 um2, 84 % |
| 5_2_route step (elapsed) | 3 min 25 s | 641 s | 112 s |
| flow, /usr/bin/time | 5.86 min wall, 6.96 CPU minutes | 12.40 min wall, 13.58 CPU minutes | 4.04 min wall, 5.29 CPU minutes |

## Detailed-route violations per iteration

From the flow's 5_2_route.log ("Number of violations" at the end of each iteration):

| iteration | dlhr_1 second pass (B5) | dlhr_1 first pass (B1) | dlxtp_1 in its place (B2) |
|-----------|-------------------------|------------------------|---------------------------|
| 0th optimization | 236 | 515 | 35 |
| 1st | 115 | 456 | 35 |
| 2nd | 61 | 560 | 35 |
| 3rd | 0 | 164 | 0 |
| 4th |  | 52 | |
| 5th |  | 20 | |
| 6th |  | 4 | |
| 7th |  | 0 | |

All three end with no detailed-route violation; the second pass needs 4 iterations where the
first needed 8 and dlxtp_1 4. What changed for the router: the placement script keeps a met2
column free from D's and GATE's pads to the cell's bottom edge (docs/datasheets/ixsafe__dlhr_1.md,
"Layout"); the drafts of B3, whose D pin sat under the cell's own met1 and met2, did not route
(their violations were all on the D nets). The cell still uses met2 and cuts every met1 track
across it (pending list, request:case:dlhr_li_met1_layout).

Latches side by side in a row: counted for B1 only (2 of 32 share a side with another dlhr_1;
30 of 32 share a row edge with one above or below); not counted for B5.

## Sign-off

`make block` in /work/main at commit 979e7d1 (2026-12-20 08:08 to 08:14 UTC, NUM_CORES 8: 5.46
min wall, 8.82 CPU minutes; detailed route 236, 115, 61, 0 violations, as B5), then `signoff run
signoff/ixsafe.toml --only routed` (08:14, 22 s): routed passes, 4 of 4 items: the block uses
ixsafe__dlhr_1 as now drawn, LVS matches 2825 devices, and Magic's and KLayout's DRC find no
violation; signoff counts 392 routed instances. B1's routed check passed too (4 of 4 items, LVS
2676 devices).

## Timing (first-pass run B1; not repeated for the second pass)

`CORNER=... sta -exit block/sta.tcl` at tt_025C_1v80 and ss_100C_1v60 (what `make block-sta`
runs) on the old-layout run (2026-12-20): OpenSTA 3.1.0 with the kit's and the library's Liberty
of each corner, the flow's 6_final.v, 6_final.sdc (clk at 10 ns, propagated) and 6_final.spef.
`check_setup -unconstrained_endpoints` printed no endpoint at either corner.

| path | tt_025C_1v80 | ss_100C_1v60 |
|------|--------------|--------------|
| write-data flop to latch D (setup, borrowing from the strobe's open phase) | slack 0.000 ns, 0.595 ns borrowed of 4.774 | slack 0.000 ns, 1.024 ns borrowed of 4.211 |
| latch D to Q, through the read mux to an rdata flop (max) | slack 7.897 ns | slack 5.988 ns |
| latch GATE to Q, through the read mux to an rdata flop (min, hold) | slack 0.724 ns | slack 1.435 ns |
| worst setup / hold slack of the block | 0.000 / 0.265 ns | 0.000 / 0.643 ns |

A latch path that borrows shows zero slack by construction; the borrowed time is well inside the
largest that the strobe's phase allows.


## How CI builds it (issues 10 and 11)

Since issue 10 the flow takes the committed tt Liberty (lib/ixsafe__tt_025C_1v80.lib, which
signoff's rebuilt check holds equal to the one that `make lib` makes) with the GDS and LEF just
built, so it no longer waits for characterisation: CI runs `make -j2 build block`, char/'s workers
beside the flow, and the flow's own make with -j1 (under -j2 it raced on its floorplan files). The
flow gets FLOW_CORES threads, half the cores rounded up (the Makefile's default since issue 11;
NUM_CORES was every core before). block/config.mk lists each cell's LEF and GDS by name from
IXSAFE_CELLS, which `make block` passes from signoff/ixsafe.toml, and stops the flow by name on a
missing view (tests/test_block_config.py); before, a wildcard let a missing view drop out unseen.
The side-by-side stage took 10.00 minutes wall on 2 cores (run C2F of docs/reports/ci.md, against
7.89 and 5.47 apart in run C2A) and 4.48 on 8 (run C8F); the flow's own log of C8F gives 221 s for
its steps. A `make block` in a scratch copy with the block/config.mk and Makefile of issue 11
(2026-12-20, about 11:50 UTC, 6 cores, NUM_CORES 3) ran the flow to its final GDS again; its
log shows the flow reading lib/ixsafe__tt_025C_1v80.lib and build/lef/ixsafe__dlhr_1.lef. Its
routed check is CI's (signoff's [routed], on the block that CI builds).
