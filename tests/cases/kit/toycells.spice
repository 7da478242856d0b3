* tests/cases/kit/toycells.spice: a latch of ideal switches with the ports of the kit's latches,
* for the energy, leakage and delay checks of tests/test_kit_procs.py (written for these tests; no kit
* cell). At vdd = 1.8 V: while GATE is high, Q is pulled to VPWR through two 5 kOhm switches when
* D is high (s1, s2) and to VGND through two when D is low (s3, s4); while GATE is low it holds.
* Q has 10 fF. rleak (1 GOhm, VPWR to VGND) draws vdd/R = 1.8 nA: a leakage of 3.24 nW.
* Hand figures, with a capacitor CL on Q: a write of 1 takes (10 fF + CL) vdd^2 from VPWR, a
* write of 0 none; Q rises or falls with tau = 10 kOhm (10 fF + CL): 50% at tau ln 2 after the
* input's 50% (where the switch closes), 20%-80% in tau ln 4.
.model toy_on_high sw vt=0.9 vh=0 ron=5k roff=1e15
.model toy_on_low sw vt=-0.9 vh=0 ron=5k roff=1e15
.subckt toy_latch D GATE VGND VNB VPB VPWR Q
s1 VPWR x D VGND toy_on_high
s2 x Q GATE VGND toy_on_high
s3 Q y GATE VGND toy_on_high
s4 y VGND VGND D toy_on_low
cq Q VGND 10f
rleak VPWR VGND 1g
.ends toy_latch
* A latch whose output never moves: Q held at VGND by 1 MOhm, D and GATE open.
.subckt toy_stuck D GATE VGND VNB VPB VPWR Q
rq Q VGND 1meg
cq Q VGND 10f
rleak VPWR VGND 1g
.ends toy_stuck
