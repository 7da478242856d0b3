* tests/cases/qcrit/toyflip.spice: the latch of toylatch.spice with its own upset: a current
* source inside the cell takes 100 fC from n1 at 60 ns, after the bench's strike time and well
* before its judgement, so the latch flips with no strike (stored 1).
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
iup n1 VGND pwl(0 0 60n 0 60.01n 200u 60.5n 200u 60.51n 0)
.ends toylatch
