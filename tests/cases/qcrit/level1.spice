* tests/cases/qcrit/level1.spice: level-1 MOS models for the qcrit tests, in place of the kit's
* header. n and p are matched (same kp, |vto| and lambda), so an inverter of equal sizes switches
* at vdd/2. No tox, cj or overlap capacitance: a node's capacitance is only the capacitors drawn.
* lambda is not 0: with no output conductance at all, ngspice stalled on a struck node.
.model nl1 nmos level=1 vto=0.5 kp=200u lambda=0.02
.model pl1 pmos level=1 vto=-0.5 kp=200u lambda=0.02
