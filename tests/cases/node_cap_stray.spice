* a line that is no element
.subckt oramp_pump n1 n2 n3 nb VSS
C0 n1 VSS 40f
C1 n2 VSS 20f
C2 n3 VSS 1f
C3 nb VSS 1f
this line is not spice
.ends
