* tests/cases/qcrit/stubcells.spice: stand-ins with the ports of the three cells of the qcrit
* bench, for tests that stop before any simulation (written for tests/test_qcrit_procs.py).
* The dlhr_1 stand-in has every net that the bench strikes but t; the dlxtp_1 one names its loop
* nodes with the '#' of unlabelled nets, as the kit's netlist does. Resistors only: nothing here
* is a cell's circuit.
.subckt ixsafe__dlhr_1 D GATE VGND VNB VPB VPWR Q
r1 x1 x2 1k
r2 x3 x4 1k
r3 c Q 1k
r4 gn gp 1k
r5 dn dp 1k
r6 cp1 cp2 1k
+ tc1=0
r7 cn1 cn2 1k
r8 D GATE 1k
r9 VGND VNB 1k
r10 VPB VPWR 1k
.ends ixsafe__dlhr_1
.subckt sky130_fd_sc_hd__dlxtp_1 D GATE VGND VNB VPB VPWR Q
r1 a_560_47# a_713_21# 1k
r2 D GATE 1k
r3 VGND VNB 1k
r4 VPB VPWR 1k
r5 Q VGND 1k
.ends sky130_fd_sc_hd__dlxtp_1
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
r1 A Y 1k
r2 VGND VNB 1k
r3 VPB VPWR 1k
.ends sky130_fd_sc_hd__inv_1
