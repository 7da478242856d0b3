* tests/cases/qcrit/toyinv.spice: a level-1 inverter with the kit inverter's ports, for the
* gate-delay circuit of the qcrit tests; 5 fF on its input stands for a gate.
.subckt toyinv A VGND VNB VPB VPWR Y
mn Y A VGND VNB nl1 w=1u l=0.15u
mp Y A VPWR VPB pl1 w=1u l=0.15u
ca A VGND 5f
.ends toyinv
