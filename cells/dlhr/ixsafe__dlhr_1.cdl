* ixsafe__dlhr_1: positive-level latch, hardened against a single-node upset in hold.
* Written by hand; never derived from the layout. Design: the thesis "Design and Analysis of Near
* Threshold CMOS Storage Elements Considering Variations and Soft Errors", section 5.2.1, with the
* four-node restorer of the architecture (design review R1), second pass (hardened clock buffer,
* a write driver of its own for c).
*
* Q follows D while GATE is high; Q holds while GATE is low.
*
* Node-value table (hold, GATE low; D as given):
*   stored   clocks     write drivers (D at !Q | D at Q)    restorer nodes       C-element   output
*   Q        gn  gp     dn      t       dp                  x1   x2   x3   x4    c           Q
*   0        1   0      0 | 1   0 | 1   1 | 0               1    0    1    0     1           0
*   1        1   0      1 | 0   1 | 0   0 | 1               0    1    0    1     0           1
* x1 and x3 hold !Q, x2 and x4 hold Q; c = !Q; gn = !GATE, gp = GATE (buffered clocks);
* dn = t = !D, dp = D. C-element inner nodes in hold: cp1 = 1 and cn1 = 0 (clock devices on);
* cp2 = 1 when Q = 0 and cn2 = 0 when Q = 1; the other one of the two floats between two off
* devices (the C-element's stack, as in any clocked C-element).
*
* Restorer gates, each as (pull-up gate, pull-down gate), always two nodes of the other value:
*   x1 by (x4, x2)   x2 by (x1, x3)   x3 by (x2, x4)   x4 by (x3, x1)
* A strike on one node turns on at most one wrong device in each of two neighbours, and each of
* them keeps its other device in the right state, so the struck node is pulled back.
*
* Write (GATE high): transmission gates take dn = !D into x1, x3 and c, and dp = D into x2 and x4.
* dn and t are separate inverters of D and dp an inverter of t, so neither restorer pair's driver
* hangs on a node that the ring loads: x1 and x3, or x2 and x4, pull their driver part of the way
* while they fight their restorers, and a driver fed from that node would stay put and hold the
* write off (dp as an inverter of dn, and dn as an inverter of dp, each left the ring half-written
* in simulation of the extracted cell with GATE high: tried on 2026-12-20, not kept). A driver of
* c's own (dc = !D) was tried too and not kept: its wire across the cell walled D's pin in metal
* that a block's router could not get past. The clocked C-element (x2, x4 -> c) is off while GATE
* is high and drives c while GATE is low; the output inverter makes Q = !c.
*
* Clock buffer: a strike that pulls gn down (or gp up) opens every write gate at once, so both
* clock inverters are two fingers: gn's pull-up 2 x 1.0 um, gp's pull-down 2 x 0.42 um (the
* figures that set their critical charge: docs/reports/qcrit.md).
*
* Devices: 40. Pull-downs nfet_01v8 (0.36 um fingers extract as special_nfet_01v8 under
* areaid.standardc and are named so here), pull-ups pfet_01v8_hvt, L = 0.15 um.

.SUBCKT ixsafe__dlhr_1 D GATE VGND VNB VPB VPWR Q
*.PININFO D:I GATE:I VGND:I VNB:I VPB:I VPWR:I Q:O

* clock buffer: gn = !GATE, gp = GATE, each inverter two fingers
MGN0A gn GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MGN1A gn GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MGN0B gn GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MGN1B gn GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MGP0A gp gn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MGP1A gp gn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
MGP0B gp gn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MGP1B gp gn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15

* write drivers: dn = !D; t = !D; dp = !t
MDN0 dn D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MDN1 dn D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
MT0 t D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MT1 t D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MDP0 dp t VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MDP1 dp t VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15

* write transmission gates, open while GATE is high
MW10 x1 gp dn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MW11 x1 gn dn VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MW30 x3 gp dn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MW31 x3 gn dn VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MW20 x2 gp dp VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MW21 x2 gn dp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MW40 x4 gp dp VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MW41 x4 gn dp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MWC0 c gp dn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MWC1 c gn dn VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* interlocked restorer: node by (pull-up gate, pull-down gate)
MR11 x1 x4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MR10 x1 x2 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MR21 x2 x1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MR20 x2 x3 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MR31 x3 x2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MR30 x3 x4 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MR41 x4 x3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MR40 x4 x1 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15

* clocked C-element, on while GATE is low: c = !x2 when x2 = x4. The stacks run from the rail
* through the clock device, then x4, then x2, to c (the order of the layout).
MCP0 cp1 gp VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MCP1 cp2 x4 cp1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MCP2 c x2 cp2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MCN2 c x2 cn2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MCN1 cn2 x4 cn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MCN0 cn1 gn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* output stage, drive 1 like sky130_fd_sc_hd__dlxtp_1
MQ0 Q c VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MQ1 Q c VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS
