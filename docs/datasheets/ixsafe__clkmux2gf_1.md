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

With every input low (RESET_B asserted, S = 0) every stored node is 0: s0, e0, s1 and e1 by the
reset, sl by following S. That is the Liberty's and the Verilog model's initial state (all 0),
and signoff's logic check starts there with its inputs low.

## Figures

On the schematic, from the benches of signoff/clkmux_schematic_release.toml and
signoff/clkmux_schematic.toml; docs/reports/clkmux.md has each run (P3 for the glitch bench,
KM1 to KM3 for the kit comparison, CB1 to CB3 for the constraints).

| figure | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|--------|--------------|--------------|--------------|
| shortest pulse around any select change or release of reset / narrowest held pulse (runt_ratio; at least 0.999) | 0.99986 | 0.99980 | 0.99967 |
| held pulses' distance from the half-period, with clock ramps at the kit table's third slew point and four inv_1 on X (dcd_pct; at most 1%; slower clock edges or a heavier load on X can exceed 1%) | 0.146% | 0.099% | 0.348% |
| A0 to X, X rising / falling (4 inv_1 loads, kit ramps) | 123.2 / 118.5 ps | 179.5 / 184.2 ps | 107.5 / 89.9 ps |
| A1 to X, X rising / falling | 132.2 / 121.5 ps | 191.5 / 189.2 ps | 115.9 / 92.4 ps |
| energy a cycle of the selected clock with the other clock stopped, A0 selected / A1 selected (a running idle clock adds the energy of its side's clock inverters) | 64.1 / 66.4 fJ | 49.9 / 51.7 fJ | 75.9 / 78.6 fJ |
| the same, over the kit-cell clock mux (148.9 um2 of kit cells), both with the other clock stopped | 0.68 / 0.76 | 0.68 / 0.76 | 0.68 / 0.76 |
| setup / hold of S against A0 (Liberty, middle point) | 255.5 / -221.4 ps | 398.7 / -358.8 ps | 185.2 / -154.3 ps |
| recovery / removal of RESET_B | 51.8 / -17.3 ps | 100.2 / -60.1 ps | 31.3 / 0.0 ps |
| highest clock rate at which the synchroniser settles within the high half-period, at the bench's decision points | 1247 MHz | **511 MHz** | 1812 MHz |

The highest clock rate is taken at a decision point bisected to 2 ps; closer to it a synchroniser
takes longer (tau ln(1/distance)), so this is not a bound on metastability; no MTBF is given.
