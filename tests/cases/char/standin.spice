* standin: a stand-in cell for tests/test_char_energy.py, not a cell of the library. Q follows D
* through standin_ohms into its load: charged from VPWR while D is above Q, discharged into VGND
* while D is below, never both. GATE is not connected. Its energies, delays and slews follow by
* hand from the first-order step response (the test's docstring). 1 TOhm from D holds Q at DC,
* where both sources are off; it passes under 2 pA, a charge 1e-5 of the least load's.
.subckt standin D GATE VGND VNB VPB VPWR Q
bup VPWR Q i = max(v(D, VGND) - v(Q, VGND), 0) / standin_ohms
bdown Q VGND i = max(v(Q, VGND) - v(D, VGND), 0) / standin_ohms
rhold Q D 1e12
.ends standin
