* tests/cases/qcrit/toylatch.spice: a positive-level latch of level-1 devices for the qcrit tests.
* n1 holds Q on 20 fF and is the only capacitance there; n2 = !n1 by a strong inverter; n1 is
* kept by a weak inverter from n2 (0.2/2 um, at most about 17 uA); D is written into n1 through a
* transmission gate while GATE is high; Q = !n2 by an output inverter.
* A strike on n1 flips it when it takes n1 past the strong inverter's threshold, vdd/2:
* about 20 fF * 0.9 V = 18 fC at 1.8 V.
.subckt toylatch D GATE VGND VNB VPB VPWR Q
mgn gb GATE VGND VNB nl1 w=1u l=0.15u
mgp gb GATE VPWR VPB pl1 w=1u l=0.15u
mtn n1 GATE D VNB nl1 w=2u l=0.15u
mtp n1 gb D VPB pl1 w=2u l=0.15u
m1n n2 n1 VGND VNB nl1 w=1u l=0.15u
m1p n2 n1 VPWR VPB pl1 w=1u l=0.15u
m2n n1 n2 VGND VNB nl1 w=0.2u l=2u
m2p n1 n2 VPWR VPB pl1 w=0.2u l=2u
mon Q n2 VGND VNB nl1 w=1u l=0.15u
mop Q n2 VPWR VPB pl1 w=1u l=0.15u
c1 n1 VGND 20f
c2 n2 VGND 2f
cq Q VGND 2f
* every node has some capacitance, as in an extracted cell (with gb bare, ngspice stalled)
cgb gb VGND 1f
.ends toylatch
