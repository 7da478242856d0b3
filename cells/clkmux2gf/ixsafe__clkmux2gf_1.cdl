* ixsafe__clkmux2gf_1: glitch-free two-clock mux with an asynchronous active-low reset.
* Written by hand; never derived from a layout. X = A0 while side 0 is enabled, A1 while side 1
* is; S = 0 selects A0, S = 1 selects A1. Each side changes its enable only while its own clock
* is low, so X carries whole pulses of one clock, then whole pulses of the other.
*
* Stored nodes (all 0 in reset, each stored in the sense that is 0 at power-up):
*   sl      the frozen select: follows S while the mux is settled (s0 e0 or s1 e1) or in reset,
*           holds while a switch is under way, so a started switch completes (second review,
*           case 2). slb = !sl.
*   s0, s1  each side's synchroniser, a flip-flop on its clock's rising edge with asynchronous
*           clear: s0 takes !sl & !e1 & !s1, s1 takes sl & !e0 & !s0, so the other side's state
*           is sampled with the select ahead of the synchroniser (case 4) and each side is
*           blocked by the other's synchroniser output as well as its enable.
*   e0, e1  each side's enable, a latch open while its clock is low (it takes s on the falling
*           edge, a half-period after s was sampled) with asynchronous clear.
* Output: X = A0 & e0 | A1 & e1, a NAND per side and a NAND to X (static stages).
*
* State table of the handshake (a switch from A0 to A1; back is the mirror image):
*   step  event                      sl  s0  e0  s1  e1   X
*   0     settled on A0, S = 0       0   1   1   0   0    A0
*   1     S rises                    1   1   1   0   0    A0     (sl follows: still settled)
*   2     A0 rises                   1   0   1   0   0    A0     (sl now frozen)
*   3     A0 falls                   1   0   0   0   0    0
*   4     A1 rises                   1   0   0   1   0    0
*   5     A1 falls                   1   0   0   1   1    0      (settled on A1: sl follows S)
*   6     A1 rises                   S   0   0   1   1    A1
* S reversed at any of steps 2 to 5 leaves sl at 1 until step 5: the switch completes, and then
* runs back the same way. Reversed at step 1, before A0's edge, no switch starts.
* Reset (RESET_B = 0): s0 e0 s1 e1 = 0, X = 0, and sl follows S (its latch is open), so no stale
* select outlives reset (design review T1). After release the side that S selects starts on its
* own clock's second edge: rising (s), then falling (e); it needs no edge of the other clock.
* A switch takes, from the select edge: up to a period of the old clock and its falling edge,
* then a rising and a falling edge of the new one; both clocks must run through a switch.
*
* Supplies VPWR/VPB and VGND/VNB. Devices: nfet_01v8 pull-downs and pfet_01v8_hvt pull-ups,
* L = 0.15 um, as the kit's sky130_fd_sc_hd cells.

* One side: its clock A, the select in its sense (side 0: sl, side 1: slb), the other side's
* enable EO and synchroniser SO; out its synchroniser S, its enable E and N = !(A & E).
.SUBCKT ixsafe__clkmux2gf_1_side A SSEL EO SO RB S E N VGND VNB VPB VPWR
* clock buffer: cb = !A, cp = A
MCB0 cb A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MCB1 cb A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
MCP0 cp cb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MCP1 cp cb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* sampled input: d = !SSEL & !EO & !SO
MD0A d SSEL VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MD0B d EO VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MD0C d SO VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MD1A dp1 SSEL VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
MD1B dp2 EO dp1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
MD1C d SO dp2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* synchroniser master, open while A is low: m1 = d; m2 = !(m1 & RB)
MT10 d cb m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MT11 d cp m1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MM20A m2 m1 mn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MM20B mn1 RB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MM21A m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MM21B m2 RB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master keeper while A is high: m1 = !m2 (clocked inverter)
MK10A mk1 m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MK10B m1 cp mk1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MK11A mk2 m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MK11B m1 cb mk2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* synchroniser slave, open while A is high: y = m2; S = !y
MT30 m2 cp y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MT31 m2 cb y VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MS0 S y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MS1 S y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* slave keeper while A is low: y = !(S & RB) (clocked NAND)
MK30A yn1 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MK30B yn2 RB yn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MK30C y cb yn2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MK31A yp1 S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MK31B yp1 RB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MK31C y cp yp1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* enable latch, open while A is low: E = S; enb = !(E & RB)
MT50 S cb E VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MT51 S cp E VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MEB0A enb E en1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MEB0B en1 RB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MEB1A enb E VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MEB1B enb RB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* enable keeper while A is high: E = !enb (clocked inverter)
MK50A ek1 enb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MK50B E cp ek1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MK51A ek2 enb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MK51B E cb ek2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* this side's half of the output: N = !(A & E)
MN0A N A nn1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN0B nn1 E VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN1A N A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
MN1B N E VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ENDS

.SUBCKT ixsafe__clkmux2gf_1 A0 A1 S RESET_B X VGND VNB VPB VPWR
*.PININFO A0:I A1:I S:I RESET_B:I X:O VGND:I VNB:I VPB:I VPWR:I
* reset buffer: rbn = !RESET_B, rb = RESET_B
MRN0 rbn RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MRN1 rbn RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MRB0 rb rbn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MRB1 rb rbn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* settled: g = !(s0 & e0 | s1 & e1); the select latch is open while lat = !(g & rb) is 1,
* settled or in reset; latb = !lat
MG0A g s0 gn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MG0B gn1 e0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MG0C g s1 gn2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MG0D gn2 e1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MG1A gp1 s0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MG1B gp1 e0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MG1C g s1 gp1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MG1D g e1 gp1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MLA0A lat g ln1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MLA0B ln1 rb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MLA1A lat g VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MLA1B lat rb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MLB0 latb lat VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MLB1 latb lat VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* select latch: sn = !S, open while lat is 1: slb = sn; sl = !slb; held by a clocked inverter
MSN0 sn S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MSN1 sn S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MTS0 sn lat slb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MTS1 sn latb slb VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MSL0 sl slb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MSL1 sl slb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MKS0A sk1 sl VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MKS0B slb latb sk1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MKS1A sk2 sl VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MKS1B slb lat sk2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* the two sides, one subcircuit placed twice
XSIDE0 A0 sl e1 s1 rb s0 e0 n0 VGND VNB VPB VPWR ixsafe__clkmux2gf_1_side
XSIDE1 A1 slb e0 s0 rb s1 e1 n1 VGND VNB VPB VPWR ixsafe__clkmux2gf_1_side
* output: X = !(n0 & n1), drive 1
MX0A X n0 xn1 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
MX0B xn1 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
MX1A X n0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MX1B X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS
