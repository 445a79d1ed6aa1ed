* output capacitor stand-in: two ideal 250 pf units and 25 pf of wiring, one element continued
.subckt oramp_cout VOUT VSS
xa1 VOUT VSS cout_unit
xb1 VSS VOUT cout_unit
Cw0 VOUT VSS 20p
Cw1 VOUT VSS
+ 5p
.ends oramp_cout

.subckt cout_unit top bottom
cunit top bottom 250p
.ends cout_unit
