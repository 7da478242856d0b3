# The routed block: ixsafe_block

block/ixsafe_block.v is a small clock-control block that uses every row cell of the library as a
block team would. Now: eight ixsafe__dlhr_1 latches as a hardened configuration register, written
by one cycle of a kit clock gate (sky130_fd_sc_hd__dlclkp_1) opened by a registered write request;
the stored word masks a data word that kit flops register. Later cells join it with a section of
a few lines each.

`make block` runs OpenROAD-flow-scripts on sky130hd (block/config.mk) with the library's views
from build/ (LEF, tt Liberty, GDS) into build/block; `signoff run signoff/ixsafe.toml` reads
build/block/6_final.odb and .gds in its routed check (the block's DRC in Magic and KLayout, its
LVS in Magic and Netgen). `make block-sta` times it with OpenSTA (block/sta.tcl).

## Size and run time

From `make block` on 2026-12-19 (8 cores, NUM_CORES 8):

| figure | value |
|--------|-------|
| die / core | 80 by 80 um / 69.0 by 69.4 um (PLACE_DENSITY 0.35) |
| cells after synthesis | 34, 753 um2 (the flow's synth_stat report) |
| cells in the final netlist (no taps, fill or decap) | 81: 8 ixsafe__dlhr_1, 17 dfrtp_1, 1 dlclkp_1, 8 and2_1, 34 clkdlybuf4s50_1 (hold repair and input buffers), 11 clkbuf_8, 1 clkbuf_1, 1 buf_4 |
| instances that signoff's routed check counts | 615 (routed_instances, with taps and fill) |
| flow time | 3 min 15 s wall, 9.9 CPU minutes (the flow's step logs) |

The architecture's budget for the block is 8 minutes; on 2 cores the flow has not been timed.

## Sign-off

`signoff run signoff/ixsafe.toml --only routed` (2026-12-19): routed passes, the block uses
ixsafe__dlhr_1 as now drawn, LVS matches 1338 devices, and Magic's and KLayout's DRC find no
violation. signoff notes that the block's timing, antennas and density are not checked there.

## Timing

`make block-sta` (2026-12-19): OpenSTA 3.1.0 with the kit's and the library's Liberty of each
corner, the flow's 6_final.v, 6_final.sdc (clk at 10 ns, propagated) and 6_final.spef.
`check_setup -unconstrained_endpoints` printed no endpoint at either corner.

| path | tt_025C_1v80 | ss_100C_1v60 |
|------|--------------|--------------|
| word flop to latch D (setup, borrowing from the strobe's open phase) | slack 0.000 ns, 0.450 ns borrowed of 4.727 | slack 0.000 ns, 0.806 ns borrowed of 4.394 |
| latch D to Q, then to the cfg output port (max) | Q at 1.483 ns, slack 5.928 ns | Q at 2.686 ns, slack 4.384 ns |
| latch GATE to Q, then to a dout flop (min, hold) | slack 0.539 ns | slack 1.029 ns |
| worst setup / hold slack of the block | 0.000 / 0.539 ns | 0.000 / 1.029 ns |

A latch path that borrows shows zero slack by construction; the borrowed time is well inside the
largest that the strobe's phase allows.
