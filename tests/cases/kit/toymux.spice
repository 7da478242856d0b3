* tests/cases/kit/toymux.spice: a clock mux of ideal switches with the ports of
* ixsafe__clkmux2gf_1, for the clkmux checks of tests/test_kit_procs.py (written for these tests;
* no kit cell). At vdd = 1.8 V: X is pulled to VPWR through three 5 kOhm switches while A0 is high,
* S low and en high (s0a, s0b, s0c), or A1 high, S high and en high (s1a, s1b, s1c), and to VGND
* through two while A0 and A1 are low (sd0, sd1); else it floats. en is RESET_B through 10 kOhm
* into 1.8 pF (to VGND, not VPWR): after RESET_B rises at 5 ns en passes 0.9 V at about 17.5 ns,
* so X stays low through A0's first cycle. X has 10 fF. rleak (1 GOhm, VPWR to VGND) draws vdd/R
* = 1.8 nA: a leakage of 3.24 nW in every state.
* Hand figures, with a capacitor CL on X: a whole clock cycle takes (10 fF + CL) vdd^2 from VPWR
* (X's rise; its fall discharges to VGND), less nothing once the leakage is taken off; X rises
* with tau = 15 kOhm (10 fF + CL) and falls with tau = 10 kOhm (10 fF + CL): 50% at tau ln 2 after
* the clock's 50% (where the switch closes), 20%-80% in tau ln 4.
.model toymux_on_high sw vt=0.9 vh=0 ron=5k roff=1e15
.model toymux_on_low sw vt=-0.9 vh=0 ron=5k roff=1e15
.subckt toy_mux A0 A1 S RESET_B X VGND VNB VPB VPWR
s0a VPWR n0a A0 VGND toymux_on_high
s0b n0a n0b VGND S toymux_on_low
s0c n0b X en VGND toymux_on_high
s1a VPWR n1a A1 VGND toymux_on_high
s1b n1a n1b S VGND toymux_on_high
s1c n1b X en VGND toymux_on_high
sd0 X nd VGND A0 toymux_on_low
sd1 nd VGND VGND A1 toymux_on_low
ren RESET_B en 10k
cen en VGND 1.8p
cx X VGND 10f
rleak VPWR VGND 1g
.ends toy_mux
