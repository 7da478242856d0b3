* tests/cases/qcrit/toywobble.spice: the latch of toylatch.spice with a 2 uA, 50 MHz sine current
* into n1, which its keeper (about 40 kilohm near the rail) turns into a swing of some 70 mV: n1
* stays within 10% of its rail but never settles, at any judgement time.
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
iw VGND n1 sin(0 2u 50meg)
.ends toylatch
