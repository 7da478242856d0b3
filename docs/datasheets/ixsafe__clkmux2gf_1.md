# ixsafe__clkmux2gf_1: glitch-free two-clock mux with asynchronous reset

Switches a clock between two sources without a pulse narrower than the cell passes anyway. It
will drop into sky130_fd_sc_hd rows; this page describes part 1 of the cell (issue
"ixsafe__clkmux2gf_1, part 1"): its schematic cells/clkmux2gf/ixsafe__clkmux2gf_1.cdl (120
devices), its Verilog model ixsafe__clkmux2gf_1.v and a Liberty made on the schematic
(lib/schematic/). There is no layout yet (part 2), so no area, no LEF and no GDS, and the cell is
not in the library's sign-off configuration; its own, signoff/clkmux_schematic.toml, checks it on
the schematic.

## Function and pins

| pin | direction | |
|-----|-----------|---|
| A0 | input, clock | selected while S = 0 |
| A1 | input, clock | selected while S = 1 |
| S | input | select; sampled by the cell, asynchronous to both clocks |
| RESET_B | input | asynchronous reset, active low |
| X | output | the selected clock, drive 1 (a NAND of the two sides' NANDs) |
| VPWR, VGND | power, ground | rails |
| VPB, VNB | power, ground | nwell and pwell |

X = A0 & e0 | A1 & e1, where e0 and e1 are the two sides' enables; at most one of them is on.
Each side changes its enable only while its own clock is low, so X carries whole pulses of one
clock, a stretch of low, then whole pulses of the other.

## Switching

A switch from A0 to A1, from the edge of S (the mirror image for A1 to A0):

| step | event | what changes |
|------|-------|--------------|
| 1 | S rises | the frozen select sl follows S (the mux is settled) |
| 2 | A0's next rising edge | side 0's synchroniser s0 falls; sl is frozen until step 5 |
| 3 | A0's falling edge | e0 falls: X stays low from here |
| 4 | A1's next rising edge | s1 rises (it takes sl, and the other side's e0 and s0 both off) |
| 5 | A1's falling edge | e1 rises; X carries A1 from A1's next rising edge; sl follows S again |

A switch takes, from S's edge, up to one period of the old clock to its sampling edge, a
half-period, up to one period of the new clock, and a half-period: at most 39.3 ns with the
bench's 10 ns and 16.18 ns clocks. **Both clocks must run through a switch**: towards a stopped
clock X stays low until it starts (reported case "one clock stopped" of the glitch bench).
S reversed at any step of a switch leaves sl frozen, so the switch completes and then runs back;
it never enables both sides (second review, case 2).

The other side's state (its enable and its synchroniser) is sampled together with the select
ahead of each synchroniser, never gated in after it (second review, case 4). Each synchroniser
samples on its clock's rising edge and the enable latch takes it on the falling edge, so a
sampling edge that meets a changing input has the high half-period to settle before the enable
latch opens (and the whole period before it closes).

## Reset

RESET_B = 0 clears s0, e0, s1 and e1 at once and opens the select latch (sl follows S, so no
stale select outlives reset). **X is low during reset**; asserting RESET_B while X is high ends
that pulse at once. After RESET_B rises, the side that S selects starts on its own clock's next
rising edge (s) and falling edge (e), and X carries its clock from the rising edge after that; it
needs no edge of the other clock. The cell wakes in an unknown state: apply RESET_B before use.

## Power-up state for the models

Every stored node is 0 after reset (the Liberty's and Verilog's initial state): sl, s0, e0, s1,
e1 all 0, so A0 is selected.

## Figures

On the schematic, from the benches of signoff/clkmux_schematic.toml; docs/reports/clkmux.md has
each run. FIGURES
